Crossing runs
=============

The four sign-off corners tie the supply and the temperature to the process. The runs below put the shortest bench of each changed block, and the gain bench, at the other combinations that the specification's ranges allow (3.0 to 3.6 V, -20 to 85 C), to find a block that stops working there. They were run once, outside CI, with ``signoff sim`` and its ``--at`` option, on an earlier revision of this work, committed then as d3abd2c, which is not in this history. The runs were not repeated after later changes of the circuit, except for the two mends named in the last section. Every figure up to the last section comes from the schematic, with the estimated wiring capacitance of the benches, and none from the extracted core (``--schematic``). The last section gives the runs on the revision that mended the one case that missed (committed then as 317440a, not in this history), with the extracted core. A process corner keeps its own passives (bcs with ff, wcs with ss, typical with tt) in every table except the one for passives against transistors.

You can repeat a row with the command below, where CORNER is the sign-off corner that carries the row's process and passives (ff_3v6_m20c, ss_3v0_m20c, ss_3v0_85c or tt).

.. code-block:: sh

   signoff sim signoff/column.toml BENCH --corner CORNER --at vdd=V --at temp=T --schematic

OTA and its loops
-----------------

ota_ac sweeps Vod over the corner's own output range and prints the worst case. Node A drop is vdd less the higher folding node, and node B is the lower NMOS cascode source. The ss row at 3.0 V and 85 C is the sign-off corner ss_3v0_85c, run beside its crossings.

.. list-table::
   :header-rows: 1

   * - Process corner
     - Supply
     - Temperature
     - gain_db
     - pm_diff_deg
     - pm_cm_deg
     - Node A drop
     - Node B
   * - ff (bcs passives)
     - 3.0 V
     - 85 C
     - 72.5
     - 87.9
     - 61.8
     - 0.559 V
     - 0.537 V
   * - ff (bcs passives)
     - 3.0 V
     - -20 C
     - 73.8
     - 87.9
     - 62.2
     - 0.457 V
     - 0.446 V
   * - ss (wcs passives)
     - 3.6 V
     - -20 C
     - 74.4
     - 88.2
     - 58.6
     - 0.471 V
     - 0.474 V
   * - ss (wcs passives)
     - 3.6 V
     - 85 C
     - 75.6
     - 88.2
     - 61.9
     - 0.576 V
     - 0.571 V
   * - ss (wcs passives)
     - 3.0 V
     - 85 C
     - 71.4
     - 88.3
     - 62.1
     - 0.571 V
     - 0.562 V
   * - tt
     - 3.0 V
     - 85 C
     - 72.0
     - 88.1
     - 62.5
     - 0.564 V
     - 0.550 V
   * - tt
     - 3.6 V
     - -20 C
     - 74.4
     - 88.1
     - 60.5
     - 0.465 V
     - 0.464 V

cmfb_range ran at the same seven cases. tail_margin_min_v is judged by the project row cmfb_tail_margin.

.. list-table::
   :header-rows: 1

   * - Process corner
     - Supply
     - Temperature
     - cm_gain_min_db
     - tail_margin_min_v
   * - ff (bcs passives)
     - 3.0 V
     - 85 C
     - 36.8
     - 0.288
   * - ff (bcs passives)
     - 3.0 V
     - -20 C
     - 33.6
     - 0.293
   * - ss (wcs passives)
     - 3.6 V
     - -20 C
     - 31.8
     - 0.537
   * - ss (wcs passives)
     - 3.6 V
     - 85 C
     - 35.4
     - 0.493
   * - ss (wcs passives)
     - 3.0 V
     - 85 C
     - 33.1
     - 0.228
   * - tt
     - 3.0 V
     - 85 C
     - 34.9
     - 0.255
   * - tt
     - 3.6 V
     - -20 C
     - 33.5
     - 0.548

The OTA, its CMFB and the bias generator hold the specification's limits and the tail-margin row in every case. The lowest common-mode phase margin is at ss, 3.6 V and -20 C, and the lowest tail margin at ss, 3.0 V and 85 C.

Whole column
------------

trim_span ran at every case, and inl and settle where the table gives a figure. The last column is the largest difference between Vrst - Vsig at the sampling instants and at the settled column line, which trim_span prints for each of its two runs.

