# Core lines decoded from the state

locked, cp_en, bias_en and the three holds were decodes of the sequencer's binary state, and band a decode of
the band code. A step from Close to Acquire can pass through the code of Locked, and High settle to High count
flips all four state bits, so a hold switch, cp_en or locked could glitch, and a glitch on a hold or on cp_en
moves Vctrl.

The sequencer now computes its next state in one combinational process, and each of these lines is a flop
loaded from that next state, so the timing is unchanged and every line is a flop's Q. benches/netlist.py checks
it on the synthesised netlist (tests/test_netlist.py), and it flags the earlier logic on 13 bits.
