Design review
=============

The plan was reviewed before any circuit existed, by reading and first-order nodal analysis, and the first cut
of the whole channel was reviewed again on the schematic. The second release's plan was reviewed twice more by hand
analysis, first as a whole and then its linearity part (S1 to S11), and the landed release and the plan for the
remaining work were read once more (S12 to S20). This table keeps every finding with its failing case,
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
     - Built. Typical picks code 8 on the extracted core, and bandwidth and attenuation are met at every
       corner and in mismatch.
   * - DR2
     - The specification's Q = 0.5 sqrt(C1/C2) is half the nodal Q, and a model without gmb of M1n is 13% off
       in bandwidth.
     - high
     - The model writes the nodal equations with gmb of M1n, and the datasheet states the relation that
       holds.
     - A model test on a known gm and C1/C2, and the model_agreement row.
     - Built. The nodal equations with ideal devices give Q = sqrt(gm1' C1/(gm2 C2)) (0.79 for biquad_n and
       0.59 for biquad_p at typical, code 8), against 0.41 and 0.44 from 0.5 sqrt(C1/C2), and the
       model's bandwidth lies within 1.15% of the transistors' at every corner (``doc/datasheet.rst``).
   * - DR3
     - Half an M2n replica's Vgs as the vcm level put biquad_n's output at 0.35 V at the slow corner and M4
       of biquad_p in triode on every positive peak.
     - medium
     - The level is the Vdsat of an M2n replica plus the 60 mV swing plus 50 mV.
     - ``block_bias`` prints vcm and biquad_n's output level, and the SSF block benches print their
       margins, at every corner; the thd row at the slow corner.
     - Fixed. The level follows an M2n replica with a PTAT term (S11), and the output lies 5.3 to 13.0 mV
       above the M2n window at every corner and at slow, 85 C.
   * - DR4
     - Minimum-length switches were barely on at the slow corner, and their off-state residual cut the
       upward trim to about 36%.
     - medium
     - Switches of 0.5 um or more, sized at the slow corner at their node's peak, with a Ron C pole above
       3 GHz and the fixed part re-proportioned for the residual.
     - ``block_banks_n`` and ``block_banks_p`` print capacitance and switch pole per code; ``trim`` prints the
       bandwidth at codes 0 and 15.
     - Met. All switches are 0.5 um long, and every switch pole lies at 3.6 GHz or above at slow and 85 C
       (3.65 GHz in bank_n_c1, 3.99 GHz in bank_p_c2).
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
     - ``linearity`` (IM3 at three pairs of tones and compression) at every corner. The band-edge THD of
       ``dac`` is still printed but covers nothing, because the filter removes the harmonics it measures (S6).
     - Reopened with F5 and S6, and fixed in the second release as far as the 1.08 V stack allows (S7, S8).
   * - DR7
     - M2n at 0.8 mS had a Vdsat above the output trough and went triode on negative peaks.
     - high
     - M2n near 2 mS at about 200 uA, x at 0.58 V or more at the fast corner, capacitors from the nodal
       relations.
     - ``block_ssf_n`` prints Vds less Vdsat of M1n, M2n, M3 and M4 at the signal peaks.
     - Fixed (F2). M2n carries about 210 uA at 68 um, and x lies at 0.63 V at the fast corner.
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
     - Met. biquad_n's array holds 182 active units and 56 dummies, 238 in all, and DRC, LVS and extraction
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
     - Fixed by a divider from x to M2n's gate and a wide M2n (68 um in the second release). M2n keeps
       51.0 mV or more, M1n 52.0 mV or more, at every corner, at slow, 85 C and at every crossing. x lies
       at 0.63 to 0.90 V, above the 0.55 to 0.65 V asked, for the reasons in the design notes.
   * - F3
     - The cascode of bias's PMOS reference branch keeps 36 mV over Vdsat at the slow corner.
     - medium
     - At least 50 mV at every corner and crossing.
     - ``block_bias`` at the corners and crossings.
     - Fixed by removing the cascode. Every bias device keeps 71.6 mV or more at every corner and crossing.
   * - F4
     - The thd and dac posts refused windows that began before the first saved point, so four rows printed
       nothing.
     - high
     - Save from 1 ns before the measured window.
     - thd, mismatch_thd, function and function_typical at every corner.
     - Fixed. All four rows are measured and met.
   * - F5
     - M1n runs near gm/Id 13, not 7.
     - low, raised to high by S6
     - First none, while the band-edge THD held. Reopened, because that figure cannot see in-band products.
       M1n now runs at gm/Id 11.2 at 27 C and M1p is degenerated (S7, S8).
     - ``linearity`` at every corner (S6).
     - Fixed as far as the window allows. IM3 at 130 and 140 MHz is -34.3 dBc at typical and -30.0 dBc at
       slow, against -21.2 and -17.6 dBc before.
   * - F6
     - At slow and 85 C, biquad_n's output rises to 0.349 V and M4 of ssf_p leaves saturation at the
       positive peak.
     - medium
     - A level that follows an M2n replica's Vdsat, F2's lower x, and margins printed at slow, 85 C.
     - ``block_ssf_n`` and ``block_ssf_p`` at slow and 85 C (``make blocks``); the mismatch rows at 85 C.
     - Fixed. At slow and 85 C, M4 of ssf_p keeps 66.4 mV and M3 of ssf_n 72.7 mV, and at ff, 1.08 V and
       85 C 180.3 mV and 259.3 mV.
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
     - Fixed in biquad_n. biquad_p's banks hold different fixed parts so that the code spans the corners
       (S13), and its Q moves from 0.70 at code 0 to 0.36 at code 15 at typical (``block_ssf_p``). The
       peaking rows hold at every corner's and every mismatch sample's best code, and the loop rows take every
       code (D1).
   * - F9
     - biquad_n's 174 active MIM units need about 236 with a dummy ring.
     - low
     - Fewer, larger fixed C2 units, or 250 units or fewer with dummies.
     - CI's wall time once biquad_n is drawn.
     - Fixed. 182 active units and 56 dummies, 238 in all, in one array.

