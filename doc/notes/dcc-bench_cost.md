# dcc bench: cost and code timing

The bench holds each measured code for two cycles of the input and reads the pulse that enters in the second.
One cycle a code was tried first (tt, 7.5 GHz, 60 % input, 30 seeds), and code 32 read up to 15 % apart
along the sequence, because the adjuster's stages had not settled from the previous code. With two cycles, code
32 measured again after codes 31 and 63 agrees within 0.1 % of the period, and a seed whose repeats differ by
more fails its case.

The chain from the adjuster's input to fclk takes about 1.01 periods at tt, 7.5 GHz, and 1.3 at ss. The
first version took that delay modulo the period and read every pulse one code late, and at ss the run ended
before the last pulse had come out. The delay is now taken as measured, the sequence opens at code 32 so that
the first pulse is wide, and the run goes on two periods past the last hold.

A step of a fiftieth of the period agrees with one of an eightieth within 0.11 % of duty and 0.03 % a code
(tt, 7.5 GHz, 60 % input), while a twentieth is off by up to 1.45 %, so the step stays at a fiftieth. Each
deck of 30 seeds and eight codes then costs 104 to 144 CPU-seconds, and the detector's sweep and one-seed check
69 more, 13.3 CPU-minutes a run at tt against the 8-minute budget. The bench stays out of the configuration
until it fits, for example with a step of a thirtieth to a fortieth checked the same way.
