* ring: three band-switched stages, n3 -> n1 -> n2 -> n3
.subckt ring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd vss
X_stage1 n3 n1 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd vss ring_stage
X_stage2 n1 n2 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd vss ring_stage
X_stage3 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd vss ring_stage
.ends ring
