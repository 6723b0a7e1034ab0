# Transistors named with M would not load

The first p-type devices were named `Mp1 ... pmos_rvt`, as the kit's own cell netlists name them, and ngspice
stopped with "incorrect model type". The kit's models are BSIM-CMG through OSDI, and ngspice binds an OSDI
model only to an instance whose name starts with N. Every transistor of every block is now named N-something,
p-type ones included (`Np_starve`, `NPu3`). The kit's cell netlists only load because they are renamed when
they are read in.
