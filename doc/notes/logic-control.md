# Control logic

The control logic (rtl/, top module `ninebandclock_logic`) runs on the reference clock. It brings the core up
in a fixed sequence, picks the band and the pump code by counting the divided clock, and then watches the
closed loop with a frequency monitor, a lock detector and a drift watch. The reference port is called
`ref_clk` in the RTL because `ref` is a SystemVerilog keyword.

## Counting the divided clock

div clocks a 12-bit Gray counter of its own. The counter is sampled through two flops on the falling reference
edge, which in lock sits half a period away from the divided edge, and it is decoded to binary on the next
rising edge. Every count (search, trim and monitor) is the difference of two samples, so a window that starts
where the last one ended shares its boundary sample and every divided edge is counted once. The comparator
outputs pass through a two-flop synchroniser.

## Start-up sequence

| Step | Core controls | Reference cycles |
|---|---|---|
| Idle (reset, or enable low) | bias off, pump off, no hold | until enable is set |
| Bias settle | bias on, hold_mid | 64 |
| Hold settle | hold_mid | 512 |
| Band search | hold_mid, a code every 260 cycles (4 to settle, 256 counted) | at most 5 × 260 |
| Gain trim | hold_low 512 + 512, hold_high 512 + 512, pick, range check | 2050 |
| Pump settle | hold_high, new pump code, pump off | 16 |
| Close | hold released, cp_en on | 1 |
| Acquire | monitor windows of 512 | until lock, or 8 windows |
| Duty search | loop closed, duty search running | 1792 and 3 |
| Locked | loop closed, locked high | |

The search starts at code 4 and steps towards the target, one code slower while the count is above 256 and one
faster while it is below, until the count passes 256 or an end code is reached. It keeps the nearer of the last
two codes, and the earlier one on a tie. It fails (search_failed) when that code's error exceeds
search_limit. Because it stops at the first code past the target, it never runs a code more than one step
faster than the one it picks.

The trim takes Δcount = high − low and sets the pump code to the nearest integer to trim_target/Δcount,
computed as the number of codes c from 1 to 16 with (2c − 1)·Δcount < 2·trim_target, so a tie goes to the
lower code. A result of 0 or 16 is
clipped and sets trim_failed. The range check then asks for 100·(512 − low) ≥ 21·Δcount and
100·(high − 512) ≥ 21·Δcount, which keeps Vctrl 0.21 of the window (60 mV at 0.7 V) inside both taps, and sets
search_failed when either fails. A failure parks the loop (bias on, pump off, hold_mid) until the next start.

The trim's pump code reaches the core 17 cycles before cp_en rises. The pump's replica loop needs 41 to 49 ns to
settle the down current after a code change, with 12 % overshoot, so with the code set one cycle ahead the first
acquisition cycles ran on a weak down current. Vctrl stays on the high tap while the pump settles.

In manual mode the search and trim are skipped, and the band and pump registers go to the core at the start.

Every line to the core (band, dac, m, cp_en, bias_en, the three holds, dcc, chop, comparator_en) and locked is
a flip-flop. The sequencer works out its next state in one combinational process, and the output flops are
loaded from that next state, so they change on the same edge as the state and a change of several state bits
can't glitch a hold switch or cp_en. benches/netlist.py synthesises the logic with Yosys and checks that every
bit of these ports is driven straight from a flop's Q. The check flagged 13 bits of the earlier logic (band[6:0],
cp_en, bias_en, the holds and locked) and flags none now.

## Duty search

The sequencer's duty step starts the duty search of nbc_duty with a one-cycle duty_start, and locked rises only
when the search has ended, so the trial codes are never seen on a clock reported as locked. The search is binary
over seven bits from code 64, each bit decided 128 cycles after it is applied, once with chop low and once with
chop high, and the rounded mean of the two results is applied. It takes 2 × 7 × 128 = 1792 cycles, and the
sequencer reads its done flag two cycles after asking for it, so the code is final 7.17 us after frequency
lock, against the 8 us of dcc_settle. With the duty loop disabled or in manual mode the step ends at once (code
64, or the written code).

Nothing else starts a search. Enabling the duty loop while locked leaves code 64 on dcc until the next duty
step, which comes with a start, a recalibration or a relock after lock_lost. duty_run is high only in the duty
step and in lock. When it falls (lock lost, a start, a park) nbc_duty drops the search and keeps the code on
dcc, and it takes no search or tracking step until the next duty_start. duty_run and duty_start are cleared
with cp_en and locked by the reference watchdog, without the reference, so a search is already stopped when
the reference comes back.

A search that ends on code 0 or 127 in either chop phase means the adjuster cannot reach the duty, or the
detector is broken. nbc_duty then applies 64 to dcc and both chopped codes and raises failed, which sets the
sticky duty_failed and alarm. locked still rises, since the clock is on frequency. Tracking stays held after a
failed search and while duty_failed stands, because tracking from an end code would undo the centre code.

## Reference watchdog

