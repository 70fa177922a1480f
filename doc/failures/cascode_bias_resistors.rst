Cascode bias on resistors
=========================

The cascode gates vbnc and vbpc were made by replica diodes whose sources sat on rhigh resistors carrying 3 uA, so nodes A and B followed the resistor and not the devices. At ss_3v0_m20c the resistors run high, and ota_ac over that corner's own output range (Vod from -1.01 to +1.19 V at 3.0 V) put B at 0.69 V and A at vdd - 0.70 V, which left the output cascodes 0.18 V at the ends of the swing and gave a DC gain of 63.9 dB at Vod = +1.19 V, against 76.4 dB at balance. Each replica diode now sits on a triode device of the same type whose gate is tied to the diode's gate (wide-swing bias), sized by pdm.tcl at the allotted node, and the column cascode bias vbnc_col is made the same way. ota_ac then gives A and B between 0.45 and 0.57 V from their rails at every corner and at least 69.5 dB over the whole range.
