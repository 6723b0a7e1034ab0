# Manual band reopening the loop on drift

With manual band 3 at N = 24 and recalibrate_on_drift set, the lock point lies below VL, so the drift watch
fired in lock and went back to the hold settle. Manual mode skips the calibrations, so the loop closed again on
the same band and the cycle repeated every 2053 reference cycles for ever.

Manual now masks recalibrate_on_drift, and a drift warning in manual mode only flags. The logic bench's
manual_recalibrate case runs 30,000 cycles after closing and checks that cp_en never falls.