A reference that stops would freeze the logic with the pump on, so nbc_ref_watchdog watches it from the divided
clock. A flop toggles on every falling reference edge, half a period from the divided edge in lock, and two flops
on div synchronise it. The watchdog counts the divided edges at which the synchronised toggle has not changed
since its last change; at 64 it sets ref_lost, which clears cp_en and locked through their asynchronous clear,
without waiting for the reference. ref_lost holds until the next start (or enable low). When the reference is
back, ref_lost reaches the reference domain through two flops, sets its sticky status bit and parks the loop. In
lock the toggle changes on every divided edge, and in standby there is no divided edge, so the watchdog is idle.
A divided clock that stops is caught by the monitor instead.

From the last falling reference edge, ref_lost rises on the 65th divided edge if the reference stopped high and
on the 66th if it stopped low (logic bench).

## Monitor, lock and drift

The monitor runs in Acquire and Locked. It compares the count of every 512-cycle window with 512, ignores the
first window after the loop closes, and flags a difference of 2 or more. Lock needs two clean windows in a row
(difference within ±1) whose sum is also within ±1. In lock the detector keeps the running sum of the
differences and drops lock when a window is flagged or the sum reaches ±2, which catches a loop that slips
slowly (a 0.15 % offset reads 0 or +1 a window). After a drop the loop is back in Acquire, and 8 windows
without lock set lock_failed and park it.

In lock, four consecutive comparator samples outside the window set drift_warning. With recalibrate_on_drift
set, the sequence goes back to the hold settle and runs both calibrations again. The band, pump code and M
registers reach the core only at a start, so a write while the loop runs changes nothing until then.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | control | 0 enable, 1 start (self-clearing, reads 0), 2 recalibrate_on_drift, 3 manual | 0 |
| 1 | divide | M, 10 to 15 | 12 |
| 2 | band | code 0 to 8, written by the search or in manual mode | 4 |
| 3 | pump | code 1 to 15, written by the trim or in manual mode | 8 |
| 4 | trim_target | 16 bits | 1170 |
| 5 | search_limit | 16 bits | 31 |
| 6 | status | 0 busy, 1 locked, 2 lock_lost, 3 lock_failed, 4 drift_warning, 5 monitor_flag, 6 search_failed, 7 trim_failed, 8 ref_lost, 9 duty_failed | 0 |
| 7 | measure | 15:10 last monitor difference (signed, saturated), 9:0 last Δcount (saturated) | 0 |
| 8 | duty | 0 enable, 1 track, 14:8 code in use (read), 15:8 code for manual mode (write) | enable, code 64 |
| 9 | in_use | 3:0 M, 7:4 band, 11:8 pump code, as they drive the core | 12, 4, 8 |

Addresses 10 to 15 read 0. A write of M outside 10 to 15, a band above 8, a pump code of 0 or above 15, or a
duty write whose code field (15:8) is above 127 is refused and keeps the old value (the whole duty register).
The written duty code drives dcc at once in manual mode, since it moves fclk's edges and not its frequency.
The status bits 2 to 9 are sticky and are cleared by writing a one to them, and alarm is their OR.
busy is high from the start until lock or a park. The reset value of trim_target must equal TRIM_TARGET in
benches/loopsetup.py, and tests/test_logic.py checks that the two agree.

## Testbenches

