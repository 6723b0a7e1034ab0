# Replica loop ran out of drive under mismatch

With the mirrors first rebuilt from long one-fin units, the buffer bench at tt gave a spread of the up
current of 7.6 % but a down current that fell far on a few seeds (10.9 uA against 17.5 uA up on seed 15,
46.8 % apart). On that seed the replica midpoint sat at 0.63 V with vctrl at 0.35 V, so the replica
amplifier was at its rail.

The second stage (NPst2) mirrors the amplifier's qb branch eight times into the sink master NNnm, so at
balance it gives half of what it could give with the whole tail on that side. That margin of two was set
by a chain of single devices near weak inversion: the tail bias NPtb and NNtbd, the tail NNrt, the load
NPrl2 and NPst2, each moving its current by 25 to 30 % for 10 mV, and together by about 60 % sigma. On
seed 15 the chain lost more than half, the sinks could not reach the replica source's current, and the
midpoint ran up to the supply.

We now build that chain from one-fin units too (NPtb 16, NNtbd and NNrt 8, NPrl1 and NPrl2 8, NPst2 64,
NNnm 48) and size the sink master at three DAC units, so the stage can give 2.7 times what vbn needs.
The chain's spread falls to about 18 % sigma, and the margin is then more than three sigma. With the
sink master smaller and the replica larger, the replica loop's transconductance rose, and a 2 mV step on
vctrl rang for two cycles at ff with 2 pF on the midpoint, so Cxrc is now 3 pF.
