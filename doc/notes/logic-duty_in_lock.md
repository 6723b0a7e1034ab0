# Duty search under locked and while parked

The first duty loop started a search on any rising edge of its run input, which was high in the duty step and
in lock, gated by an armed flag that cleared whenever the loop was disabled. Writing the duty register's enable
bit while locked therefore re-armed it, and a whole search ran with locked high. A review of the third cut's
logic saw trial codes 32, 48, 40 and so on down to 46 reach fclk for about 2000 cycles under locked. A falling
run only cleared the flag and left the search state running, so after ref_lost the search went on stepping in
the parked loop (seven code changes in the same review).

nbc_duty now starts only on duty_start, a one-cycle pulse the sequencer raises on entry to the duty step. When
duty_run falls, the search is dropped with its code left on dcc, and neither search nor tracking steps again
until the next duty_start. duty_run and duty_start sit with cp_en and locked behind the watchdog's asynchronous
clear, so after ref_lost the duty loop is stopped before the reference returns.

The logic bench checks it in duty_enabled_in_lock, reference_stops_in_duty_search and lock_lost_in_duty_search,
and every duty case checks that dcc never changes while locked is high. Those cases were written with the fix
and were not run on the earlier logic.
