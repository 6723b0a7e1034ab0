# Dump follower could not hold the dump node

The first follower was a single-stage amplifier with a tail of four units. With up steered to vctrl, the whole down current is drawn from the dump node, and the follower can give at most its tail current. At ss with code 8 the dump fell to 35 mV, so the sink on the dump side sat in triode and came back late when it switched. We now use two stages. A 64-fin slvt device sources into the dump, and the sink below it copies the enabled sink units plus four, so the follower covers the full current of every code in either direction. With one side held on vctrl the dump now stays within 6 mV of vctrl across the window at every corner.
