Design notes
============

Each note records a design failure met on Etaq, its cause and its fix, with the run that shows it.
Runs named ``signoff sim`` were made with ``signoff sim signoff/etaq.toml BENCH --corner CORNER --samples 0``
on the schematic.

Floating switch gates in biquad_n's C2 banks
--------------------------------------------

The first cut drove each C2 switch gate of ``bank_n_c2`` from its code line through a PMOS with its gate on
vss. With the bit low that PMOS conducts only until the switch gate falls to about one threshold, and then
leaves the gate floating, with the PMOS drain junction forward-biased into its n-well on the code line. The
trim deck's operating point failed at the slow corner at code 0 ("timestep too small"), so ``trim`` printed
nothing there. The block benches passed only because they set ``.option rshunt=1e12``.

Each gate now hangs from its code line through 120 kohm of rhigh. The gate is defined with the bit high or
low, and above a few MHz it follows the output through Cgs, so the switch's Vgs does not carry the signal.
No deck sets ``rshunt`` any more, so a floating node fails its run. ``signoff sim`` of ``trim`` at the slow
corner now solves all 16 codes (best code 3, 151.9 MHz), and ``block_banks_n`` and ``block_bias`` solve at
typical, slow and fast without the shunt.

Transient figures measured outside the saved run
------------------------------------------------

The ``thd`` and ``dac`` decks saved from ``tstart`` (100 ns and 80 ns), and ngspice's first saved point lands
a few femtoseconds after it. The post-processing requires the window to lie inside the saved points, so it
refused every run and thd, mismatch_thd, function and function_typical printed no value at any corner.

Both decks now start saving 1 ns before the measured window (the DAC deck also runs 1 ns past it), and the window is
unchanged (two 10 MHz periods from 100 ns, and 16 periods of 150 MHz from 80 ns).

Short switches in biquad_p's C2 banks
-------------------------------------

The first cut drew the C2 switches of ``bank_p_c2`` 0.2 um long, against the plan's 0.5 um or more. At 0.2 um
the reverse short-channel effect gives no threshold relief, and x' sits at 0.39 V at the slow corner, so these
switches had the least overdrive of any in the channel. They are now 0.5 um long at the same widths (6 um per
LSB). The off-state residual is unchanged (812 fF at code 0 at the slow corner), and the switch pole lies at 5.6
GHz at slow, 4.2 GHz at slow and 85 C and 10.2 GHz at fast (``make blocks``, ``block_banks_p``). The longer
channels add gate capacitance from x' to the code lines, which are AC ground. In the CI run that the README
names, the typical bandwidth at the default code fell from 142.9 to 138.6 MHz against a ``signoff run`` of the
work tree with the 0.2 um switches, the typical corner now picks code 6 instead of 7, and the worst 600 MHz
attenuation fell from 53.2 to 50.4 dB, still far above 36 dB.

M2n in triode, and the width of the NMOS SSF window
---------------------------------------------------

In the first cut M2n (2 um by 0.13 um at 200 uA) ran 98 to 120 mV into triode at the output trough, because
biquad_n's output sat 146 to 165 mV below Vdsat of M2n plus 110 mV. Simply raising the output does not help.
The drain of M1n is M2n's gate, so M1n and M2n share one window: with a 63 mV output swing, both keep 50 mV only
if Vgs less Vdsat of M2n exceeds Vdsat of M1n plus 226 mV. Device sweeps of the kit's sg13_lv NMOS at 200 uA
give Vgs less Vdsat of 0.41 V at 2 um, 0.37 V at 3 um and 0.28 V at 10 um at ff and 85 C, against about 0.40 V
needed there. A narrow M2n holds M1n but puts x above 0.85 V, where M3 loses its headroom at slow and 85 C, and
raises every level of biquad_p. Three attempts without a change of circuit are recorded here, all with
``block_ssf_n`` (``signoff sim``) at the three corners:

* M2n at 3 um with the old level: M2n at -57 to -68 mV, M1n 138 to 355 mV.
* M2n at 6, 10 and 16 um with the old level: M2n at -7 to +35 mV, and M1n at the fast corner at +23, -44
  and -94 mV.
* M2n at 3 um with a level that follows its Vdsat: M2n at +50 mV, and M1n at the fast corner near +30 mV,
  while the output rose to 0.42 V at the fast corner and the vcm source lost its headroom at 1.08 V.

The fix moves x above M2n's gate. A divider of rhigh (``xshift`` and ``xbottom`` in ssf_n) feeds M2n's gate
from x, so x sits about 1.3 times M2n's Vgs, and a MIM across the upper leg keeps the loop gain at high
frequency. M2n is now 12 um by 0.13 um at about 130 uA. In ``make blocks`` M2n keeps 53.5 to 87.7 mV, M1n
66.9 to 409 mV and M3 90 to 474 mV at typical, slow, fast and slow at 85 C, and x lies at 0.65 V at the fast
corner and 0.84 V at the slow corner.

The divider's noise reaches the output almost unattenuated near f0. A voltage in series with M2n's gate
appears at the output through sC2/gm1 over the biquad's denominator, whose magnitude is about one at f0.
With a 10 kohm divider the channel's noise rose from 127 to 216 uV (``signoff sim`` of ``noise`` at
typical). A larger bypass capacitor of 216 fF lowered it to 143 uV but moved the frequency where the divider
turns into a capacitive one below f0, so Q1 fell from 0.70 to 0.60. The divider was therefore made four times
wider instead (2.5 kohm seen from the gate, 40 uA), which gives 155 uV with Q1 at 0.70. M3 now carries 150 uA
so that M1n keeps about 110 uA, and M4 of ssf_n carries 20 uA instead of 80 uA, which lowers gm2 and brings
Q1 back up. The divider also loads x, so the NMOS loop gain at 10 MHz fell from 28 to 18.6 dB at typical.
THD is still -79 dBc there (``signoff sim`` of ``thd``).

biquad_n's output level from an M2n replica
-------------------------------------------

