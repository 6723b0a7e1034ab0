# Pump code set one cycle before cp_en

The sequencer loaded the trim's pump code on the way into Close and raised cp_en one cycle later. A code change
settles the pump's down current in 41 to 49 ns with a 12 % overshoot (the replica loop), so the first 8 to 12
acquisition cycles ran with the down current 28 to 32 % low, as a review of the third cut found.

A Pump settle step of 16 cycles now follows the trim. The new code is on dac while Vctrl stays on the high tap
with cp_en low, and Close follows, so cp_en rises 17 cycles after the code changes. A manual start sets the code
at the start, 577 cycles before cp_en, and a relock after lock_lost keeps the code. A drift recalibration goes
through the same trim and Pump settle.

The logic bench checks every rise of cp_en against the last code change in the start cases, the drift
recalibration cases and pump_code_before_cp_en (a manual start, an automatic start that moves the code from 15
to the trim's pick, and a manual restart on code 3 from lock).
