# Replica loop ran out of drive under mismatch

With the mirrors first rebuilt from long one-fin units, the buffer bench at tt gave a spread of the up
current of 7.6 % but a down current that fell far on a few seeds (10.9 uA against 17.5 uA up on seed 15,
46.8 % apart). On that seed the replica midpoint sat at 0.63 V with vctrl at 0.35 V, so the replica
amplifier was at its rail.

The second stage (NPst2) mirrors the amplifier's qb branch eight times into the sink master NNnm, so at
balance it gives half of what it could give with the whole tail on that side. That margin of two was set
by a chain of single devices near weak inversion: the tail bias NPtb and NNtbd, the tail NNrt, the load
NPrl2 and NPst2, each moving its current by 25 to 30 % for 10 mV, and together by about 60 % sigma by estimate. On
seed 15 the chain lost more than half, the sinks could not reach the replica source's current, and the
midpoint ran up to the supply.

We now build that chain from one-fin units too (NPtb 16, NNtbd and NNrt 8, NPrl1 and NPrl2 8, NPst2 64,
NNnm 48) and size the sink master at three DAC units, so the stage can give 2.7 times what vbn needs.
By the same estimate the chain's spread falls to about 18 % sigma, and the margin is then more than
three sigma. With the sink master smaller and the replica larger, the replica loop's transconductance
rose, and a 2 mV step on vctrl rang for two cycles at ff with 2 pF on the midpoint, so Cxrc is now 3 pF.

The price is a systematic offset. At balance the stage would give eight times half the tail, 8.8 uA at
tt, while the three-unit sink master needs 6.6 uA, so the pair runs unbalanced and the replica midpoint
sits below vctrl: 10, 19 and 23 mV at VL, mid-window and VH at tt, and up to 33 mV at VH at ss (DC
sweep of the replica midpoint at code 8). The replica's source then has a little more drain voltage than
the pump's sources. Up and down differ by 0.5 to 0.9 % at mid-window without mismatch, and by 5 % at
code 15 at the top of the window at ss, and we take this offset to be most of it. A balanced sink
master of four units would remove most of the offset but leave the margin at two.

