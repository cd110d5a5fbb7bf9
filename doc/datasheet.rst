Etaq datasheet
==============

Etaq is one differential channel of a fourth-order low-pass reconstruction filter for the I and Q baseband
paths of a qubit-control chip, on IHP SG13G2 sg13_lv devices at 1.2 V. It passes 150 MHz from a
current-steering DAC clocked at 750 MS/s and attenuates the DAC's images near 600 MHz. Two super-source-follower
(SSF) biquads, biquad_n (NMOS) and biquad_p (PMOS), and an NMOS source-follower buffer in an isolated p-well
run pseudo-differential with no common-mode feedback. A 4-bit code trims all eight capacitor banks by the same
ratio, so the bandwidth moves and the passband stays within 0.5 dB of its 10 MHz gain. The followers are
linearised for full-scale tones across the band, M1n by a lower gm/Id and M1p by source degeneration in rppd.
There is no logic. Cryogenic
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
* The figures of the rows come from the CI run of commit a6a75fe on 2026-12-23, which the README names
  (``bash .ci/run`` in a fresh clone, ``signoff run signoff/etaq.toml``, SIGNOFF OPEN with the compression row
  pending). "CI" below means that run. The model's own figures come from the ``model`` bench of the same run.
  The yield comes from ``make yield`` and the plots from ``make plots``, each run on the same commit.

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
     - 152.40 (code 7)
     - 151.60 (code 2)
     - 150.87 (code 12)
     - extracted
     - CI, ``trim``
   * - Gain at 10 MHz at the default code, before trim (dB)
     - -4 to 0
     - -2.351
     - -2.165
     - -2.598
     - extracted
     - CI, ``trim``
   * - Attenuation at 600 MHz below the 10 MHz gain, best code (dB)
     - 36 or more
     - 46.16
     - 45.48
     - 45.78
     - extracted
     - CI, ``trim``
   * - Passband peaking over the 10 MHz gain, best code (dB)
     - 0.5 or less (project row)
     - 0.417
     - 0.426
     - 0.286
     - extracted
     - CI, ``trim``
   * - THD, 300 mVpp differential at 10 MHz (dBc)
     - -40 or less (stretch -46)
     - -76.97
     - -79.05
     - -64.84
     - extracted
     - CI, ``thd``
   * - Output noise, 1 to 150 MHz, differential (uVrms)
     - 300 or less (stretch 200), typical
     - 148.09
     - not run
     - not run
     - extracted, from ``.noise``
     - CI, ``noise``
   * - Supply current at 1.2 V (mA)
     - 2.6 or less, typical
     - 1.825
     - not run
     - not run
     - extracted
     - CI, ``supply``
   * - Phase margin, NMOS SSF loop (deg)
     - 45 or more
     - 72.04
     - 74.26
     - 71.20
     - extracted
     - CI, ``loop``
   * - Phase margin, PMOS SSF loop (deg)
     - 45 or more
     - 63.39
     - 64.15
     - 62.25
     - extracted
     - CI, ``loop``
   * - Rejection of the 600 MHz image of a full-scale 150 MHz DAC tone, code 8 (dB)
     - 36 or more
     - 43.03
     - 43.67
     - 41.53
     - extracted, transient
     - CI, ``dac``
   * - Gain of a 37.5 MHz DAC tone (dB)
     - -4 to 0, typical
     - -2.182
     - not run
     - not run
     - extracted, transient
     - CI, ``dac``
   * - Model bandwidth error over the 16 codes (%)
     - 5 or less
     - 0.670
     - 0.815
     - 0.701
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
     - 146.58
     - 153.42
   * - Gain at 10 MHz at the default code (dB)
     - -4 to 0
     - -2.521
     - -2.154
   * - THD, 300 mVpp differential at 10 MHz (dBc)
     - -36 or less
     - -80.21
     - -70.32
   * - Passband peaking over the 10 MHz gain at the sample's best code (dB)
     - 0.5 or less (project row)
     - 0.283
     - 0.474

The output offset at rest (differential, default code), which becomes LO leakage after the mixer, is held by
no row. Over the same samples it lies between -5.39 and 5.88 mV at -40 C and between -5.64 and 5.25 mV at 85 C,
with a standard deviation of 2.71 and 2.82 mV.

Model
-----

