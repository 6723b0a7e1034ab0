# search_replica, try 2: steered tuning steps, Nn_ref at 152 fins

Change: try 1 with Nn_ref at 152 fins.

Figure: search_failures 0 at ss, but the search margin at ss with doubled wire falls to 49.5 mV and the
coverage at ff to 64.5 mV, against 60 mV for the search margin.

Run: the vco bench by hand at tt, ss and ff and with doubled wire at ss and ff, and the model bench by hand
at ss.

Kept: no.