The first cut set biquad_n's output from a PTAT current in a rppd resistor, which rose to 0.349 V at slow and
85 C and pushed M4 of ssf_p out of saturation. The level now follows the Vdsat of an M2n replica. A diode
(``xsatdiode``, one M2n finger at M2n's current density) less the Vgs of a wide follower near threshold
(``xsatfollower``, 160 um) gives the Vdsat, and 1.4 kohm of rhigh on top adds the rest of the swing and margin. rhigh's
temperature coefficient nearly cancels the PTAT current, so that part stays at 36 to 47 mV over
temperature. In ``make blocks`` the output lies 4.6 to 37.4 mV above Vdsat of M2n plus 110 mV.

A composite replica (a diode over a narrower triode device on the same gate) was tried first. Its gate sits
near Vgs plus Vdsat of M2n, 0.9 V at slow and 85 C, which left its PMOS source 174 mV into triode at 1.08 V.
The follower's sink (``xsatsink``) carries 50 uA, of which 30 uA come down the vcm chain. A smaller share made
the level move by 33 mV between 1.32 and 1.08 V at the fast corner.

Headroom at 1.08 V and 85 C
---------------------------

At slow and 85 C every PMOS source runs at 1.08 V with its Vdsat at its highest. Three changes give them
50 mV:

* Every PMOS unit on vbp is 16 um wide per 10 uA instead of 8 um, which lowers its Vdsat by about 35 mV at
  slow and 85 C. M4 of ssf_p keeps 51.2 mV there and 123 mV at the slow corner (``make blocks``).
* M1n is 24 um by 0.3 um, whose lower threshold takes about 60 mV off vcm. The vcm source keeps 136 mV at
  slow and 85 C and 219 mV at ff, 1.08 V and 85 C.
* The cascode of the PMOS reference branch is gone (F3). Its sink's drain now sits within 0.4 V of the
  diode's, at a cost of about 2% of the PMOS unit current, and keeps 390 mV or more.

``make crossings`` shows every margin of every block at 53.5 mV or more at the four crossings
(``doc/crossings.rst``).

Equal fixed parts, and Q over the code
--------------------------------------

The eight banks are now written by ``spice/make_banks.py`` from one table. C1 and C2 of each biquad have the
same fixed part in LSBs with the off-state residual counted: C1 over C2 stays at 1.530 to 1.534 in
``block_banks_p`` over all 16 codes at every corner. biquad_n holds 16 fixed and 15 switched units in each
C1 bank and 30 and 30 in each C2 bank, 182 active units in all. The unit is 5.3 um in biquad_n, and 6.35 and
5.2 um in biquad_p's C1 and C2 banks, sized so that the typical corner picks code 7. Every switch pole lies at
3.7 GHz or above at slow and 85 C, from the switch's on-conductance and the units that it switches.

biquad_n's Q stays within 0.680 to 0.704 over the codes at typical (``block_ssf_n``). biquad_p's Q still
moves from 0.89 at code 0 to 0.76 at code 15, although its capacitor ratio does not move. It rises with f0
in the way that a parasitic pole near 1 GHz in the PMOS loop would cause. Switches five times narrower in
either bank left it at 0.88 to 0.74, and an M2 of ssf_p with a third of the gate area left it at 0.95 to
0.79, so it stayed open as ``q_over_codes``. The second release leaves the drift in place and closes the item
through the peaking rows, which hold at every corner's and every mismatch sample's best code.

The model (``model/``, parameters of the typical corner in ``tests/cases/model_typical.json``) places the
cause at x'. bank_p_c2's switches sit on x', so every unit switched in adds its bottom-plate, switch and
junction capacitance there: the x' branch of the C2 bank grows from 55 fF at code 0 to 548 fF at code 15, from
8% to 43% of C2. The model's full-nodal Q of biquad_p runs from 0.892 at code 0 to 0.757 at code 15. Held at
its code-8 value of 316 fF, the x' capacitance alone leaves 0.835 to 0.779, so it carries more than half of
the movement (one-off model runs, not a bench). Moving bank_p_c2's switches to the output side, as in
biquad_n's C2 banks, would put that capacitance on the output, where it grows with C1; it is not tried here,
because it moves biquad_p's levels and every corner, crossing and mismatch figure with them.

Wiring capacitance of the drawn biquad_n
----------------------------------------

The first extraction of biquad_n (``signoff run signoff/biquad_n.toml``, Magic, C only) put 390 and 413 fF of
wiring on outp and outn and 335 and 347 fF on xp and xn, against the 4 to 5 fF estimated in the schematic.
Most of it is the Metal3 bus channel under the array and the straps that interleave the two halves. biquad_n's
f0 at code 1000 fell by about 21% at every corner, and the channel's bandwidth at the default code fell from
145.9 to 122.5 MHz at typical, so that typical picked code 2. Reordering the tracks and moving them down to
Metal2 and Metal3 took f0 from 103 to 121 MHz. The rest was taken up by the units: biquad_n's unit is now
4.5 um instead of 5.3 um, with its switch widths scaled by the same area, and the extracted channel picks
code 7 at typical again (``signoff sim signoff/etaq.toml trim`` at the three corners).

Loop probe on the extracted core
--------------------------------

The loop bench broke each SSF loop inside biquad_n between M1's drain and the divider that feeds M2's gate.
The extracted netlist joins the two, so biquad_n now brings both nodes out as ports (``xp``, ``xgp``, ``xn``,
``xgn``), which the level ``etaq`` joins. The layout draws them as separate buses with labels, and the loop
bench inserts Tian's probe between them on the extracted core.

Switch poles read from the bank loss
------------------------------------

The bank testbenches took each switch pole from the loss that a switched bit adds over code 0. At ff and 85 C
the off switches of code 0 lose more than an on one, so ``block_banks_p`` printed a negative C1 pole
(-33 GHz at the fast corner and -72,000 GHz at ff, 1.08 V and 85 C). Both bank testbenches now take the pole from the
switch's on-conductance (gds at zero Vds) and the capacitance that its bit switches in, for bit 0 and bit 3.
``make blocks`` gives 3.66 GHz or more at slow and 85 C, close to the 3.43 GHz that the loss method gave
there.

A drawn level included twice by the trim search
-----------------------------------------------

Once biquad_n took its layout key, ``signoff`` handed the trim search a cell netlist that already held the
extracted biquad_n, while its deck still included ``spice/etaq.spice``, which included ``spice/biquad_n.spice``.
ngspice took one of the two definitions without a warning. ``etaq.spice`` no longer includes the levels.
The decks include ``biquad_n.spice``, ``biquad_p.spice`` and ``etaq.spice`` themselves, so ``signoff`` can drop the
drawn one, and ``etaq/trim.py`` includes a level only when the cell netlist does not define it (tests in
``tests/test_trim.py``).

Compression of full-scale tones at the band edge
------------------------------------------------

The ``dac`` bench measures the full-scale (300 mVpp differential) 150 MHz tone at the output as
``band_edge_gain_db``, a figure that no row holds. In the CI run of commit 51e08ac it gave -7.96, -13.18
and -5.45 dB at typical, slow and fast, against -6.18, -10.31 and -4.31 dB from the AC response at code 8
(``trim``), so full-scale tones at the band edge lose 1.1 to 2.9 dB. The same bench at one fifth of the
amplitude (``signoff sim signoff/etaq.toml dac --corner typical`` on a copy whose ``dac_source`` has amplitude
15m) gives -6.26 dB and a band-edge THD of -70 dBc, against -46 to -50 dBc at full scale, so the loss is
large-signal.

Cause: at 150 MHz the current of C1 and C2 into biquad_n's output reaches 170 uA at its peak at full scale
(model, typical, code 8), and only M2n, biased at 131 uA, can sink it, so M2n cuts off over part of each cycle.
The plan budgeted the followers' current against the signal, not M2n's.

Fix: more current in M2n through a larger M4 of ssf_n, about 150 uA more per side, which the supply current
allows (1.68 of 2.6 mA). It is not made: no row of the specification holds band-edge tones at full scale,
every row is met with the compression in place (image rejection 42.4 dB or more), and the change would move
M2n's Vgs, x and the divider's levels, which every headroom margin, crossing and the drawn biquad_n depend on.
The datasheet states the compression.

The cause given here was wrong. The ``linearity`` bench of the second release prints the drain-current swing of
each device, and on the first release at typical M1n swung to 2.2 times its bias against 0.39 times for M2n,
because C2's current flows through M1n. The compression row and the notes of the second release below take it
from there.


The model's image rejection against the function row
----------------------------------------------------

The model first gave image rejection as -20 log10 \|H(600 MHz)\|, the image at the output below the image at
the source: 52.8 dB at typical, code 8, against 43.68 dB from the DAC transient's ``function`` row. A run of
the ``dac`` bench at one fifth of full scale still gave 46.15 dB, and again with reltol 1e-6, abstol 1e-14 and
vntol 1e-8 46.14 dB, so the gap was neither large-signal nor numerical. The row measures how much further the
image falls below the 150 MHz tone at the output than at the source, 20 log10 (\|H(150 MHz)\| / \|H(600 MHz)\|),
which the tone's 6.2 dB loss at the band edge takes off. The model now takes it the same way (46.66 dB at
typical, code 8, in the CI run that the README names), and a test holds the definition in both orders.