The logic bench (benches/logic.py) sweeps the ring and the pump at the corner through the block benches, fits
the model to them, and runs cocotb cases on Icarus in which the model's plant gives the divided edges of every
reference cycle. The RTL sees every cycle, the ramp included. The plant has no rails, so the bench hands it the
ring as seen through them (see the note on the plant's rails). Every case writes its checks to a record, and a
failed check stays in the figures as a listed miss.

| Case | What it checks |
|---|---|
| start_n20 to start_n30 | lock at every N, step lengths (64, 512, 260 a code, 2050, 16, 1), walk from code 4, band as the model's replica picks it, pump code nearest trim_target, pump code at least 16 cycles ahead of cp_en, two quiet windows in lock |
| spread_ss, spread_ff at N = 20 and 30 | the same with every band 20 % slow or fast |
| out_of_range_fast, out_of_range_slow | a reference 2 % past code 0 at VH and 105 C (N = 30), and 2 % below code 8 at VL and 0 C (N = 20): search_failed, parked, never locked |
| manual_band0 | manual band 0 at N = 20: flagged within 5 us of closing, lock_failed, parked |
| illegal_writes | reset values, refused and accepted writes, M taken only at a start |
| offset cases | ±0.5, ±1 and ±5 % from lock, started at six points of a monitor window: flagged within 5 us |
| slip_0p15 | a 0.15 % offset from lock: locked falls |
| trim_clipped_low, trim_clipped_high | trim_target of 40 and 5000: trim_failed, and the sticky bits clear only where ones are written |
| temperature_ramp | 1 ms from 0 to 105 C and back in lock, 6.6 mV comparator offset (the worst of the buffer bench's comparators) on the side Vctrl nears, recalibrate_on_drift set: no flag, lock held, no recalibration |
| drift_warn_only, drift_recalibrate | the reference rises slowly until Vctrl passes VH by that offset: drift_warning, then either lock kept on the same band or a new calibration on a faster band |
| drift_warn_only_down, drift_recalibrate_down | the same with the reference falling past VL, and a slower band |
| reset_in_calibration | reset during the trim parks the core at once, and the next start locks |
| offset_plus/minus_0p5_n20, _n30 | ±0.5 % started 112 to 128 cycles into a window, first slipped edge as late as it can be: flagged within 5 us |
| div_stops | the divided clock stops in lock: flagged within 5 us, lock_failed, parked, ref_lost clear |
| manual_recalibrate | manual band 3 at N = 24 with recalibrate_on_drift: drift_warning, but cp_en never falls and no trim runs in 30,000 cycles |
| watchdog_in_lock_* | 1 ms in lock (manual start) with the divided edge 0, +5 ps, −5 ps, 2 ns and 2 ns ± 5 ps after the rising reference edge: ref_lost clear, lock held |
| reference_stops_high, _low | ref_lost within 66 divided edges, cp_en and locked low without the reference, parked with ref_lost once it is back, cleared by a start, which locks again |
| duty_and_spare_registers | duty reset value, codes 0, 17 and 127 taken, codes above 127 refused, addresses 10 to 15 read 0 and ignore writes |
| in_use_readback | in_use against the core's M, band and pump code after lock and after new writes |
| duty_input_40/60_plus/minus | the duty search from a 40 or 60 % input with the comparator offset of either sign: final code within one step of 50 %, within 8 us of frequency lock, no code change under locked |
| duty_enabled_in_lock | the duty loop off through the start and enabled in lock: no code change in two searches' time, then a start searches with locked low |
| reference_stops_in_duty_search | the reference stops low in the chop-high search: cp_en, locked and duty_run fall without it, no code change while parked for two searches' time, and a start locks and searches again |
| lock_lost_in_duty_search | a 5 % offset in the chop-low search: lock lost, no code change after it, lock_failed and parked |
| duty_detector_stuck_high, _stuck_low, _follows_chop | trial codes out to the end codes, code 64 on dcc and both chopped codes, duty_failed and alarm, locked still rises within 8 us |
| duty_detector_stuck_with_track | the same with track set: no code change for three tracking periods |
| pump_code_before_cp_en | a manual start on pump code 15, an automatic start from it and a manual start on code 3 from lock: every rise of cp_en at least 16 cycles after the last code change |

The duty detector is a model in the bench. The duty at fclk against the code comes from the dcc bench's
recorded curve (benches/recorded/dcc_curve_tt.json), moved by the difference between the case's input duty and
the curve's. It is low-passed with τ = 100 ns (the detector's 70 ns at ss) and compared with 50 % plus the
recorded detector offset with chop low (minus with chop high). The bench fails if the file is missing or
garbled, and NBC_DCC_CURVE names another file for a run by hand. The start cases check the duty loop too.
The search walk check (search_walk_problem in benches/logic.py) asks for a one-way walk from code 4 that ends on
the pick or one code past it; tests/test_logic.py gives a walk it fails for every band (at picks 0 and 1 no code
can be two steps faster, so those walks fail on their shape).

The reset bench (benches/reset.py) runs a plain Icarus testbench that checks every output for X or Z on every
cycle from the first edge with reset low, through a start-up, a manual close and a reset in the middle of the
search.

One run of the logic bench at tt, on the ring and pump swept and fitted in the same run, gave these figures.
The recorded curve of the dcc bench was not there yet, so that run read the linear test curve of
tests/cases/dcc_curve_tt.json (0.3 % a code, 50 % at code 64, 1.4 % detector offset) through NBC_DCC_CURVE.

| Figure | Value |
|---|---|
| failures | 0 |
| cases run to the end | 57 |
| monitor_missed | 0 (first flag 0.68 to 3.64 us after the offset starts, 4.09 us after closing on manual band 0) |
| monitor_false_flags | 0 |
| dcc_settle_us | 7.172 in every case that runs the duty search |
| lock from enable | 25.98 to 29.10 us, the duty search included |
| cpu_minutes | 9.48 |

The slowest flags come from a 0.5 % offset started 112 or 128 cycles into a window with the first slipped edge
as late as it can be (3.64 us at N = 20, 3.58 us at N = 30). At N = 20 to 30 the search picks bands 7, 6, 5, 4,
4 and 3 and the trim pump codes 7, 7, 7, 8, 8 and 9, and cp_en rises 17 cycles after the trim's code. From a
40 % input the duty search ends on codes 92 and 102 for the two chop phases and applies 97 (49.9 % at fclk), and
from 60 % on 25 and 35 and applies 30 (49.8 %). With the monitor fault planted (tests/faults), the same bench
gives monitor_missed 11 and 52 failures, since no case locks.
The reset bench reports no unknown output over 13934 checked cycles, reset low included.