.. list-table::
   :header-rows: 1

   * - Process corner
     - Supply
     - Temperature
     - trim_span up / down
     - inl (lag)
     - Column swing
     - settle dark / bright
     - Sampled against settled
   * - ff (bcs passives)
     - 3.0 V
     - 85 C
     - 4.13 % / 4.29 %
     - 0.030 % FS (0.022 % FS)
     - 1.014 V
     - 143 ns / 223 ns
     - 1.90 mV
   * - ss (wcs passives)
     - 3.6 V
     - -20 C
     - 4.20 % / 4.15 %
     - 0.018 % FS (0.052 % FS)
     - 1.231 V
     - 168 ns / 250 ns
     - 0.11 mV
   * - tt
     - 3.0 V
     - 85 C
     - 4.13 % / 4.25 %
     - 0.027 % FS (0.038 % FS)
     - 1.036 V
     - 168 ns / 250 ns
     - 0.48 mV
   * - ff (bcs passives)
     - 3.6 V
     - 85 C
     - 4.17 % / 4.25 %
     - 0.017 % FS (0.047 % FS)
     - 1.079 V
     - not run
     - 3.11 mV
   * - ss (wcs passives)
     - 3.6 V
     - 85 C
     - 4.18 % / 4.17 %
     - not run
     - not run
     - 188 ns / 282 ns
     - 0.20 mV
   * - tt
     - 3.6 V
     - -20 C
     - 4.20 % / 4.19 %
     - not run
     - not run
     - 148 ns / 225 ns
     - 0.07 mV
   * - ff (bcs passives)
     - 3.0 V
     - -20 C
     - 4.12 % / 4.30 %
     - not run
     - not run
     - 132 ns / 199 ns
     - 0.02 mV

The trim span, the INL, the column swing and the settling time hold the specification's limits in every case. The column swing at ff, 3.0 V and 85 C is only 14 mV above the 1.0 V that inl asks for, because the dark read there starts 0.10 V up (see the last section). The lag is no row of the specification, and it stays within what the sign-off corners give on the same commit (0.027 % FS at tt and 0.062 % FS at ss_3v0_m20c).

Held gain
---------

The gain bench ran at the same two crossings with ``--samples 0``, which simulates the nominal die without mismatch. It trims the die at 3.3 V and 27 C with the corner's process and holds the found code at the crossing. The dark offset is Vod of the dark read plus Vpre.

.. list-table::
   :header-rows: 1

   * - Process corner
     - Supply
     - Temperature
     - Held code
     - Held gain error
     - Dark offset
     - settle_diff_mv
   * - ff (bcs passives)
     - 3.0 V
     - 85 C
     - 7
     - +0.028 %
     - 207 mV
     - 1.89
   * - ss (wcs passives)
     - 3.6 V
     - -20 C
     - 7
     - +0.133 %
     - 3.5 mV
     - 0.152

Both dies hold the gain. settle_diff_mv is the figure of the project row column_settling, which misses at ff, 3.0 V and 85 C (see the last section).

Passives against transistors
----------------------------

No sign-off corner combines a MOS corner with the other passives, so these runs start from the header that signoff wrote for trim_span at tt. A small driver exchanges its library sections, the MOS and diode sections for the MOS corner and the resistor, capacitor and HBT sections for the passives corner (the column holds no kit diode or HBT). It then measures codes 0 and 15 with the production procedure's gain measurement (production::gain_at in tcl/production.tcl) at 3.3 V and 27 C. On the unchanged header the driver gives the tt figures of trim_span to the last printed digit (G = 2.083433 at code 0 and 1.915733 at code 15).

.. list-table::
   :header-rows: 1

   * - MOS
     - Resistors and capacitors
     - Gain rise at code 0
     - Gain fall at code 15
     - Sampled against settled
   * - ff
     - wcs
     - 4.22 %
     - 4.13 %
     - 0.27 mV
   * - ss
     - bcs
     - 4.11 %
     - 4.32 %
     - 0.04 mV
   * - tt
     - typical
     - 4.17 %
     - 4.21 %
     - 0.03 mV

Both crossings keep more than the specification's trim span on each side.

Column settling at 85 C
-----------------------

The project row column_settling allows 0.4 mV between the sampled and the settled Vrst - Vsig. It misses at three cases of the whole-column table, with 1.90 mV at ff, 3.0 V and 85 C, 3.11 mV at ff, 3.6 V and 85 C, and 0.48 mV at tt, 3.0 V and 85 C. It held at the ss cases, the sign-off corner ss_3v0_85c included (0.19 mV), and at both passives crossings. In each miss it is the reset level that moves after shr has sampled it.

The table follows the photodiode against vdd from the reset of the primer read, which covers clocks 18 to 20, to the signal sample of the dark read after it. It comes from the trim_span deck of each case, rerun with v(pd) saved.

