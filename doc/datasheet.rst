Etaq datasheet
==============

Etaq is one differential channel of a fourth-order low-pass reconstruction filter for the I and Q baseband
paths of a qubit-control chip, on IHP SG13G2 sg13_lv devices at 1.2 V. It passes 150 MHz from a
current-steering DAC clocked at 750 MS/s and attenuates the DAC's images near 600 MHz. Two super-source-follower
(SSF) biquads, biquad_n (NMOS) and biquad_p (PMOS), and an NMOS source-follower buffer in an isolated p-well
run pseudo-differential with no common-mode feedback. A 4-bit code trims all eight capacitor banks by the same
ratio, so the bandwidth moves and the pole quality factors stay nearly put. There is no logic. Cryogenic
behaviour lies outside the kit's models and is not claimed.

Where the figures come from
---------------------------

Every figure below names its source and its run.

* **Extracted**: the whole channel in ngspice with biquad_n and its four banks extracted from their layout
  (Magic, capacitance only) and bias, biquad_p and the buffer as schematics with estimated wire loads. This is
  how every row of the specification runs in CI. ``signoff`` prints these runs as "met on the schematic",
  because not every block is drawn.
* **Model**: the numpy and scipy model in ``model/``, which takes its parameters from block simulations at the
  same corner (see `Model`_).
* The figures of the rows come from the CI run of commit 51e08ac on 2026-12-22, which the README names
  (``bash .ci/run`` in a fresh clone, ``signoff run signoff/etaq.toml``, SIGNOFF PASS). "CI" below means that
  run. The model's own figures come from the ``model`` bench of the same run. The yield comes from
  ``make yield`` and the plots from ``make plots``, each run on the same commit.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground
   * - inp, inn
     - input
     - Differential input from the DAC, 300 mVpp differential full scale, common mode at vcm
   * - outp, outn
     - output
     - Differential output near 0.3 V common mode, 0.5 pF load on each side
   * - iref
     - input
     - Reference current, 20 uA at 27 C, proportional to absolute temperature, sunk by the pin
   * - vcm
     - output
     - Input common-mode reference for the DAC's common-mode loop, 1 uA load at most
   * - d3..d0
     - input
     - Trim code, static CMOS levels, active high, default 1000 (code 8)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Process corners
     - typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs), fast (ff, 1.32 V,
       85 C, resistors and capacitors bcs)
   * - Source
     - 50 ohm on each side, driven at vcm by the DAC's common-mode loop
   * - Load
     - 0.5 pF on each output
   * - Reference
     - 20 uA at 27 C, PTAT (the benches use a behavioural source with tc1 = 1/300.15 per kelvin)
   * - Trim
     - static; the best code is chosen once per part, for the bandwidth nearest 150 MHz

Specification figures
---------------------

Each row of the specification with its limit and its value at each corner. The transistor rows run on the
channel with biquad_n extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 13 18

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
     - Run
   * - -3 dB bandwidth at the best code (MHz)
     - 135 to 165
     - 149.82 (code 7)
     - 152.20 (code 2)
     - 150.18 (code 10)
     - extracted
     - CI, ``trim``
   * - Gain at 10 MHz at the default code, before trim (dB)
     - -4 to 0
     - -2.337
     - -2.132
     - -2.538
     - extracted
     - CI, ``trim``
   * - Attenuation at 600 MHz below the 10 MHz gain, best code (dB)
     - 36 or more
     - 50.10
     - 47.43
     - 48.92
     - extracted
     - CI, ``trim``
   * - THD, 300 mVpp differential at 10 MHz (dBc)
     - -40 or less (stretch -46)
     - -78.27
     - -77.75
     - -70.17
     - extracted
     - CI, ``thd``
   * - Output noise, 1 to 150 MHz, differential (uVrms)
     - 300 or less (stretch 200), typical
     - 153.75
     - not run
     - not run
     - extracted, from ``.noise``
     - CI, ``noise``
   * - Supply current at 1.2 V (mA)
     - 2.6 or less, typical
     - 1.680
     - not run
     - not run
     - extracted
     - CI, ``supply``
   * - Phase margin, NMOS SSF loop (deg)
     - 45 or more
     - 63.36
     - 62.35
     - 66.95
     - extracted
     - CI, ``loop``
   * - Phase margin, PMOS SSF loop (deg)
     - 45 or more
     - 54.24
     - 54.65
     - 53.77
     - extracted
     - CI, ``loop``
   * - Rejection of the 600 MHz image of a full-scale 150 MHz DAC tone, code 8 (dB)
     - 36 or more
     - 43.68
     - 42.41
     - 43.83
     - extracted, transient
     - CI, ``dac``
   * - Gain of a 37.5 MHz DAC tone (dB)
     - -4 to 0, typical
     - -1.921
     - not run
     - not run
     - extracted, transient
     - CI, ``dac``
   * - Model bandwidth error over the 16 codes (%)
     - 5 or less
     - 0.341
     - 0.402
     - 0.333
     - model against extracted
     - CI, ``model``

