Design review
=============

The plan was reviewed before any circuit existed, by reading and first-order nodal analysis, and the first cut
of the whole channel was reviewed again on the schematic. This table keeps every finding with its failing case,
its severity, the fix, the test or run that covers it, and where it stands. Figures in the last column come from
``signoff run signoff/etaq.toml`` (with biquad_n extracted) and ``make blocks`` (schematic) in the CI run that
the README names, and from ``make crossings`` as ``doc/crossings.rst`` records it. Open findings are listed in
``signoff/pending``.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 20 21

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - biquad_p's C2 ran from its input to x', which loaded biquad_n's output. The channel came out at
       114 MHz with 1.8 dB of peaking, and rows 1, 3 and 6 failed at the slow corner.
     - high
     - C2 runs from M1's drain to the output in both biquads, and biquad_p's x' is held near 0.3 V by a
       long M2, so its switches sit on x'.
     - ``trim`` at every corner, with the typical best code in 5 to 9; ``block_ssf_p`` drives biquad_p from a
       real biquad_n.
     - Built. Typical picks code 7 on the extracted core, and bandwidth and attenuation are met at every
       corner and in mismatch.
   * - DR2
     - The specification's Q = 0.5 sqrt(C1/C2) is half the nodal Q, and a model without gmb of M1n is 13% off
       in bandwidth.
     - high
     - The model writes the nodal equations with gmb of M1n, and the datasheet states the relation that
       holds.
     - A model test on a known gm and C1/C2, and the model_agreement row.
     - Built. The nodal equations with ideal devices give Q = sqrt(gm1' C1/(gm2 C2)) (1.11 for biquad_n and
       0.85 for biquad_p at typical, code 8), against 0.46 and 0.63 from 0.5 sqrt(C1/C2), and the
       model's bandwidth lies within 0.41% of the transistors' at every corner (``doc/datasheet.rst``).
   * - DR3
     - Half an M2n replica's Vgs as the vcm level put biquad_n's output at 0.35 V at the slow corner and M4
       of biquad_p in triode on every positive peak.
     - medium
     - The level is the Vdsat of an M2n replica plus the 60 mV swing plus 50 mV.
     - ``block_bias`` prints vcm and biquad_n's output level, and the SSF block benches print their
       margins, at every corner; the thd row at the slow corner.
     - Fixed. The level follows an M2n Vdsat replica, and the output lies 4.6 to 37 mV above the M2n window
       at every corner and at slow, 85 C.
   * - DR4
     - Minimum-length switches were barely on at the slow corner, and their off-state residual cut the
       upward trim to about 36%.
     - medium
     - Switches of 0.5 um or more, sized at the slow corner at their node's peak, with a Ron C pole above
       3 GHz and the fixed part re-proportioned for the residual.
     - ``block_banks_n`` and ``block_banks_p`` print capacitance and switch pole per code; ``trim`` prints the
       bandwidth at codes 0 and 15.
     - Met. All switches are 0.5 um long, and every switch pole lies at 3.6 GHz or above at slow and 85 C.
   * - DR5
     - Q2 = 0.95 left about 50 degrees of loop margin once gm spread, before parasitic poles.
     - high
     - Q1 = 0.71 at 165 MHz and Q2 = 0.80 at 178 MHz.
     - phase_margin_nmos and phase_margin_pmos at every corner, each loop with its real neighbours.
     - Met on the extracted biquad_n. See the README for the worst margins.
   * - DR6
     - A full-scale 150 MHz tone cut followers at gm/Id 15 off.
     - medium
     - Followers near gm/Id 7, M2n sized for its swing.
     - ``dac`` prints band_edge_thd_db at every corner.
     - Met as recorded. M1n runs in weak inversion (F5), and a full-scale 150 MHz tone gives -46.1 to
       -50.0 dBc on the extracted core.
   * - DR7
     - M2n at 0.8 mS had a Vdsat above the output trough and went triode on negative peaks.
     - high
     - M2n near 2 mS at about 200 uA, x at 0.58 V or more at the fast corner, capacitors from the nodal
       relations.
     - ``block_ssf_n`` prints Vds less Vdsat of M1n, M2n, M3 and M4 at the signal peaks.
     - Fixed (F2). M2n carries about 130 uA at 12 um, and x lies at 0.65 V at the fast corner.
   * - DR8
     - The isolbox junction pulled the buffer pole from 955 MHz to about 730 MHz.
     - low
     - isolbox with its drawn area, buffer gm near 4 mS.
     - ``block_buffer`` prints its pole with 0.5 pF at every corner.
     - Met. The pole lies at 970 to 1016 MHz with gm of 4.0 to 4.2 mS.
   * - DR9
     - 770 MIM units made extraction and the extracted runs too slow for CI.
     - medium
     - Units near 40 to 50 fF, 200 units or fewer with dummies in biquad_n, C-only extraction.
     - CI's wall time, in the README.
     - Met. biquad_n's array holds 182 active units and 58 dummies, 240 in all, and DRC, LVS and extraction
       take under 20 s. See the README for CI's wall time.

