# Reset pulse width over the corners

The reset delay cannot be left out. Without it the reset returned before the output latches had fully switched, and at zero phase the outputs did not rise at all, which is the dead zone. Plain gate delay moves by a factor of about 1.7 between the slow and fast corners (lvt chain 1.70, slvt 1.63, rvt 1.82), so the window of 20 to 40 ps leaves little room. We built the detector from slvt devices and set the delay with two inverters after the reset NAND.

The four-input reset NAND first had a single pull-down stack. The input that arrives last sees a shorter delay near the output than near ground, so the overlap was 7 ps longer when ref led than when div led. It now has two stacks with the inputs in mirrored order, and the overlap agrees within 1 ps in both directions.

With the pump as load, the time that up and dn are both high is 25.6 to 28.8 ps at tt, 34.0 to 37.9 ps at ss and 20.6 to 22.9 ps at ff over offsets of 0 to 200 ps either way (pfd_offsets bench). The fast corner is only 0.6 ps inside the limit. At zero offset the overlap is about 2 ps longer than with an offset, because no reset input arrived early. The charge then rises about 25 % faster than Icp times the offset within 10 ps of zero, and follows it within 4 % from 50 ps on. There is no dead zone.

With the pump's separate dump gates and pfd_mid as the first complement inverter (see the note on the gain near zero), the same bench gave 25.5 to 28.5 ps at tt, 33.9 to 37.5 ps at ss and 20.5 to 22.6 ps at ff. The fast corner is now 0.5 ps inside the limit.