A planted fault that the trim absorbed
--------------------------------------

The fault that moves the model was first a dropped digit in biquad_n's C2 bank (30 fixed units typed as 3).
The layout script refused the odd unit count, so the fault's build failed, which is no catch. With 10 and 20
fixed units instead, the trim took up the change: the fast corner still trimmed to 154.1 and 152.5 MHz on the
schematic (``signoff sim signoff/etaq.toml trim --corner fast --schematic`` on a patched copy), and no row
missed. The fault became a dropped digit in biquad_p's C2 bank (16 fixed units typed as 1), which the PMOS
phase margin row refuses at every corner (40.0 to 40.5 degrees against 45) while the trim cannot hide it.

The second release: linearity across the band
----------------------------------------------

Two full-scale tones near the band edge gave -21.2 dBc of IM3 at the output of the first release at typical
(code 7, 130 and 140 MHz, extracted biquad_n) and -17.6 dBc at slow (``linearity`` bench). The notes below
record what failed on the way to the second release and how it was fixed. Unless a note says otherwise, its
runs are ``signoff sim`` runs of one bench at one corner on the schematic.

M1n at gm/Id 9 leaves the NMOS window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trial ran M1n at 10 um and gm/Id 9.2 at 27 C. At the fast corner it went 22 mV into triode at the
input peak. Its Vdsat rose by 78 mV, and x fell by 59 mV at the same time, because the wider, weaker M2n's Vgs
fell by 94 mV. A larger divider ratio gives M1n its drain voltage back but takes it from M3n. The case that
binds M3n is slow at -40 C (51 mV), not slow at 85 C as the plan assumed, because M2n deep in weak inversion
has a strongly negative temperature coefficient of Vgs (0.545 V at slow and -40 C against 0.493 V at slow and
85 C). M1n is now 18 um wide at about 190 uA (gm/Id 11.2 at typical). The window then holds M1n at 56.7 mV at
fast and 52.5 mV at the fast_wcs crossing, and M3n at 53.1 mV at slow.

The output level follows the supply. It sits about 20 mV higher at fast than at ff, 1.08 V and 85 C, through
channel-length modulation in the bias PMOS sources and the level follower. That is why the fast corner,
not the low-supply crossing, binds M1n.

