# Charge error from the cp_en gates in the pulse path

The first pump gated up and dn with cp_en through NAND and NOR gates in front of the switches. Their unequal delays turned the sink pair off before the other side came on, the sink drain node dropped by 75 mV, and vctrl later refilled it. At code 15 and a 50 ps lag the pump delivered 25 % more charge than Icp times the offset. The detector's aligned up/upb and dn/dnb now drive the switches directly. cp_en acts through a transmission gate between the switches and vctrl and through a second dump switch on each side. An always-on copy of that gate sits in the dump path, so the drain nodes see the same series drop whichever way they steer. The error at code 15 and a 50 ps lag fell to about 5 %.
