# Pump currents under mismatch

The buffer bench splits the pump's mirror devices (lvt, 84 nm, 4-fin units) and its replica amplifier into
units with a 10 mV sigma offset each and reads the up and down currents at code 8 with Vctrl at mid-window.
Over 30 seeds the difference of up and down, over their mean, reaches 56.7 % at tt, 46.4 % at ss and 60.2 %
at ff (seed 17 every time), against the 10 % that the plan budgets. Seed 17 also shows how far the total
moves: 7.7 uA up and 4.3 uA down at tt, where the nominal pump gives about 17.6 uA.

The mirrors run at about 0.55 uA a fin, near weak inversion, so that the sources keep their current with
Vctrl at the top of the window. There a unit's current moves by about 25 % for 10 mV of threshold. The up
current goes through two mirrors (master of four units to eight units at code 8), and the down current
through three, so the spread is about 20 % a side.

Nothing is changed yet. Strong inversion would need about 200 mV more than the source has at VH, and averaging
alone would need some 70 units a device for 10 %. A resistor under each unit, of the filter's kind, would trade
part of the same headroom. With seed 17's pump the whole loop at tt (`make pump_spur`) keeps its count and
corrects both ways, with first corrections of +0.75 and -0.53 mV against +1.96 and -1.88 mV, and its spur is
-56.3 dBc against -62.9 dBc with the nominal pump, far inside -35 dBc. The model does not carry the pump's
spread, so the crossover rows do not see the lower current either.
