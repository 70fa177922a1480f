Sink bias filter and the inl lag
================================

The sink bias (vbn_col) carries 217 uV of the 300.8 uV read noise estimate at tt, from the bias generator in the drawn core. A kit rhigh and cap_cmim between the core's vbn_col pin and the sink gate were sized from .noise, and every filter that brought the estimate near 220 uV made the inl lag grow. The stage now carries a lighter filter, 30 kohm and 5 pF, chosen after the Cs column plates were cleared to vsample (see the note on the column plate clear level).

The filter node has a high impedance, so the sink's own gate charge kicks it. The largest kick comes in the first read after reset, when the column line rises from zero and the sink's drain node from 0 V to 0.2 V: about 10 mV on 2.3 pF. That kick decays with the filter's time constant through the primer and the first reads, and the column level during the primer's pixel reset reaches the photodiode through the follower, so the first dark read after the primer reads differently from a dark read later on. Smaller kicks of up to 4 mV on 2.3 pF come in every read and depend on the column level. A bypass switch across the resistor, closed during clr, removes most of the first-read kick but leaves its own charge on the node and does not remove the later kicks.

All runs were whole-column reads of the inl bench's deck at code 8 with the extracted core, one die without mismatch, run by hand outside signoff with the filter placed in cds_stage. R is the rhigh at w = 0.5 um, C the cap_cmim; the noise is the noise bench's total at tt with the 1 GHz band of that time. Without a filter the same deck gave a lag of 0.0026 % FS and an INL of 0.0267 % FS at tt, and 0.0287 and 0.0189 % FS at ss_3v0_85c.

.. list-table::
   :header-rows: 1

   * - Filter
     - Noise at tt (uV)
     - Lag at tt (% FS)
     - INL at tt (% FS)
   * - 1.95 Mohm, 2 pF
     - 220.7
     - 0.0797
     - 0.0199
   * - 130 kohm, 10 pF
     - 218.5
     - 0.0418
     - 0.0227
   * - 65 kohm, 10 pF
     - 225.0
     - 0.0531
     - 0.0249
   * - 65 kohm, 5 pF
     - 245.8
     - 0.0538
     - 0.0262
   * - 1.95 Mohm, 2 pF, tgate bypass on clr
     - 220.7
     - 0.0213 (0.0370 at ss_3v0_85c)
     - 0.0262 (0.0178 at ss_3v0_85c)
   * - 3.9 Mohm, 2 pF, tgate bypass on clr
     - 214.8
     - 0.0830
     - 0.0230
   * - 3.9 Mohm, 2 pF, NMOS bypass on clr with a half-size dummy
     - 214.8
     - 0.0653
     - 0.0233
   * - 500 kohm, 5 pF, tgate bypass on clr
     - 218.5
     - 0.0583
     - 0.0248
   * - 500 kohm, 5 pF, four tgates in parallel on clr
     - 218.5
     - 0.0640
     - 0.0251
   * - 1.95 Mohm, 5 pF, tgate bypass on amp
     - 211.4
     - 0.5925
     - 0.0266

The noise column counts the filter with its switch open. A switch that refreshes the node in every read also holds a sample of the pin's noise through shs and shr, which .noise does not see. A bias that must reach the sink at a low impedance, such as a sink with its own quiet replica or a bias generator with a filtered reference inside the core, is the remedy left open. The rhigh model makes noise in .noise: a 1.30 Mohm rhigh (w = 0.5 um, l = 400 um) gave exactly 4kTR at 1 Hz and 0.991 of kT/C into its 1 pF, at tt.

With the plates cleared to vsample and the reset device at 0.45 um, the same inl deck (signoff sim of inl, outside CI) gave these figures. The noise is the noise bench's total at tt with its 10 GHz band.

.. list-table::
   :header-rows: 1

   * - Filter
     - Noise at tt (uV)
     - Lag at tt (% FS)
     - Lag at ss_3v0_85c (% FS)
   * - none
     - 302.8
     - 0.0068
     - 0.0382
   * - 30 kohm, 5 pF
     - 256.9
     - 0.0111
     - 0.0184
   * - 60 kohm, 5 pF
     - 247.0
     - 0.0555
     - 0.0211

30 kohm and 5 pF is the design: with the replica's own 1/gm it puts a pole near 800 kHz, and its time constant of about 0.2 us lets each read's kick die out before the next read.
