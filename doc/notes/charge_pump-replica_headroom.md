# Replica amplifier ran out of swing at the top of the window

At ss (0.665 V, 105 C) with vctrl at 0.465 V, the replica midpoint sat 67 mV above vctrl and the down current fell 14 % below its mid-window value. The first stage had lvt loads, so its output could not fall far enough below vdd to turn on the lvt second stage, and it bottomed out on its own tail node. We moved the loads and the second stage to slvt at low current density. The midpoint now tracks vctrl within 5 mV over the window, and up and down agree within 2 % at every corner.
