OTA sizing
==========

The OTA, its CMFB, the bias generator and the column sink are sized by the potential distribution method of "Simulator Based Device Sizing Technique For Operational Amplifiers" (R. Todani, A. K. Mal). Node voltages are allotted first (Sections 2.1 and 3.1), and each width is then found by a simulator sweep at that fixed bias, from the rail device upward (Section 2.2). The topology is the fully differential folded cascode with a differential-pair CMFB of that paper's Fig. 4, with rhigh degeneration added to the CMFB pairs so that they stay linear over vocm +/- 0.6 V, and a 0.2 V level shift in front of them so that their tails keep their headroom at the bottom of the output range.

pdm/pdm.tcl carries out the method and writes pdm/ota_sizes.spice, which every simulation includes through the `[spice]` section of signoff/column.toml. Run `make pdm` to size again. `make check` sizes into build/pdm and fails when the result differs from the committed file.

Node allotment
--------------

The overdrive is 5 % of 3.3 V (165 mV) and the least drain-source drop 10 % (330 mV). The output branch is split evenly between each rail and the output extreme on that side at 3.0 V, where the outputs reach 1.0 V and 2.0 V. That gives B = 0.5 V above vss for the NMOS cascode sources and A = vdd - 0.5 V for the folding node, with vbpc referenced to vdd so that A follows the supply. The tail node C is then the highest value that keeps the input pair at 165 mV of overdrive under its body bias at vocm, which comes out at 0.716 V with the 2 um input pair. Gate biases follow from the thresholds read at the allotted nodes.

The bias generator holds A and B with MOS devices only. Each cascode gate comes from a replica diode whose source sits on a triode device of the same type with its gate tied to the diode's, and both are sized at the allotted node (MBPC over MBPT for vbpc, MBNC over MBNT for vbnc, MCOLC over MCOLT for vbnc_col). A and B therefore follow the devices over the corners, where an rhigh resistor had let B drift to 0.69 V at ss_3v0_m20c.

Width sweeps
------------

For each device the script writes an ngspice deck with one copy of the device stack per width, applies the allotted end voltages and gate biases, reads the drain current against width and interpolates the width that carries the target current. The rail devices are sized first (M10/M11, then M8/M9 over them, M4/M5, then M6/M7 under them), then the tail M3 and the input pair, the CMFB, the bias generator and the column sink. Each mirror copy in the bias generator is sized at its own drain voltage, so that the ratios hold at 3.3 V in spite of channel-length modulation. A current that no width in the swept range can carry stops the script with an error that names the device, and tests/pdm.test checks that error and the allotment.

Figures
-------

The ota_ac bench of signoff/column.toml reports the schematic OTA in its amplify-phase network, and the ota_ac bench of signoff/cds_core.toml the extracted core in the same network, both at seven points of Vod from -Vpre - 0.1 V to 2.1 V - Vpre, which is each corner's own output range with room for a 3 sigma offset. Each prints the lowest drop across the folding sources (node A) and the lowest voltage of node B over that range. The results of the CI run are in the README.