The level of biquad_n's output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M2n is now 68 um wide (gm/Id 18 at typical), and its Vdsat fell by about 28 mV. The level replica follows M2n's
Vgs, which falls by about twice as much. A PTAT term in rppd and rhigh kept M2n out of triode, but the resistor
corner moved the level by about 20 mV against the transistors, and M1n fell to 27 mV at the fast_wcs crossing.
The PTAT term (about 70 mV) now comes from the width of the level follower (960 um), and a small rhigh under
the replica diode adds a nearly flat 40 mV. Widening the replica diode first left the level sink at 13 mV at
typical. Standing the diode on the resistor gave the sink 78 mV or more at every condition.

The M1n replica that sets vcm must follow M1n's current density. When M1n took 8% more current, the output level
fell by 4 mV until the replica was narrowed to 2.2 um. At 2.1 um the level rose by 7 mV and M1n fell to
47 mV at the fast_wcs crossing, so 2.2 um was kept (``make crossings``).

The degeneration of M1p against M4 of ssf_p
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M1p got a source degeneration resistor of rppd (about 350 ohm). The kit's rppd has a third, substrate pin,
which the instance takes on vss. With M1p at 1.7 times its current at its old density (92 um, 120 uA), the
resistor dropped 54 mV at slow and 85 C, and M4 of ssf_p fell to -3.3 mV at the output peak. A wider M4 does
not help. It is mirrored from the PMOS gate line, so its Vdsat stays at 0.177 to 0.183 V at slow and 85 C at
any length from 0.5 to 3 um, and a wider device only carries more current. A much wider M1p (184 to 368 um)
gave M4 its margin back, but its gate capacitance on biquad_n's output worsened biquad_n's own IM3 by 1.3 to
4.5 dB. The fix is M1p at 138 um and 110 uA, which lowers its Vsg by a lower current density. gm1 Rs is 0.73
at typical and 0.81 at slow and 85 C. M4 keeps 65.6 mV there with the new biquad_n, and x' stays at 0.400 V at
slow and -40 C.

Placing the sections
~~~~~~~~~~~~~~~~~~~~

With both followers changed, the channel peaked 1.31 dB over its 10 MHz gain at typical (model, best code).
``python3 -m model.place`` on the three corners' parameters put the flat response at C1 of biquad_n 0.55 times
its size with C2 unchanged. biquad_n's banks share one unit size in one array, so that ratio would have needed a
new unit and about 300 units. Q1 was lowered instead by the bypass capacitor across the divider's upper leg.
Above a few tens of MHz it sets M2n's drive against M2n's gate capacitance, and 12 um took Q1 from 0.74 to
0.55 (model, full nodal). biquad_n's own configuration then failed its f0 row at fast (224.1 MHz against
220 MHz, ``signoff run signoff/biquad_n.toml``), so the bypass is 11 um. Smaller C1 and C2 units in biquad_p
(4.1 and 4.9 um) then give 0.29 to 0.43 dB of peaking at the three corners and 0.47 dB at worst over the 60
mismatch samples (``signoff sim signoff/etaq.toml trim --corner slow --samples 30 --at temp=-40,85``).

Extracted IM3 against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

biquad_n's own IM3 at 130 and 140 MHz is about 5 dB worse on the extracted core than on the schematic (-30.0
against -35.6 dBc at typical, in the first cut of the redesign). The 357 to 362 fF of wiring at x carries capacitive current through M1n, as C2
does. The redraw that halves the wiring on every node comes with the drawn channel (``drawn_channel`` in
``signoff/pending``).

The linearity bench
~~~~~~~~~~~~~~~~~~~

At a 100 ps maximum step the half-scale IM3 read -34.64 dBc against -32.96 dBc at 10 ps. At 20 ps the four IM3
figures move by 0.15 dB or less against 10 ps, so the bench runs at 20 ps. ngspice's ``reset`` drops earlier
``alter`` commands, which would have put every transient back at the default code. The bench sets the code
again after each reset, saves the code lines with every waveform and refuses a file that ran at another
code. The extracted netlist swaps drain and source on half of M1n's fingers, and the kit's model reports a
positive ids either way, so the fingers' currents are summed as reported.

Compression at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A full-scale 150 MHz tone comes out 1.08 dB below the AC gain at the slow corner (``compression`` row, 1.0 dB
or less), against 2.83 dB in the first release. M1n's current swings to about three times its bias there,
because at -40 C the PTAT bias gives it its least current and highest gm/Id (15.2). Three attempts are
recorded, each a ``linearity`` run at slow with the schematic core and ``block_ssf_n`` at every corner and at
the crossings:

* M3n at 22 units (M1n at about 205 uA): 0.86 dB, but M3n at 42 mV and M2n at 45 mV at slow.
* M4 of ssf_n at 4 units (M2n at about 220 uA): 0.99 dB, but M3n at 42 mV at slow.
* M3n at 21 units with M2n at 68 um, which keeps M2n's density and x: 0.93 dB on the schematic with every margin
  at 50 mV or more. On the extracted core this gives 1.08 dB, which is the design as it stands.

The NMOS window at slow leaves no more current for M1n. Degeneration of M1n, which the window would pay for
in the same millivolts, or less wiring capacitance at x are the next steps. The earlier note on band-edge
compression is superseded by this row, and the fourth attempt below closes it.

