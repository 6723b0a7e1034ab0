# Manual band 0 locked below ground

With manual band 0 at N = 20, where the ring runs fast even at Vctrl = 0, the first logic bench run saw the loop
lock and the monitor stay quiet. The plant has no rails, so the pump drove Vctrl below ground until the ring's
straight extension past the swept range reached 5.0 GHz. The logic bench now hands the plant its ring through
the rails (Vctrl below 0 or above vdd runs the ring as at the rail), which is what the pump can do at best. The
case then flags within 5 us and ends in lock_failed.