Noise is the integrated output noise of ngspice's ``.noise`` analysis, a small-signal analysis at the
operating point; the channel has no clocked part. The noise, supply current and 37.5 MHz DAC gain rows hold at
the typical corner alone, as the specification states them, so CI does not run them at slow and fast.

Mismatch
--------

Row 6 of the specification: 30 fixed-seed mismatch samples at the slow corner (ss, 1.08 V) at each of -40 and
85 C, each sample trimmed to its own best code. Extracted, from CI.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Least
     - Greatest
   * - -3 dB bandwidth at the sample's best code (MHz)
     - 135 to 165
     - 146.94
     - 153.26
   * - Gain at 10 MHz at the default code (dB)
     - -4 to 0
     - -2.491
     - -2.120
   * - THD, 300 mVpp differential at 10 MHz (dBc)
     - -36 or less
     - -79.65
     - -71.24

The output offset at rest (differential, default code), which becomes LO leakage after the mixer, is held by
no row. Over the same samples it lies between -4.09 and 3.93 mV at -40 C and between -4.29 and 4.41 mV at 85 C,
with a standard deviation of 1.95 and 1.96 mV.

Model
-----

``model/`` writes the nodal (admittance) equations of one half of the channel and solves them with numpy at
every frequency and code (``model/nodal.py``). Each transistor enters with its PSP operating point: gm, gmb,
gds and the full charge matrix with overlap and junction capacitances, so M1 of each biquad carries gm, gmb and
gds, M2 gm and gds, and Cgs and Cgd of every device are in. The banks enter as a capacitance and a switch loss
per code, biquad_p's from its schematic banks at their DC levels and biquad_n's from its extracted netlist as a
two-port at (x, out) less the model's own ssf_n, so its wiring, junctions and coupling are in. The rhigh
divider of ssf_n, the estimated wire loads, the buffer with its p-well junction and the 0.5 pF load complete
it. The ``model`` bench (``model/bench.py``) simulates these blocks at the corner that CI gives it, then the
transistors' own trim sweep, and prints the largest bandwidth error over the 16 codes.

The closed form for the datasheet. For an SSF biquad with C1 from the output to ground and C2 from M1's drain
to the output, the nodal equations with ideal devices give

    omega0 = sqrt(gm1' gm2 / (C1 C2)),   Q = sqrt(gm1' C1 / (gm2 C2))