Degeneration of M1n, the fourth attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With f0 and Q held, M1n's current swing against its rest current falls only with its effective gm/Id, and the
NMOS window binds at the crossings, not at the corners: M1n at ``fast_wcs`` (52.5 mV), M3n at ``slow_cold``
(52.7 mV) and M2n at ``fast_hot_low`` (51.0 mV). Any drop across a degeneration resistor comes out of M1n's
margin at ``fast_wcs``, so each trial widened M1n to return the drop through its lower Vdsat, and put a copy of
the resistor, scaled to the replica's 20 uA, under the vcm replica so that biquad_n's output stays on its level.
Each trial was judged by ``linearity`` at slow on the schematic and by ``block_ssf_n`` and ``block_bias`` at the
three corners, at slow and 85 C and at the four crossings. The same ``linearity`` run on the unchanged
schematic gave -28.19 dBc of IM3 at 130 and 140 MHz and 0.95 dB of compression.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16 16

   * - Trial at slow, schematic
     - IM3 130 and 140 MHz (dBc)
     - Compression (dB)
     - M1n at ``fast_wcs`` (mV)
     - Kept
   * - One PMOS unit moved from M4n to M3n, M1n at 19.2 um
     - -27.85
     - 0.98
     - 45.6
     - no
   * - M1n at 36 um on 121 ohm of rppd
     - -29.25
     - 0.82
     - 45.7
     - no
   * - M1n at 36 um on 105 ohm of rhigh
     - -29.61
     - 0.78
     - 57.2
     - no
   * - M1n at 48 um on 141 ohm of rhigh
     - -30.46
     - 0.70
     - 57.3
     - no
   * - M1n at 48 um on 169 ohm of rhigh
     - -32.14
     - 0.57
     - 45.9
     - no
   * - M1n at 36 um on 124 ohm of rhigh
     - -30.96
     - 0.67
     - 52.0
     - yes

The unit moved from M4n to M3n gave M1n more rest current at the same density, which leaves its gm/Id and
therefore its relative swing where they were, and raised its Vdsat at ``fast_wcs``. rppd's small temperature
coefficient puts twice the drop at the hot end, where M1n's drain headroom binds, as at the cold end, where the
linearity is needed, because the PTAT bias doubles M1n's current between the two. rhigh's temperature
coefficient of about -2300 ppm/K takes a third off that ratio, and its wcs corner coincides with the slow corner,
so the same drop at ``fast_wcs`` buys about 35% more degeneration at slow. The wider M1n helps on its own too:
with its current forced by C2, the nonlinear part of its Vgs falls with its intrinsic gm/Id, while the resistor's
drop is linear. The kept design gives gm1 Rs of about 0.4 at slow and leaves gm1/(1 + gm1 Rs) within a few
percent of the old gm1 at typical, so f0 at code 8 moved from 239 to 224 MHz and Q1 from 0.554 to 0.544
(``block_ssf_n`` at typical, loaded with biquad_p). A bypass of 10.5 um instead of 11 um brings Q1 back to
0.556, and the bank unit holds f0. The resistor is rhigh, not the rppd that the plan named, for its temperature
coefficient. Its larger sheet mismatch in the kit's model (5% against 1.5%) adds to the output offset, which the trim
bench prints for every mismatch sample.

In ``make crossings`` with the kept design every margin is 50.9 mV or more: M1n keeps 52.0 mV at ``fast_wcs``,
M3n 52.9 mV at ``slow_cold`` and M2n 50.9 mV at ``fast_hot_low``. The vcm stack, which now counts the replica's
drop, keeps 85.5 mV at slow and 85 C (``block_bias``), against 52.8 mV before, because the wider replica's Vgs
falls by more than its drop. On the schematic at typical the loop margins are 79.2 degrees (NMOS) and 63.0
(PMOS), and the noise is 143.6 uVrms against 148.1 before.

A planted fault that the flatter passband hid
---------------------------------------------

The dropped digit in biquad_p's C2 bank was caught by the PMOS phase margin (40.0 degrees against 45). With
biquad_p's Q lowered for the flat passband, the same fault leaves 48.2 to 48.8 degrees, which the row passes
(``signoff sim signoff/etaq.toml loop`` on a patched copy). It now lifts the peaking at the best code to 0.52
to 0.57 dB at the three corners, and the fault is aimed at the peaking row.

The redrawn biquad_n, with less wiring at x and the degenerated M1n, lowered the channel's peaking at the best
code to 0.15 to 0.29 dB, and the same fault then gave 0.35, 0.31 and 0.49 dB at typical, slow and fast, which
the peaking row passes (``signoff sim signoff/etaq.toml trim`` at each corner on a patched copy, biquad_n
extracted). Its raised f0 leaves the fast corner at 177.9 MHz even at code 15, so the fault is now aimed at the
bandwidth row. On the same copy the ``model`` bench at typical gives biquad_p a closed-form Q of 0.96 instead of
0.59 and the channel 187.7 MHz at code 8.

biquad_n redrawn from its netlist
---------------------------------

The first drawing of biquad_n kept its own copy of ssf_n's sizes, drew no degeneration resistor, left 28 of its
58 dummy units with both plates on x or an output, and ran a Metal3 bus channel under the whole array, so x and
the outputs carried 357 to 424 fF of wiring. ``layout/biquad_n.py`` now reads ssf_n's devices from its netlist
and the banks from their table, and draws whatever ssf_n holds (both rhigh resistors, the degeneration included,
and the bypass MIM). Each column of the MIM array holds one net's top plates under its own strap, the columns
stand in mirrored pairs of the two halves, every dummy has both plates on vss, and each net leaves the array at
its own column. M1 and M2 of the two halves stand in a two-row cross-quad. The extracted netlist
(``signoff extract signoff/biquad_n.toml biquad_n``, then ``python3 layout/wiring.py
build/extracted/biquad_n.spice xp xn outp outn``) carries 170.0 and 164.6 fF on xp and xn and 172.2 and 171.4 fF
on outp and outn. The core grew from 46,220 to 57,573 um2.

Less wiring raised biquad_n's f0 at code 1000 by about 10%, which the degeneration of M1n took back: the
extracted biquad_n gives 148.9, 188.5 and 227.1 MHz at slow, typical and fast, against 154.7, 190.0 and 215.7
MHz before (``signoff sim signoff/biquad_n.toml ac``), so the bank unit stays at 5.2 um. The old row window of
100 to 220 MHz failed at fast, and it was narrowed to 134 to 250 MHz, the corners plus about 10% either side.
The spread between slow and fast widened, because rhigh follows the resistor corner, which coincides with the
slow and fast corners: the channel picks code 8 at typical, 2 at slow and 14 at fast (``trim``), against 7, 2
and 12 before. The re-proportioning of the fixed parts that comes with the drawn channel must take this up.

