# Duty detector threshold sweep

The detector's thresholds come from a DC sweep of fclk's level with the clock high, in which the
preamplifier's outputs balance, as in the buffer bench's comparator offset. Two things went wrong on the way.

The first deck of all 30 seeds (60 detectors, chop low and high) never finished. Ten seeds swept in a few
seconds, 20 seeds took 90 s and 30 seeds were still on the sweep's first points after 5 minutes, with the
operating point found only after gmin stepping. Nodesets on the low-pass, the comparator inputs and the
preamplifier outputs made it slower. With every node's shunt at 1e11 instead of 1e12 the whole deck takes
76 CPU-seconds at tt, and the shunts on lp and its comparator input move a threshold by 6.5 uV (1e10 took
31 s and moved it by 78 uV).

The sweep leaves out the latch, and the latch's share turned out to be as large as the preamplifier's. We
checked the whole detector of seeds 3 and 1 at tt in a transient, 1 mV steps either side of the swept
thresholds, both chops:

| Seed | Swept, chop low / high (mV from vmid) | Whole detector turns high between (mV from vmid) |
|---|---|---|
| 3 | -3.65 / +3.65 | -0.65 and +0.35 / -0.35 and +0.65 |
| 1 | -0.43 / +0.43 | -0.43 and +0.57 / -0.57 and +0.43 |

Seed 3's latch therefore sits about 3.5 mV against its preamplifier. The chop takes both shares out alike, so
the pair's average stays at vmid, but a single chop's threshold can be off by a few millivolts (about 0.5 %
of duty). thresholds() still returns the swept levels, and it samples the two worst seeds 3 mV either side
of each threshold and writes whether the decisions agree. At tt with the final deck both worst seeds (10
and 18) agreed on all 16 decisions. The scan above is benches/dev/detector_latch_share.py, which takes
about 6 CPU-minutes for two seeds.

The check's operating point did not converge with 52 detectors either, because every output latch may hold
either state. The check deck now holds each latch in one state with an .ic, which is released when the run
starts, and the first falling clock edge decides.

With the final deck, `benches/dutydetector.py` run by hand at each corner over the 30 seeds gives the figures
below (swept thresholds, so the latch's share is not in them). The offset is half the difference of a seed's
two thresholds, and the sigma is the sample sigma. The supply current is the nominal detector's, clocked at
250 MHz with fclk's level at vmid, averaged over its last clock period, so with en low it is the latch's and
the clock inverters' switching current.

| Corner | Worst threshold from vmid | Mean plus 3 sigma | Worst pair average from vmid | Current, en high / low |
|---|---|---|---|---|
| tt | 7.38 mV (1.05 %) | 12.2 mV (1.74 %) | 0.010 mV | 12.3 / 2.46 uA |
| ss | 7.46 mV (1.12 %) | 12.1 mV (1.81 %) | 0.008 mV | 9.58 / 2.45 uA |
| ff | 7.34 mV (1.00 %) | 12.2 mV (1.66 %) | 0.009 mV | 16.4 / 2.63 uA |
