# dcc bench: cost and code timing

The bench runs the two chopped duty searches the way the logic does, one step at a time. Each step is one
held-code deck a frequency, in which every seed and input duty is an instance of its own that holds the code
its search tries next, wired straight to the rails. The two chops try the same code until the search comes
within the detector's offset of the target, so an instance is run once for both. After the seventh step a
last deck a frequency runs the applied code and its two neighbours. That makes 16 held-code decks of 90 to
about 110 instances, plus the detector's sweep and check and one nominal instance stepping through every code.

## Reading a held code

The first pulse out of the operating point reads 1.2 to 1.8 % of duty low (tt, 7.5 GHz, 30 seeds at 40, 50 and
60 % input, six-bit adjuster at code 32), while the second agrees with the third within 0.002 %. We therefore
read the second pulse, placed by the nominal instance's latency at code 64. An instance's own first pulse
can't place it, because at ss the end codes swallow the pulse (duty 0 at codes 0 to 2 and 100 at 125 to 127,
7.5 GHz, nominal).

## Operating point

With ngspice's default sparse solver the operating point of a 90-instance deck took 177 CPU-seconds, 154 of
them reordering the matrix. With KLU it takes 16, and the decks use KLU.

## Time step

One held-code deck (tt, 7.5 GHz, 30 seeds at three input duties, code 32) was run at four steps:

| Step | Largest duty difference from period/80 | CPU-seconds |
|---|---|---|
| period/80 | reference | 80 |
| period/50 | 0.09 % | 62 |
| period/40 | 0.14 % | 62 |
| period/30 | 0.38 % | 70 |

The edges set the step, not the limit, so the coarser steps save nothing and the bench stays at a fiftieth.

## Settle check at ss

The nominal sweep holds each code for two cycles and reads the pulse that enters in the second. The centre
code is read again at the end to check that two cycles are enough. At ss, 7.5 GHz that repeat read 0.21 % off,
against a tolerance of 0.1 %, because it came straight after code 127, which swallows the pulse, and the chain
needs a cycle to recover. The sequence now ends with the centre code held twice, and the second of the two is
compared with the centre code read inside the sweep (entered from code 63, where all seven bits change).

## Cost

A held-code deck of 90 instances costs 90 to 130 CPU-seconds, so the searches alone take about 25 CPU-minutes
a run, three times the 8-minute budget. The measured totals are in the table below.

| Corner | cpu_minutes |
|---|---|