With the redrawn core extracted the ``linearity`` bench at slow gives -29.18 dBc of IM3 at 130 and 140 MHz and
0.80 dB of compression, against -30.96 dBc and 0.67 dB on the schematic, so the remaining wiring still costs
about 1.8 dB of IM3 there.

Wake-up from power-down held by the PMOS gate line
--------------------------------------------------

With the power-down switches added to the first release's bias (a PMOS reference branch of 20 uA, and 5.5 kohm
of rhigh between each diode and its gate line), the ``wake`` bench at slow and -40 C gave 823 ns, against the
500 ns row (a copy of its run deck, biquad_n extracted, the other blocks schematic). The waveforms showed what S19 of the design review predicted and more. The NMOS line is slewed by
the 15.5 uA reference and came within 4% of its 0.407 V about 200 ns after the release. The PMOS line starts to
fall only once the NMOS line turns the PMOS branch's sink on, about 75 ns after the release, and the sink's 15 uA
pulled it 0.38 V down by 300 ns. It then settled with a time constant near 185 ns, because its filter resistor
and the diode's 1/gm drive the PMOS sources' gates, about 30 pF once those are in inversion (from the tail's
slope and the current through the filter), not only the 2 pF decoupling. When the outputs woke, the NMOS line
was kicked 13 mV up and took until 518 ns to come back within 1%. vcm and biquad_n's output level hang from the PMOS line, so the common mode came within 10 mV
last.

