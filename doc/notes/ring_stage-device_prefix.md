# Transistor instance names in the ring cells

ngspice refuses a pmos_rvt instance named M... with "incorrect model type", because the kit's models are
OSDI devices (bsimcmg_va) and ngspice only binds those to instances whose name starts with N. Every
transistor in ring_stage and vco_bias therefore starts with N, and the second letter tells the type
(Nn_inv, Np_inv).
