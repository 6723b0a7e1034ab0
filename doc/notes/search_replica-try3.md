# search_replica, try 3: steered tuning steps, Nn_ref at 148 fins

Change: try 1 with Nn_ref at 148 fins.

Figure: the search margin at ss with doubled wire is 67.9 mV, but search_failures is 1 at ss. Band 0 at 0 C
locks 15 counts above the low tap count, against the 17.9 that the range check asks for.

Run: the vco bench with doubled wire and the model bench, by hand at ss only.

Kept: no.
