# Band units at short length left too much residual

The first bank used minimum-length varactors (2 + 2 fins at l = 60 nm). With all eight units off, code 0
fell from 9.5 GHz (no bank) to 6.2 GHz, and the span from code 0 to code 8 was only 1.88. A small-signal
sweep showed why: a fin carries about 0.023 fF of overlap and fringe whatever its length, while its
inverted channel gives 0.066 fF at 20 nm, 0.15 fF at 60 nm and 0.33 fF at 150 nm.

We now use one nmos and one pmos fin for every unit and grade the units by length alone (111 to 203 nm).
Each unit then leaves the same small residual, and the grading takes it into account, so the mid-window
steps come out at 9.0 to 9.1 % with a span of 2.0.