.. list-table::
   :header-rows: 1

   * - Case
     - At clock 25
     - At the shr sampling instant
     - Change in the next clock
     - Peak while sel is low
     - At the next shs sampling instant
   * - ff, 3.0 V, 85 C
     - +107 mV
     - +108 mV
     - -1.74 mV
     - +285 mV
     - -19 mV
   * - tt, 3.3 V, 27 C
     - +121 mV
     - +139 mV
     - -0.09 mV
     - +336 mV
     - +96 mV
   * - ss, 3.6 V, -20 C
     - +132 mV
     - +153 mV
     - -0.03 mV
     - +350 mV
     - +149 mV

The photodiode is left 0.1 V or more above vdd when rst_n releases it, and the follower lifts it further while sel is low between reads. The waveforms point to the reset PMOS, which conducts from a photodiode above vdd back to vdd, hardly at ss and -20 C but strongly at ff and 85 C. There the photodiode falls by 1.7 mV in the clock after shr samples the reset level, and the next signal level starts 0.13 V lower on the photodiode. The same loss gives the dark offset of 0.10 V on the column (207 mV in Vod) at ff, 3.0 V and 85 C.

Mended in the revision after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset now reaches the pixel through a row line of about 20 kohm and 1 pF (cells/column.spice), whose slow rising edge turns the reset PMOS off gradually, so that its channel charge drains to vdd instead of lifting the photodiode. The three cases that missed were run again on that commit, this time with the extracted core, and the case at ff, 3.0 V and 85 C is kept in CI as the project row column_settling_ff_hot_low_supply (trim_span).

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Sampled against settled
     - Other figures
   * - ff, 3.0 V, 85 C
     - trim_span
     - 0.149 mV
     - up 3.95 %, down 4.84 %
   * - ff, 3.0 V, 85 C
     - inl
     - not printed
     - 0.032 % FS, lag 0.050 % FS, swing 1.072 V
   * - ff, 3.0 V, 85 C
     - gain, nominal die
     - 0.151 mV
     - held code 6, error +0.229 %, dark offset 61 mV
   * - ff, 3.6 V, 85 C
     - trim_span
     - 0.117 mV
     - up 4.01 %, down 4.79 %
   * - tt, 3.0 V, 85 C
     - trim_span
     - 0.066 mV
     - up 3.98 %, down 4.74 %

Reset row line of 5 kohm
~~~~~~~~~~~~~~~~~~~~~~~~

The reset row line was later cut to about 5 kohm (cells/column.spice, xrrow), because 20 kohm left a bright photodiode short of a full reset at ss_3v0_85c. In the CI run of commit 882a6cf, with the extracted core, the project row column_settling_ff_hot_low_supply gave 0.150 mV at ff, 3.0 V and 85 C (trim_span), and inl gave a lag of 0.029 % of full scale at ss_3v0_85c. The other crossings of this section were not run again with the shorter line.

Held gain with code 7 centred
-----------------------------

The Cf0 pieces were later shortened so that code 7 sits on 2.000 at 3.3 V and 27 C (doc/failures/trim_code_centre.rst). On commit 843ff89 the gain bench ran once more at the two crossings of the held-gain table, on the nominal die (``--samples 0``) with the extracted core. Each run took about 165 s of CPU.

.. list-table::
   :header-rows: 1

   * - Process corner
     - Supply
     - Temperature
     - Trimmed code
     - Gain error at 3.3 V and 27 C
     - Held gain error
     - Dark offset
     - settle_diff_mv
   * - ff (bcs passives)
     - 3.0 V
     - 85 C
     - 7
     - -0.105 %
     - -0.126 %
     - 61.8 mV
     - 0.152
   * - ss (wcs passives)
     - 3.6 V
     - -20 C
     - 7
     - +0.020 %
     - +0.049 %
     - -0.4 mV
     - 0.102

Both dies trim to code 7 and hold it. The bench prints the trimmed gain to four decimals (1.9979 and 2.0004), so moving the die from 3.3 V and 27 C to the crossing moves the gain at code 7 by about -0.02 % at ff, 3.0 V and 85 C and by about +0.03 % at ss, 3.6 V and -20 C.

Run time
--------

Each ota_ac and cmfb_range run took 4 to 7 s, each trim_span, inl and settle run 43 to 113 s and each gain run 153 to 160 s, on one core each with two runs at a time. The whole set took 20 minutes of wall time.