with gm1' = gm1 + gmb1 for M1n (body on vss) and gm1' = gm1 for M1p (body on its source), and gm2 of biquad_n
taken through its rhigh divider. omega0 agrees with the specification's sqrt(gm1 gm2/(C1 C2)) once the body
effect is counted. Q does not follow the specification's 0.5 sqrt(C1/C2): at matched gm it is sqrt(C1/C2),
twice as large. The model test ``test_ssf_follows_gm_relation_not_capacitor_ratio`` holds the nodal solution to
the first relation. At code 8, from the CI run's ``model`` bench:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (code 8)
     - Typical
     - Slow
     - Fast
   * - biquad_n f0, closed form / full nodal (MHz)
     - 162.3 / 156.5
     - 128.1 / 123.0
     - 185.8 / 184.5
   * - biquad_n Q, sqrt(gm1' C1/(gm2 C2)) / 0.5 sqrt(C1/C2) / full nodal
     - 1.115 / 0.462 / 0.673
     - 1.126 / 0.454 / 0.704
     - 1.114 / 0.472 / 0.627
   * - biquad_p f0, closed form / full nodal (MHz)
     - 225.4 / 166.3
     - 198.4 / 151.5
     - 253.4 / 181.3
   * - biquad_p Q, sqrt(gm1 C1/(gm2 C2)) / 0.5 sqrt(C1/C2) / full nodal
     - 0.848 / 0.631 / 0.797
     - 0.868 / 0.630 / 0.807
     - 0.850 / 0.632 / 0.788

The full nodal figures hold every device and parasitic, each section loaded by the next, and take f0 where
the section's phase crosses -90 degrees and Q as its gain there over its low-frequency gain, as the block
benches do. The closed form leaves out the conductance at x (gds of M1 and M3, and the divider), the
capacitance at x (the banks' bottom plates, switches and wiring, 411 fF in biquad_n and 316 fF in biquad_p at
typical, code 8) and the overlap capacitances. The capacitance at x weighs most: the model solved again on the
typical parameters with biquad_n's x branch of the banks removed (a one-off run, not a bench) gives biquad_n a
full-nodal Q of 0.87 instead of 0.67.

Figures of the model over all 16 codes, from the CI run's ``model`` bench:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Bandwidth at code 0 / 8 / 15 (MHz)
     - 200.6 / 144.8 / 119.6
     - 168.3 / 122.3 / 101.7
     - 222.3 / 160.2 / 131.9
   * - Transistors' bandwidth at code 0 / 8 / 15 (MHz)
     - 200.3 / 144.5 / 119.2
     - 167.9 / 122.0 / 101.3
     - 222.7 / 160.1 / 131.4
   * - Largest bandwidth error over the 16 codes (%)
     - 0.341
     - 0.402
     - 0.333
   * - Passband ripple: largest peaking over the 10 MHz gain, any code (dB)
     - 1.53
     - 1.51
     - 1.45
   * - Passband ripple: largest droop below the 10 MHz gain, any code (dB)
     - 0.05
     - 0.07
     - 0.04
   * - Image rejection of a 150 MHz tone's 600 MHz image, least over the codes (dB)
     - 40.7
     - 43.2
     - 37.9
   * - Image rejection at code 8 (dB)
     - 46.7
     - 46.4
     - 45.3
   * - Gain at 10 MHz, code 8 (dB)
     - -2.334
     - -2.130
     - -2.532
   * - Output noise, 1 to 150 MHz, differential, code 8 (uVrms)
     - 157.2
     - 150.7
     - 160.3

Image rejection is 20 log10 (\|H(150 MHz)\| / \|H(600 MHz)\|), how much further the image falls below the tone
at the output than at the source, as the ``function`` row takes it from the DAC transient; the least value is at
code 0, the widest bandwidth, which no corner picks. At code 8 the full-scale transient gives 1.5 to 4.0 dB less
(43.68, 42.41 and 43.83 dB), because the tone is compressed at full scale (`Large signals at the band edge`_). The model's noise sums
the white and flicker channel noise that PSP reports for each device (``sid`` and ``sfl``), the thermal noise
of the rhigh divider, the 50 ohm source and the banks' switch loss, each through its transimpedance to the
output. Its 157.2 uVrms at typical lies 2.2% above the 153.75 uVrms of ``.noise``. Its largest parts at typical
are M1p (73 uV), the divider (71 uV) and M3n (64 uV).

Yield
-----

``make yield`` runs the ``model`` bench at the slow corner at -40 and at 85 C, then
``python3 -m model.yield_estimate`` with 1,000 samples and seed 1 on each. Each sample draws the threshold and
current-factor mismatch of every transistor of both halves and of the bias mirror from the kit's coefficients
(``sg13g2_moslv_mismatch.lib``: threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5% um
and 0.33% um, each over the square root of the device's area), and the area mismatch of every MIM unit (1% um,
``capacitors_mod_mismatch.lib``). The currents move through the mirrors to first order, each gm moves with its
current by the exponent that the bench measures, and the sample is trimmed to its own best code.

Figures from ``make yield`` at commit 51e08ac (``build/yield/report.md``):

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 14

   * - Condition and figure
     - Yield
     - 95% lower bound
     - Mean
     - Sigma
     - Least
     - Greatest
   * - slow, -40 C, bandwidth (MHz)
     - 100%
     - 99.70%
     - 149.97
     - 1.77
     - 146.60
     - 153.30
   * - slow, -40 C, gain (dB)
     - 100%
     - 99.70%
     - -2.130
     - 0.017
     - -2.186
     - -2.077
   * - slow, 85 C, bandwidth (MHz)
     - 100%
     - 99.70%
     - 150.21
     - 1.78
     - 146.85
     - 153.15
   * - slow, 85 C, gain (dB)
     - 100%
     - 99.70%
     - -2.485
     - 0.011
     - -2.522
     - -2.452

With every sample passing, 1,000 samples bound the yield of each figure at 99.70% or more with 95%
confidence; a tighter claim needs more samples or a fit to the tails. The trim holds the bandwidth at the best
code within about half a code step of 150 MHz, so its spread is mostly the trim's quantisation, and it sits
11.6 MHz or more inside each limit. The gain sits 1.48 dB or more inside its window, more than 100 of its
standard deviations.

Against the 30-sample transistor run of CI: the transistors' bandwidth spans 146.94 to
153.26 MHz, against 146.60 to 153.30 MHz in the model's 1,000 samples, and their gain spans -2.491 to -2.120 dB
over both temperatures, against -2.522 to -2.077 dB. The model's ranges are slightly wider, as 1,000 samples
reach further into the tails than 30. The model leaves out the mismatch of the rhigh divider and of the
wiring, moves the currents through the mirrors to first order and holds each device's capacitances at their
nominal values. It is a small-signal model with no DC solution of its own, so it says nothing of the output
offset, which only the transistor run gives.

Large signals at the band edge
------------------------------

A full-scale tone (300 mVpp differential) at 150 MHz comes through the DAC transient 1.1 to 2.9 dB below the
small-signal response at code 8: -7.96 dB against -6.18 dB at typical, -13.18 against -10.31 dB at slow and
-5.45 against -4.31 dB at fast (``band_edge_gain_db`` of the ``dac`` bench in the CI run, against the AC
response of ``trim``). A run of the same bench at one fifth of full scale (amplitude 15 mV per side, outside
CI, ``signoff sim signoff/etaq.toml dac --corner typical`` on a copy with that amplitude) gives -6.26 dB, with a
band-edge THD of -70 dBc against -46 to -50 dBc at full scale, so the loss is large-signal compression. The
same small run gives an image rejection of 46.15 dB, against 43.68 dB at full scale and 46.66 dB from the
model. The
model places it in biquad_n: at 150 MHz and full scale the current of C1 and C2 into biquad_n's output reaches
170 uA at its peak (typical, code 8), and only M2n, biased at 131 uA, can take it, so M2n cuts off over part
of each cycle. The rows hold at full scale (image rejection 42.4 dB or more). A user who needs full-scale
tones at the band edge should expect this compression. The fix is more current in M2n (a larger M4 in ssf_n), which the
supply budget allows (1.68 of 2.6 mA); it is not made here, and ``doc/design_notes.rst`` records why.

Plots
-----

Each plot is drawn from its run's own data by a committed script that says that it generated the file.

* ``doc/response.png``: magnitude response at all 16 codes at typical, with biquad_n extracted
  (``plots/response.py`` on the ``trim`` run of ``make plots``).
* ``doc/dac_image.png``: spectra of the full-scale 150 MHz DAC tone and its 600 MHz image at the source and at
  the output, at typical (``plots/dac_image.py`` on the ``dac`` run of ``make plots``).
* ``doc/thd_spectrum.png``: output spectrum of the 10 MHz THD run at typical (``plots/thd_spectrum.py`` on the
  ``thd`` run of ``make plots``).
* ``doc/layout.png``: the drawn biquad_n (``layout/plot_layout.py``, ``make layout-png``).

.. image:: response.png
.. image:: dac_image.png
.. image:: thd_spectrum.png
.. image:: layout.png

Open items
----------

``signoff/pending`` lists what is open. No row of the specification is open; the two items there are figures
of the plan:

* biquad_p's Q moves from 0.89 at code 0 to 0.76 at code 15 at typical (``q_over_codes``), which the model
  traces to the capacitance at x', which grows from 55 to 548 fF with the code because the C2 bank's switches
  sit there (``doc/design_notes.rst``).
* Full-scale tones at the band edge are compressed (``band_edge_compression``, `Large signals at the band
  edge`_).
