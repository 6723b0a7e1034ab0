* ninebandclock analog core
.subckt pll_core ref div fclk b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 m0 m1 m2 m3 cp_en bias_en
+ hold_low hold_mid hold_high dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop comparator_en
+ above_high below_low duty_high vdd vss

* detector, pump and filter
xpfd ref div up upb dn dnb vdd vss pfd
xpump up upb dn dnb d0 d1 d2 d3 cp_en vref vctrl vdd vss charge_pump
xfilter vctrl vss loop_filter

* window, hold and comparators
xladder vlow vmid vhigh vref vdd vss ladder
xhold vctrl vlow vmid vhigh hold_low hold_mid hold_high vdd vss vctrl_hold
xabove ref comparator_en vctrl vhigh above_high vdd vss comparator
xbelow ref comparator_en vlow vctrl below_low vdd vss comparator

* oscillator and its equal loads
xbias vctrl bias_en vbp vbn vdd vss vco_bias
xring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd vss ring
xdiv2 n1 half halfb vdd vss div2
xdummy n3 dummy dummyb vdd vss div2

* forwarded clock and its duty loop
xdcc n2 adjusted dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 vdd vss dcc_adjust
xbuffer adjusted fclk vdd vss clock_buffer
xduty ref chop comparator_en fclk vmid duty_high vdd vss duty_detector

* divider
xcount half m0 m1 m2 m3 div vdd vss div_counter
.ends pll_core