``model/`` writes the nodal (admittance) equations of one half of the channel and solves them with numpy at
every frequency and code (``model/nodal.py``). Each transistor enters with its PSP operating point: gm, gmb,
gds and the full charge matrix with overlap and junction capacitances, so M1 of each biquad carries gm, gmb and
gds, M2 gm and gds, and Cgs and Cgd of every device are in. The banks enter as a capacitance and a switch loss
per code, biquad_p's from its schematic banks at their DC levels and biquad_n's from its extracted netlist as a
two-port at (x, out) less the model's own ssf_n, so its wiring, junctions and coupling are in. The rhigh
divider of ssf_n, M1p's degeneration resistor with its own source node, the estimated wire loads, the buffer
with its p-well junction and the 0.5 pF load complete it. The ``model`` bench (``model/bench.py``) simulates
these blocks at the corner that CI gives it, then the transistors' own trim sweep, and prints the largest
bandwidth error over the 16 codes.

The closed form for the datasheet. For an SSF biquad with C1 from the output to ground and C2 from M1's drain
to the output, the nodal equations with ideal devices give

    omega0 = sqrt(gm1' gm2 / (C1 C2)),   Q = sqrt(gm1' C1 / (gm2 C2))

with gm1' = gm1 + gmb1 for M1n (body on vss), gm1' = gm1 / (1 + gm1 Rs) for the degenerated M1p (body on its
source), and gm2 of biquad_n taken through its rhigh divider at DC. omega0 agrees with the specification's
sqrt(gm1 gm2/(C1 C2)) once the body effect and the degeneration are counted. Q does not follow the
specification's 0.5 sqrt(C1/C2): at matched gm it is sqrt(C1/C2), twice as large. The model test
``test_ssf_follows_gm_relation_not_capacitor_ratio`` holds the nodal solution to the first relation. At code 8,
from the CI run's ``model`` bench:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (code 8)
     - Typical
     - Slow
     - Fast
   * - biquad_n f0, closed form / full nodal (MHz)
     - 198.6 / 183.4
     - 157.2 / 150.7
     - 229.6 / 208.5
   * - biquad_n Q, sqrt(gm1' C1/(gm2 C2)) / 0.5 sqrt(C1/C2) / full nodal
     - 0.900 / 0.447 / 0.567
     - 0.901 / 0.441 / 0.558
     - 0.894 / 0.457 / 0.578
   * - biquad_p f0, closed form / full nodal (MHz)
     - 374.9 / 228.8
     - 324.2 / 206.7
     - 427.5 / 252.6
   * - biquad_p Q, sqrt(gm1' C1/(gm2 C2)) / 0.5 sqrt(C1/C2) / full nodal
     - 0.590 / 0.438 / 0.624
     - 0.600 / 0.437 / 0.626
     - 0.598 / 0.439 / 0.615

The full nodal figures hold every device and parasitic, each section loaded by the next, and take f0 where
the section's phase crosses -90 degrees and Q as its gain there over its low-frequency gain, as the block
benches do. The closed form leaves out the conductance and capacitance at x (the banks' bottom plates,
switches and wiring, 461 fF in biquad_n and 286 fF in biquad_p at typical, code 8), the overlap capacitances,
and the bypass capacitor across ssf_n's divider, which raises M2n's drive above a few tens of MHz. The bypass
is why biquad_n's full-nodal Q lies so far below its closed form: it is the element that sets Q1.

Figures of the model over all 16 codes, from the CI run's ``model`` bench:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Bandwidth at code 0 / 8 / 15 (MHz)
     - 202.6 / 147.2 / 121.8
     - 167.9 / 121.0 / 100.0
     - 231.2 / 168.9 / 139.9
   * - Transistors' bandwidth at code 0 / 8 / 15 (MHz)
     - 203.9 / 146.9 / 121.3
     - 168.2 / 120.3 / 99.2
     - 232.9 / 168.8 / 139.5
   * - Largest bandwidth error over the 16 codes (%)
     - 0.670
     - 0.815
     - 0.701
   * - Best code, and the channel's peaking there (dB)
     - 7, 0.40
     - 2, 0.40
     - 12, 0.29
   * - Peaking of biquad_n / biquad_p / the channel at code 8 (dB)
     - 0.25 / 0.11 / 0.33
     - 0.22 / 0.09 / 0.28
     - 0.23 / 0.17 / 0.35
   * - Largest peaking over the 10 MHz gain, any code (dB)
     - 0.54
     - 0.44
     - 0.60
   * - Largest droop below the 10 MHz gain, any code (dB)
     - 0.02
     - 0.03
     - 0.01
   * - Image rejection of a 150 MHz tone's 600 MHz image, least over the codes (dB)
     - 38.6
     - 42.0
     - 35.2
   * - Image rejection at code 8 (dB)
     - 45.5
     - 46.3
     - 42.9
   * - Gain at 10 MHz, code 8 (dB)
     - -2.351
     - -2.166
     - -2.596
   * - Output noise, 1 to 150 MHz, differential, code 8 (uVrms)
     - 152.7
     - 143.5
     - 155.4

The peaking rows hold at each corner's best code. The largest peaking over any code (0.60 dB at fast) comes at
a code other than the corner's best. Image rejection is 20 log10 (\|H(150 MHz)\| / \|H(600 MHz)\|), how much
further the image falls below the tone at the output than at the source, as the ``function`` row takes it from
the DAC transient. The least value is at code 0, the widest bandwidth, which no corner picks (at fast it falls
below 36 dB there). The model's noise sums the white and flicker channel noise that PSP reports for each device
(``sid`` and ``sfl``), the thermal noise of the rhigh divider, of M1p's degeneration, of the 50 ohm source and
of the banks' switch loss, each through its transimpedance to the output. Its 152.7 uVrms at typical lies 3.1%
above the 148.09 uVrms of ``.noise``. Its largest parts at typical are the divider (86 uV), M3 of ssf_p (55 uV),
M1p (52 uV) and M3n (51 uV). The degeneration resistor adds 38 uV.

Yield
-----

``make yield`` runs the ``model`` bench at the slow corner at -40 and at 85 C, then
``python3 -m model.yield_estimate`` with 1,000 samples and seed 1 on each. Each sample draws the threshold and
current-factor mismatch of every transistor of both halves and of the bias mirror from the kit's coefficients
(``sg13g2_moslv_mismatch.lib``: threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5% um
and 0.33% um, each over the square root of the device's area), and the area mismatch of every MIM unit (1% um,
``capacitors_mod_mismatch.lib``). The currents move through the mirrors to first order, each gm moves with its
current by the exponent that the bench measures, and the sample is trimmed to its own best code.

Figures from ``make yield`` at commit a6a75fe (``build/yield/report.md``):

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
     - 149.84
     - 1.90
     - 146.65
     - 153.36
   * - slow, -40 C, gain (dB)
     - 100%
     - 99.70%
     - -2.166
     - 0.014
     - -2.214
     - -2.120
   * - slow, 85 C, bandwidth (MHz)
     - 100%
     - 99.70%
     - 149.89
     - 1.48
     - 146.59
     - 153.35
   * - slow, 85 C, gain (dB)
     - 100%
     - 99.70%
     - -2.515
     - 0.010
     - -2.548
     - -2.485

With every sample passing, 1,000 samples bound the yield of each figure at 99.70% or more with 95%
confidence; a tighter claim needs more samples or a fit to the tails. The trim holds the bandwidth at the best
code within about half a code step of 150 MHz, so its spread is mostly the trim's quantisation, and it sits
11.6 MHz or more inside each limit. The samples pick codes 1 to 4 at -40 C and 3 to 5 at 85 C, so one code
below the lowest is still free at the slow corner. The gain sits 1.45 dB or more inside its window, more than
100 of its standard deviations. The estimate does not cover the peaking row. In the 60 transistor samples of CI
peaking reaches 0.474 dB against 0.5 dB.

Against the 30-sample transistor run of CI: the transistors' bandwidth spans 146.58 to 153.42 MHz, against
146.59 to 153.36 MHz in the model's 1,000 samples, and their gain spans -2.521 to -2.154 dB over both
temperatures, against -2.548 to -2.120 dB. The model leaves out the mismatch of the rhigh divider, of the
degeneration resistor and of the wiring, moves the currents through the mirrors to first order and holds each
device's capacitances at their nominal values. It is a small-signal model with no DC solution of its own, so
it says nothing of the output offset, which only the transistor run gives.

Linearity across the band
-------------------------

The ``linearity`` bench finds its own best code at each corner, then drives the channel through 50 ohm at vcm
with DAC-stepped tones (750 MS/s, 50 ps edges). Two tones of 150 mVpp differential each make up the 300 mVpp
full scale. The bench settles for 80 ns and measures over the next 200 ns, which hold whole periods of every
tone and product. Each IM3 figure is the worse of the two third-order products, against the weaker of the two
tones at the output. Extracted, from CI:

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12

   * - Figure
     - Project row
     - Typical (code 7)
     - Slow (code 2)
     - Fast (code 12)
   * - IM3, 50 and 60 MHz, full scale (dBc)
     - -48 or less
     - -54.2
     - -49.0
     - -55.6
   * - IM3, 90 and 100 MHz, full scale (dBc)
     - -32 or less
     - -39.4
     - -34.3
     - -43.0
   * - IM3, 130 and 140 MHz, full scale (dBc)
     - -26 or less
     - -31.5
     - -27.1
     - -35.0
   * - IM3, 130 and 140 MHz, half scale (dBc)
     - -38 or less
     - -44.2
     - -40.0
     - -47.8
   * - Full-scale 150 MHz tone below the AC gain (dB)
     - 1.0 or less
     - 0.65
     - 1.08 (missed)
     - 0.45
   * - Peak swing of M1n / M2n drain current over its bias, 130 and 140 MHz
     -
     - 1.44 / 0.33
     - 2.03 / 0.38
     - 1.09 / 0.28
   * - Peak swing of M1p / M2p drain current over its bias, 130 and 140 MHz
     -
     - 0.44 / 0.17
     - 0.47 / 0.24
     - 0.42 / 0.13

On the first release's circuit the same bench (``signoff sim`` at each corner) gave -21.2, -17.6 and -25.1 dBc at 130 and 140 MHz at typical, slow and
fast, and 1.83, 2.83 and 1.23 dB of compression. IM3 is third order: from full to half scale it falls by 12.7
to 12.9 dB, close to the 12 dB per 6 dB of a cubic. For 40 dB of spur-free range with two tones near the band
edge, back the DAC off by about 4.5 dB at typical and 6.5 dB at slow, since IM3 relative to the tones
falls by 2 dB for every dB of back-off. At 50 and 60 MHz full scale already gives
49 dB or more. M1n's current swings furthest, because C2's current flows through it, so it still limits, most of
all at slow and -40 C, where the PTAT bias gives it its least current. The compression row misses at slow by
0.08 dB and stands in ``signoff/pending`` (``doc/design_notes.rst`` gives three attempts). The ``dac`` bench
still prints ``band_edge_thd_db`` (-53.7 to -55.4 dBc) and ``band_edge_gain_db`` as records, but its harmonics
fall where the filter removes them, so no figure of linearity rests on it.

The two-tone spectrum at the slow corner is in `Plots`_.

Plots
-----

Each plot is drawn from its run's own data by a committed script that says that it generated the file.

* ``doc/response.png``: magnitude response at all 16 codes at typical, with biquad_n extracted
  (``plots/response.py`` on the ``trim`` run of ``make plots``).
* ``doc/dac_image.png``: spectra of the full-scale 150 MHz DAC tone and its 600 MHz image at the source and at
  the output, at typical (``plots/dac_image.py`` on the ``dac`` run of ``make plots``).
* ``doc/thd_spectrum.png``: output spectrum of the 10 MHz THD run at typical (``plots/thd_spectrum.py`` on the
  ``thd`` run of ``make plots``).
* ``doc/two_tone.png``: output spectrum of two full-scale tones at 130 and 140 MHz at the slow corner, at its
  best code (``plots/two_tone.py`` on the ``linearity`` run of ``make plots``).
* ``doc/layout.png``: the drawn biquad_n (``layout/plot_layout.py``, ``make layout-png``).

.. image:: response.png
.. image:: dac_image.png
.. image:: thd_spectrum.png
.. image:: two_tone.png
.. image:: layout.png

Open items
----------

``signoff/pending`` lists what is open:

* The compression row misses at the slow corner (1.08 dB against 1.0), see `Linearity across the band`_.
* biquad_n's capacitance at x is 461 fF per half at code 8 against the plan's 450 fF, most of it the drawn
  core's wiring (``x_capacitance``).
* biquad_p, the buffer and bias are not drawn yet, and the channel has no power-down mode, LEF abstract or
  xschem views yet (``drawn_channel``, ``power_down``, ``views``).

biquad_p's Q still moves with the code (0.76 at code 0 to 0.57 at code 15 at typical, ``block_ssf_p``),
because its C2 switches sit on x'. The peaking rows hold at every corner's and every mismatch sample's best
code, so the drift needs no fix of its own.