First cut
---------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 20 21

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - The C2 switch gates of bank_n_c2 floated with their bit low, and the trim deck failed its operating
       point at the slow corner. The block benches passed only through ``rshunt``.
     - high
     - Each gate hangs from its code line through 120 kohm of rhigh, and no deck sets ``rshunt``.
     - ``trim`` at every corner and in mismatch, and the block benches without ``rshunt``.
     - Fixed. All 16 codes solve at every corner and in every mismatch sample.
   * - F2
     - M2n runs in triode at every corner, and x sits near 0.84 V, which leaves M3 little headroom.
     - high
     - Widen M2n for a Vdsat near 0.15 V, bring x to 0.55 to 0.65 V, re-centre the capacitors.
     - ``block_ssf_n`` margins; the loop, thd and mismatch rows.
     - Fixed by a divider from x to M2n's gate and a 12 um M2n. M2n keeps 53.5 mV or more, M1n 66.9 mV
       or more, at every corner, at slow, 85 C and at every crossing. x lies at 0.65 to 0.84 V, above the
       0.55 to 0.65 V asked, for the reasons in the design notes.
   * - F3
     - The cascode of bias's PMOS reference branch keeps 36 mV over Vdsat at the slow corner.
     - medium
     - At least 50 mV at every corner and crossing.
     - ``block_bias`` at the corners and crossings.
     - Fixed by removing the cascode. Every bias device keeps 55 mV or more at every corner and crossing.
   * - F4
     - The thd and dac posts refused windows that began before the first saved point, so four rows printed
       nothing.
     - high
     - Save from 1 ns before the measured window.
     - thd, mismatch_thd, function and function_typical at every corner.
     - Fixed. All four rows are measured and met.
   * - F5
     - M1n runs near gm/Id 13, not 7.
     - low
     - None while the band-edge THD holds.
     - band_edge_thd_db from ``dac`` at every corner.
     - Recorded, -46.1 to -50.0 dBc on the extracted core.
   * - F6
     - At slow and 85 C, biquad_n's output rises to 0.349 V and M4 of ssf_p leaves saturation at the
       positive peak.
     - medium
     - A level that follows an M2n replica's Vdsat, F2's lower x, and margins printed at slow, 85 C.
     - ``block_ssf_n`` and ``block_ssf_p`` at slow and 85 C (``make blocks``); the mismatch rows at 85 C.
     - Fixed. At slow and 85 C, M4 of ssf_p keeps 51.2 mV and M3 of ssf_n 90 mV, and at ff, 1.08 V and
       85 C 147 mV and 249 mV.
   * - F7
     - The PMOS half had no block benches.
     - high
     - ``block_ssf_p`` and ``block_banks_p``.
     - The benches themselves at every corner and at slow, 85 C.
     - Fixed. Both run in ``make blocks``.
   * - F8
     - The fixed parts of each bank pair differ in LSBs, so C1/C2 moves with the code.
     - medium
     - The same fixed part in LSBs in C1 and C2 of each biquad, then re-centre.
     - The bank benches' C1/C2 per code, and the SSF benches' Q at codes 0, 8 and 15.
     - Partly fixed. C1/C2 stays at 1.530 to 1.534 in biquad_p, and biquad_n's Q at 0.680 to 0.704, but
       biquad_p's Q moves from 0.89 to 0.76 for another cause (``q_over_codes`` in pending).
   * - F9
     - biquad_n's 174 active MIM units need about 236 with a dummy ring.
     - low
     - Fewer, larger fixed C2 units, or 250 units or fewer with dummies.
     - CI's wall time once biquad_n is drawn.
     - Fixed. 182 active units in a 16 by 15 array with its dummy ring.