Each line's time is its charge over the current that moves it, then its settling through (R + 1/gm) C. The
reference is fixed at the pin, so the NMOS line can only lose resistance. The PMOS branch can carry more current
at the same density, which moves neither line's level: only its sink and diode widen, and its current is spent
only while awake. Trials on a copy of the ``wake`` run deck at slow, biquad_n extracted, with each variant of
bias (wake-up to 1 mV differential and 10 mV common mode, to within a nanosecond of the bench's own figure):

.. list-table::
   :header-rows: 1
   :widths: 50 14 14 14

   * - bias
     - Wake-up (ns)
     - NMOS line 1% (ns)
     - Extra supply (uA)
   * - PMOS branch 20 uA, both filters 5.5 kohm (the first release's bias with the switches)
     - 823
     - 518
     - 0
   * - PMOS branch 80 uA
     - 617
     - 391
     - 60
   * - PMOS filter 1.4 kohm
     - 507
     - 459
     - 0
   * - PMOS branch 40 uA, PMOS filter 1.4 kohm
     - 358
     - 360
     - 20
   * - PMOS branch 60 uA, PMOS filter 1.4 kohm
     - 312
     - 309
     - 40
   * - PMOS branch 80 uA, PMOS filter 1.4 kohm
     - 290
     - 271
     - 60
   * - PMOS branch 80 uA, PMOS filter 0.7 kohm
     - 250
     - 254
     - 60
   * - PMOS branch 120 uA, PMOS filter 1.4 kohm
     - 270
     - 234
     - 100
   * - PMOS branch 40 uA, both filters 1.4 kohm
     - 325
     - 265
     - 20
   * - PMOS branch 80 uA, both filters 1.4 kohm (kept)
     - 249
     - 217
     - 60

The kept bias has an 80 uA PMOS branch (eight units of sink and diode) and 1.4 kohm in both filters. The ``wake``
bench gives 249, 179 and 134 ns at slow, typical and fast (CI run of commit 41f561f, biquad_n extracted), half the row or less at the corner of least
reference current, which leaves room for the wiring of the drawn bias. Both lines feed the two halves alike, so
their noise reaches the output in common mode, and the noise row did not move (150.7 uVrms, ``signoff sim`` of
``noise`` at typical with biquad_n extracted, not on the schematic). The block benches (``make blocks``, schematic)
give the same gate-line levels to within 0.1 mV at every corner, and
``make crossings`` the same margins as before (51.0, 52.0 and 52.9 mV for M2n, M1n and M3n).

Supply current sampled before the bias settled
----------------------------------------------

The ``supply`` deck ramped the supply in 100 ns and averaged the current from 400 to 500 ns. With the slow PMOS
line above, the PMOS sources were still short of their current then, so the row read 1.826 mA for a circuit
that draws 1.987 mA once settled (the same deck run to 2 us and averaged over its last 200 ns, on the circuits of
commit 057de70, at typical, with biquad_n extracted). The deck now averages over 1.8 to 2 us, and the faster
lines settle within about 300 ns of the ramp. The kept bias draws 2.058 mA at typical, of which 60 uA are its
wider PMOS branch (CI run of commit 41f561f, biquad_n extracted).

The trim range on the drawn channel
-----------------------------------

With biquad_n drawn, the corners picked codes 8, 2 and 14 at typical, slow and fast, which leaves the fast
corner outside the 2 to 13 that the trim-code row holds. The fixed parts of the banks set where the typical
corner falls, but not how many codes lie between the corners. That spread is the corners' ratio of bandwidths
over the bandwidth step of one code, and the step is set by the LSB against the total capacitance. The model
(``model/bench.py`` at each corner, with the banks' capacitance per code moved on a copy of its parameters)
showed that the bandwidth follows the C2 banks far more than the C1 banks, because a larger C1 also raises the
section's Q. The attempts, on the channel with biquad_n extracted and the other blocks drawn where noted:

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Change
     - Best codes (typical, slow, fast)
     - Result
   * - None (``trim`` at each corner, biquad_n extracted)
     - 8, 2, 14
     - fast outside 2 to 13
   * - bank_p_c2 LSB 2 units of 4.9 um, fixed part 8 (``trim``, biquad_n extracted)
     - 8, 4, 11
     - the range fits, but the drawn biquad_p then carries 185.9 fF on each output (extracted), over 180 fF
   * - bank_p_c2 LSB 1 unit of 6.93 um (twice the area), fixed part 4 (``trim``, biquad_n, biquad_p, buffer and bias
       extracted)
     - 7, 4, 11
     - outputs at 178.1 fF, but passband peaking 0.525 dB at typical and 0.517 dB at slow, over 0.5 dB
   * - As above, with the fixed parts of bank_n_c1 from 16 to 12, bank_p_c1 from 17 to 7 and bank_p_c2 from 4 to 3
       units (kept)
     - 8, 4, 11
     - peaking 0.210, 0.255 and 0.140 dB, outputs of biquad_p at 166.7 fF

The drawn biquad_p carries 166 to 178 fF of wiring on each output, against the 5 fF that its schematic
estimated. That capacitance adds to C1 and raised biquad_p's Q and the channel's peaking, so its C1 bank lost ten
fixed units. The model placed the kept table (``model/bench.py`` at
each corner on the drawn channel, then a grid over the fixed parts), and ``trim`` at each corner confirmed it on
the transistors with every block extracted. The larger C2 unit of biquad_p also halves its unit count, which
keeps its array's straps shorter, and its switches are 9.4 um per unit so that the switch pole is unchanged.

The buffer's isolbox and the extraction
---------------------------------------

signoff extracts a drawn cell with Magic, which does not extract the kit's isolbox device, and signoff's LVS of a
cell that holds an isolbox goes to the kit's KLayout deck, which reads neither the schematic's isolbox instance
nor the kit symbol's form of it and ties the isolbox's n-buried layer to no other layer. Neither the buffer
alone nor the flat channel could be extracted or compared by signoff. ``layout/isolbox_extract.py`` now runs
Magic on the flattened cell and adds the isolbox instances of the schematic on their nets, and each
configuration names that netlist as the cell's ``extracted``. signoff's extraction check accepts it. Its LVS
stays open in ``signoff/pending`` with a reason that starts with ``tool:``, and ``make isolbox-lvs`` stands in.
It compares the same netlist with the schematic in netgen, with the wiring, the ties of floating pieces and the
shorted MIM dummies left out, and both cells match uniquely.

The first own extraction of the flat channel left 20 pieces of poly and diffusion that only wiring capacitance
reached, under the resistors' ends. The flat channel's AC and DAC decks then found their operating point only
through ngspice's transient fallback. Each such piece is now tied to ground through 1e15 ohm, as signoff does
in its own extractions.

biquad_p's Q over the codes after the re-proportioning
------------------------------------------------------

The kept bank table leaves 3 of biquad_p's 18 C2 units fixed, so C2 and the switch capacitance at x' move far
more over the codes than before, and biquad_p's Q alone now runs from 0.95 at code 0 to 0.31 at code 15 at
typical (``block_ssf_p``, schematic; it ran from 0.76 to 0.57 with the first table). At fast and code 15 the
zeros of x' turn its phase back at -87.7 degrees, so the block bench's f0 at -90 degrees had no value there and
``make blocks`` failed. The bench now prints the least phase where the phase never reaches -90 degrees. Near
the typical corner's best code the bench gives 0.51, 0.47 and 0.45 at codes 6, 7 and 8. The channel's rows hold
at every corner's best code (4 to 11), and the passband peaking rows see the whole response, so the drift needs
no fix of its own. The loop bench then ran code 8 alone, and the PMOS loop's margin at code 0 fell under 45
degrees unseen (see `The PMOS loop at code 0`_).

CI time with every block extracted
----------------------------------

Magic extracts every finger of a drawn device as a device of its own, so the channel with its four blocks
extracted holds about ten times as many transistors as its schematic, and every transient slows down by about
as much. The first CI run with every block drawn (commit c26ef8f) was stopped after 32 minutes in
``signoff/etaq.toml`` alone. A ``thd`` run at slow took 138 s, so the 66 runs of the THD rows took more CPU time
than the rest of the sign-off, and each ``linearity`` run ran its five transients one after another for about
12 minutes. The THD deck now takes 100 ps steps and the DAC deck 25 ps steps between the DAC's own edges, which
ngspice still resolves at their breakpoints. The THD moved by 0.06 dB or less: -78.14, -77.42 and -68.09 dBc at
slow, typical and fast, against -78.20 dBc from a 20 ps run at slow and -77.42 and -68.09 dBc from the stopped CI
run. The image rejection at typical moved by 0.05 dB (41.52 against 41.47 dB). The decks take a quarter and
under half of their former time (``signoff sim`` of each deck, every block extracted). The linearity bench runs its five transients as five single-threaded ngspice runs side by side, which
took the slow corner from about 12 minutes to 2 minutes 47 seconds with the same figures.

Planted faults on drawn blocks
------------------------------

Two planted faults failed once every block was drawn. The fault that drives bias's PMOS-line switch from pd
patched ``spice/bias.spice`` only, but the channel's rows run the extracted bias, which ``layout/bias.py`` draws
from that netlist, so the patched copy simulated the unpatched drawing and the power-down current row passed
(CI run of commit 34eca44). The fault now draws the layout again (``build = "make layout"``), and the patched
copy reads 4.01 uA at typical. In the next CI run (commit 094a402) the bank fault's build failed instead: two
faults now drew their layouts side by side, and the kit's PCell library writes a preprocessed file under a fixed
name into the temporary folder as KLayout starts and removes it after, so one build removed the other's file
(``FileNotFoundError: /tmp/bondpad_code_pre.py``). Each KLayout run of the Makefile now gets a temporary folder of
its own, and the CI run of commit 19c9658 catches all five faults.

The x' capacitance over the plan
--------------------------------

The plan budgets 450 fF at most at x and at x' per half at code 8. With the kept bank table the model bench prints
648, 619 and 671 fF at x' at typical, slow and fast (CI run of commit 19c9658), against 286 fF before the
re-proportioning (``model`` bench at typical, biquad_n extracted). Most of biquad_p's C2 is now switched, and its
switches are 9.4 um per unit so that the switch pole holds for the units of twice the area, so their junctions
and bottom plates add to x'. Every row holds with it, the peaking rows at every corner's and every sample's best
code, and the phase margin of the PMOS loop is 63.7 degrees or more, so the budget stays open in
``signoff/pending`` rather than met. A smaller x' needs a C2 step that is not carried by a small fixed part, which
the trim range rows then constrain; that was not attempted.

The PMOS loop at code 0
-----------------------

The loop bench drove code 8 alone, so its phase margin rows never saw the codes where biquad_p's Q is highest.
Run over all 16 codes on the extracted channel (``signoff sim signoff/etaq.toml loop`` on commit 1896e98), the
PMOS loop kept 44.78 degrees at code 0 at the fast corner and 44.33 degrees at ff, 1.32 V and -40 C, against
48.8 at code 1 and 63.7 at code 8. With 3 of bank_p_c2's 18 units fixed, C2 at code 0 was 0.27 of its code-8
value, while C1 at code 0, held up by the output's wiring and devices, stayed near 0.7 of its own, so biquad_p's
Q rose to 0.95 at code 0 (``block_ssf_p`` at typical, schematic). The loop bench now sweeps every code, and the
phase margin rows take the least margin over the codes, so this case stays in the rows.

The margin at code 0 follows the ratio of C2 at code 0 to C2 at code 8, and it rises as C1 falls. Each trial
below changed biquad_p's bank table on a copy of the tree, with the C2 switches scaled with the unit's area so
that the switch pole holds, and was run with every block extracted: ``loop`` at fast and at fast with -40 C,
``trim`` at the three corners and, for the last four, the ``model`` bench at typical for x'.

.. list-table::
   :header-rows: 1
   :widths: 14 18 10 22 18 18

   * - C2 fixed units
     - C2 unit and switch per unit (um)
     - C1 fixed units
     - PMOS margin at code 0, fast and ff, 1.32 V, -40 C (deg)
     - Best codes (typical, slow, fast)
     - x' at code 8, typical (fF)
   * - 3 (before)
     - 6.93, 9.4
     - 7
     - 44.78, 44.33
     - 8, 4, 11
     - 648
   * - 4
     - 6.93, 9.4
     - 7
     - 47.73, 47.72
     - 7, 3, 11
     -
   * - 5
     - 6.37, 7.95
     - 7
     - 48.57, 48.74
     - 8, 3, 12
     -
   * - 6
     - 6.14, 7.39
     - 7
     - 49.88, 50.25
     - 8, 3, 12
     -
   * - 4
     - 6.93, 9.4
     - 5
     - 48.66, 48.69
     - 7, 3, 11
     -
   * - 5
     - 6.93, 9.4
     - 5
     - 51.48, 51.89
     - 6, 3, 10
     -
   * - 5
     - 6.93, 9.4
     - 3
     - 52.44, 52.89
     - 6, 3, 10
     -
   * - 5
     - 6.5, 8.27
     - 4
     - 50.49, 50.77
     - 7, 3, 11
     - 585
   * - 6
     - 6.35, 7.9
     - 3
     - 52.64, 53.18
     - 7, 3, 11
     - 563
   * - 6
     - 6.14, 7.39
     - 4
     - 51.36, 51.79
     - 8, 3, 12
     - 531
   * - 7 (kept)
     - 6.0, 7.05
     - 4
     - 53.05, 53.70
     - 8, 3, 12
     - 510

Lowering C1 also lowers biquad_p's Q at code 8 a little and with it the channel's bandwidth at a given code, so
fewer fixed C1 units move the best codes down, as more fixed C2 units do. Every unit taken from C2's switched
part also shrinks the bandwidth step of one code, so the corners' best codes spread further (4 to 11 before, 3
to 12 kept) within the trim-code row's 2 to 13. The kept table holds 7 fixed and 15 switched C2 units of 6.0 um
with 7.05 um of switch per unit, and 4 fixed C1 units. At code 0 the PMOS loop keeps 54.4, 55.5 and 53.05
degrees at typical, slow and fast, and 53.7, 53.3 and 53.05 degrees at ff with 1.32 V and -40 C, 1.08 V and -40
C, and 1.08 V and 85 C (``loop``, every block extracted, commit 1c465fc); code 0 remains its worst code everywhere.
biquad_p's Q runs from 0.70 at code 0 to 0.36 at code 15 at typical (``block_ssf_p``, schematic), and the bank
pole of C2 lies at 3.99 GHz or above at slow and 85 C (``make blocks``). The model's largest peaking over the
codes falls from 0.56, 0.31 and 0.93 dB to 0.36, 0.22 and 0.57 dB at typical, slow and fast, and x' at code 8
from 648, 619 and 671 fF to 510, 488 and 527 fF, still over the plan's 450 fF (``x_capacitance`` in
``signoff/pending``). The linearity figures moved by 0.9 dB or less, IM3 at 130 and 140 MHz at slow from -29.48
to -29.97 dBc. The loop bench takes about 80 s a corner with every block extracted, against about 10 s for code 8
alone.

The CI run of commit ab96435 took 32 minutes 10 seconds, 24 minutes 30 seconds of it in ``signoff/etaq.toml``,
against 18 minutes 31 seconds for commit 19c9658. The decks are not slower on the new banks: run side by side on
this machine, ``dac`` at fast took 220 s on commit ab96435 and 231 s on commit 1896e98, and ``thd`` at slow 49 and
51 s. ``linearity`` at slow took 4 minutes 23 seconds alone on ab96435, against the 2 minutes 47 seconds recorded
in `CI time with every block extracted`_, so most of the difference lies with the machine. CI stays over its
30-minute aim on this machine.

``make crossings`` on commit 1c465fc marks ``block_ssf_p`` failed at ``fast_hot_low``. biquad_p's phase at code 15
turns back at -88.9 degrees there before it reaches -90, so the bench prints its least phase instead of f0 and Q,
and the crossings' run row and tables want ``q_code15``. Every margin of that run is met (99.2 mV or more). The
same run on commit 1896e98, before the change, gives -86.7 degrees, so the gap came with the re-proportioned
banks, and it stays listed in ``signoff/pending`` (``crossings_ssf_p``).