Second release
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 20 21

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Raising M2n's Vdsat for linearity takes M4 of ssf_p 109 to 169 mV into triode and the vcm source
       24 to 84 mV at slow, 1.08 V and 85 C, and leaves the NMOS SSF window no divider ratio that holds.
     - high
     - M2n's Vdsat never rises for linearity, and the 1.08 V stack is a budget line.
     - ``block_ssf_n``, ``block_ssf_p`` and ``block_bias`` at slow and -40 C and slow and 85 C, and
       ``make crossings`` at ff, 1.08 V and 85 C.
     - Met. M2n's Vdsat fell with its gm/Id of 18. At slow and 85 C M4 of ssf_p keeps 66.4 mV and ``stack_mv`` is 7.4 mV, and the vcm stack (``stack_vcm_mv``) keeps 85.5 mV. Every margin of every block is 50.9 mV or more at the four crossings.
   * - S2
     - A higher Vgs of M2p lifts x' and leaves bank_p_c2's switches 0.1 V of overdrive or none at slow and
       -40 C.
     - medium
     - x' stays at 0.40 V or less at slow and -40 C, and M2p keeps its Vgs.
     - ``block_ssf_p`` (x') and ``block_banks_p`` (switch poles) at slow and -40 C and slow and 85 C.
     - Met. x' sits at 0.400 V at slow and -40 C, at the limit, and bank_p_c2's switch poles lie at 3.99 GHz or above at slow and 85 C.
   * - S3
     - A class-AB drive coupled from x into a 1 um M4 adds 0.3 to 1.4 pF at x and x' and costs 4.8 to
       8.8 dB at 600 MHz.
     - medium
     - Withdrawn with the class-AB device; M4 stays a plain source, and the capacitance at x and x' is held
       at 450 fF per half at code 8.
     - The model's capacitance at x and x', and the attenuation row.
     - Withdrawn with the class-AB device. The 450 fF budget holds at x, 195.2 fF in biquad_n at typical, code 8 (``model`` bench), but not at x', 510.4 fF in biquad_p (``x_capacitance`` in ``signoff/pending``).
   * - S4
     - The PMOS gate line recovers from power-down through 5 kohm into about 10 pF, about 100 ns, not 10 ns.
     - medium
     - The wake-up budget counts the loaded gate lines.
     - A wake-up bench that releases pd at every corner.
     - Met. The gate lines' filters are now 1.4 kohm and the PMOS reference branch carries 80 uA, and the
       ``wake`` bench gives 258, 186 and 139 ns at slow, typical and fast against 500 ns (CI), from a release
       of pd after the channel was off. With the first release's bias it gave 823 ns at slow (design notes).
   * - S5
     - A flat extraction joins xd and xg, so Tian's probe cannot be inserted and the loop rows cannot run.
     - medium
     - Both biquads bring xd and xg out as ports, and the loop rows run on the block-level extraction.
     - phase_margin_nmos and phase_margin_pmos with both biquads extracted.
     - Met. biquad_p brings xd and xg out as ports, the channel joins them, and the loop bench inserts its
       probe there with every block extracted: least phase margins over the 16 codes of 71.9 to 78.1 (NMOS) and
       53.1 to 55.5 degrees (PMOS) in the CI run of commit ab96435. The flat channel's own configuration holds DRC, LVS and the AC and
       DAC rows.
   * - S6
     - Trial runs showed that band-edge IM3 arises in the followers (C2's current flows through M1), not in
       M2, and that the band-edge THD cannot see in-band products.
     - high
     - Linearise the followers and win their headroom from M2n's level. F5 is reopened.
     - ``linearity`` (IM3 at 50 and 60, 90 and 100, 130 and 140 MHz, and compression) at every corner.
     - Built. ``linearity`` runs at every corner. At 130 and 140 MHz IM3 went from -21.2 to -34.3 dBc at typical and from -17.6 to -30.0 dBc at slow.
   * - S7
     - M1p has about 50 mV to spend at slow and 85 C, which holds it near gm/Id 14 if spent on overdrive.
     - high
     - Degenerate M1p with rppd, about 50 mV at slow and 85 C, gm1 Rs near 0.7.
     - ``block_ssf_p`` (stack, degeneration drop, gm1 Rs) and ``linearity`` at every corner.
     - Met. M1p is degenerated by rppd, with gm1 Rs of 0.73 at typical and 0.81 at slow and 85 C, where it drops 49.3 mV. M1p carries 110 uA at 138 um, whose lower Vsg pays for part of the drop.
   * - S8
     - The NMOS SSF window holds M1n near gm/Id 9; gm/Id 7 leaves M1n at fast or M3n at slow and 85 C 40 to
       70 mV short.
     - high
     - M1n near gm/Id 9 at 27 C, or the same millivolts as degeneration.
     - ``block_ssf_n`` at fast and at slow and 85 C, and ``make crossings``.
     - Met as degeneration. M1n is 36 um wide on 124 ohm of rhigh, gm/Id 14.3 at 27 C with gm1 Rs near 0.4 at -40 C, and its effective gm at typical is within a few percent of the old one. M1n keeps 73.8 mV at fast and 52.0 mV at ``fast_wcs``, and M3n 52.9 mV at slow and 72.7 mV at slow and 85 C.
   * - S9
     - A weaker M2n with a larger divider ratio raises gm2 1.9 to 2.5 times, so Q1 falls to 0.45 to 0.51
       unless C1 follows, and M2n becomes the second source of IM3.
     - medium
     - C2 follows gm1 and C1 follows gm2 through the divider, and the linearity bench prints each device's
       current swing.
     - ``linearity`` (swing_m1n, swing_m2n, swing_m1p, swing_m2p) and the model's section f0 and Q.
     - Built. Q1 is set by the divider's bypass rather than by C1 (design notes), and the bench prints each device's swing. M1n swings to 0.97 to 1.53 times its bias and M2n 0.24 to 0.31 times, so M1n still limits.
   * - S10
     - IM3 targets of -50, -40 and -30 dBc would all fail at the slow corner against about 8 dB of
       improvement.
     - medium
     - Project rows from one estimate at the slow corner: -48, -32 and -26 dBc at full scale and -38 dBc at
       half scale.
     - ``linearity`` at every corner.
     - Met. Every IM3 row holds at every corner. The slow corner is the worst, at -51.7, -37.3 and -30.0 dBc at full scale and -43.5 dBc at half scale.
   * - S11
     - The level replica follows M2n's Vgs, so M2n's margin at the trough falls to 5 to 15 mV when M2n moves
       deeper into weak inversion.
     - medium
     - A PTAT term of about 50 mV at 27 C in the level.
     - M2n's margin in ``block_ssf_n`` at slow and -40 C, typical and slow and 85 C.
     - Met. In ``make blocks`` M2n keeps 54.7 mV at slow and -40 C, 61.8 mV at typical and 60.9 mV at slow and 85 C, and 51.0 mV at ``fast_hot_low`` (``make crossings``).

Linearity landing and the remaining work
----------------------------------------

The landed second release was read again with biquad_n extracted (S12 to S15), and the plan for the remaining
work was reviewed by hand analysis against the landed netlists and ``make crossings`` (S16 to S20).

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 20 21

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S12
     - M1n rests at 120 uA at slow and -40 C, and the full-scale two-tone at 130 and 140 MHz drives it from
       9.6 to 363 uA, so compression misses at slow (1.08 dB against 1.0). Extra current that reaches M2n lifts
       x and costs M3n and M2n their 50 mV.
     - high
     - Degenerate M1n, paid for by a wider M1n whose lower Vdsat returns the drop, with no extra current into
       M2n, then draw less wiring at x.
     - ``linearity`` at slow (compression, IM3, ``swing_m1n``), ``block_ssf_n`` at every corner and at slow
       and 85 C.
     - Met. M1n is 36 um on 124 ohm of rhigh (design notes). Compression at slow is 0.76 dB and IM3 at
       130 and 140 MHz -30.0 dBc, with ``swing_m1n`` 1.53 (was 2.03).
   * - S13
     - With biquad_n drawn, the slow corner picks code 2 and two slow, -40 C samples code 1, so a drawn
       biquad_p's wiring could leave no code to reach 135 MHz.
     - medium
     - Re-proportion the fixed parts of the banks against the extracted wiring once every block is drawn,
       with rows that hold each corner's best code within 2 to 13 and every sample's within 1 to 14.
     - Those rows, with every block extracted.
     - Met. With every block drawn and extracted, the corners pick codes 8, 3 and 12 and the mismatch samples
       2 to 5 (CI run of commit ab96435). The fixed parts alone could not narrow the spread between the
       corners, so biquad_p's C2 step was enlarged and the fixed parts of the banks re-proportioned against the
       drawn wiring (design notes).
   * - S14
     - biquad_n's own row held f0 at code 1000 in 100 to 220 MHz while its corners gave 155 to 216 MHz, so a
       drawing error that lowered f0 by a third would pass.
     - low
     - A window no wider than the three corners need plus about 10% either side.
     - The f0 row of ``signoff/biquad_n.toml``.
     - Met. The corners give 148.9, 188.5 and 227.1 MHz, in a window of 134 to 250 MHz.
   * - S15
     - ``block_ssf_n`` loaded biquad_n with a 20 by 0.5 um PMOS standing for M1p, which is now 138 by 0.2 um
       with its degeneration, so its f0, Q and peak margins were those of a lightly loaded biquad_n.
     - medium
     - Load biquad_n with biquad_p itself, as ``block_ssf_p`` loads biquad_p with the buffer.
     - ``block_ssf_n`` at every corner and at slow and 85 C.
     - Met. ``block_ssf_n`` drives the real biquad_p, itself loaded by the buffer and 0.5 pF. At slow f0 at
       code 8 fell from 199.1 to 191.8 MHz and Q rose from 0.522 to 0.552 against the stand-in load, on the
       schematic before the change of M1n.
   * - S16
     - The NMOS window binds at the crossings, not the corners: M1n at ``fast_wcs`` (52.5 mV), M3n at
       ``slow_cold`` (52.7 mV), M2n at ``fast_hot_low`` (51.0 mV). A degeneration drop on a plain vcm replica
       lowers biquad_n's output and takes M2n to 6 to 26 mV.
     - high
     - Judge every M1n change at the crossings, put a matching resistor under the vcm replica, and count its
       drop in the vcm stack.
     - ``make crossings`` and ``block_ssf_n`` at every corner.
     - Met. The replica stands on a copy of the degeneration scaled to 20 uA, and ``stack_vcm_mv`` counts its
       drop. In ``make crossings`` (``doc/crossings.rst``) M1n keeps 52.0 mV at ``fast_wcs``, M3n 52.9 mV at
       ``slow_cold`` and M2n 51.0 mV at ``fast_hot_low``, and the vcm stack 171.0 mV at worst.
   * - S17
     - An output sink for M1n's extra current has no gate line in ssf_n and keeps about 20 mV at ff, 1.08 V and
       85 C.
     - high
     - Take any extra rest current for M1n from M4n instead.
     - The same runs as S16.
     - Tried and not kept. One unit moved from M4n to M3n gave no gain at slow (-27.85 dBc and 0.98 dB on the
       schematic against -28.19 dBc and 0.95 dB) and left M1n at 45.6 mV at ``fast_wcs``, because M1n's gm/Id
       and relative swing stay where they were (design notes). No sink was added.
   * - S18
     - C2 cannot follow a degenerated gm1 in biquad_n's one-unit array without a new unit ratio and about 300
       units, and left alone f0 and Q1 fall 7 to 11%.
     - medium
     - A second array for C2, or f0 held with the unit and Q1 with the divider's bypass.
     - LVS of biquad_n and the model's section f0 and Q.
     - Met without a new array. The wider M1n leaves gm1/(1 + gm1 Rs) within a few percent of the old gm1 at
       typical, the bypass went from 11 to 10.5 um to hold Q1, and the halved wiring returned f0: at code 1000
       the extracted biquad_n gives 188.5 MHz at typical against 190.0 MHz before. LVS matches.
   * - S19
     - After pd falls, the reference current slews the NMOS line and then the PMOS branch's sink slews the
       PMOS line into about 6 pC, so today's bias would wake in about 0.6 us at slow and -40 C.
     - medium
     - Budget each line as its charge over the current that moves it at the least reference current, then
       settling, and move the lines faster rather than widen the row.
     - The wake bench at every corner.
     - Met. The wake-up is budgeted line by line in the datasheet's section on power-down: the NMOS line
       on the reference alone comes within 1% in 217 ns at slow and -40 C, and the PMOS line, moved by a
       four-times PMOS reference branch (80 uA at 27 C, spent only while awake) through 1.4 kohm filters, in
       256 ns. The channel wakes in 258, 186 and 139 ns at slow, typical and fast (``wake``, CI).
   * - S20
     - biquad_n's script kept its own copy of ssf_n's sizes and drew no rppd, so a change of M1n would draw
       biquad_n twice and re-make the layout fault twice.
     - medium
     - Rework the script in the same piece of work that changes ssf_n, and re-make its fault there.
     - ``signoff/biquad_n.toml`` (DRC, LVS, its own row, the layout fault).
     - Met. ``layout/biquad_n.py`` reads ssf_n and the bank table, ties every dummy to vss and carries
       164.6 to 170.0 fF of wiring on x and 171.4 to 172.2 fF on the outputs (was 357 to 424 fF). DRC and LVS pass,
       and the re-made layout fault fails LVS.
   * - D1
     - The PMOS loop kept 44.3 degrees at code 0 with fast transistors.
     - low
     - 7 of biquad_p's 22 C2 units and 4 C1 units fixed.
     - ``loop`` over all 16 codes at every corner.
     - Met. 53.05 degrees or more at code 0.
   * - D2
     - The datasheet had the code chosen once per part and the passband flat at every code.
     - low
     - Code chosen at the part's supply and temperature; peaking claimed at best codes only.
     - ``trim`` per code.
     - Met. Documents only.
