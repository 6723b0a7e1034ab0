# Merged fins undo the comparator's and the buffer's matching

To bring the whole-loop runs within their time, parallel copies of a transistor were merged into one device
with the fins summed (see loop-simulation_time.md). Each instance draws its own 10 mV sigma threshold offset,
so a merged device no longer averages its offset, and two blocks lose their matching.

The comparator keeps 8 instances a side in its preamplifier input pair and 4 in its latch pair, but its
preamplifier loads are now single devices. Over 30 seeds the preamplifier alone shows a sigma of 12.5 mV
(worst seed -28.9 mV), about 38 mV at 3 sigma against the 15 mV budget. The matched version reached about
13 mV at 3 sigma, estimated from the preamplifier over 30 seeds and a sensitivity run of the latch, with about
70 instances a side shared in proportion to each group's effect: input pair 28, diode loads 18, cross-coupled
loads 9, latch input 11, latch n-pair 6.

The clock buffer, one device a stage and polarity, gave a duty of 46.2 to 52.1 % at ss over 30 seeds, which
misses the 47 % row. Split into 2, 4, 10 and 13 instances a stage it gave 48.2 to 50.5 % at ss and 49.3 to
50.8 % at tt (ff not run).

The buffer bench now keeps the netlists merged and splits the units itself, as the ring's mismatch runs do,
so the loop runs pay nothing for the matching. The units are stated in spice/README.md. The buffer meets its
duty rows that way, and the comparator met its 15 mV once its input pair was drawn as 1-fin units too (see the
note on comparator offset units).
