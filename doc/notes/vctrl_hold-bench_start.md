# Hold release bench start-up

The first charge injection bench started the filter with `.ic` and `uic` and reported a settled shift of up to
0.6 mV after the switch opened. The ladder nodes start at zero under `uic`, so the shunt capacitor was pulled
away from its tap at t = 0 and was still recovering (time constant about 4 ns) when the switch opened. The bench
now starts from the operating point with the hold asserted, and the settled shift is a few microvolts.
