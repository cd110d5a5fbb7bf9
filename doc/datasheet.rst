Etaq datasheet
==============

Etaq is one differential channel of a fourth-order low-pass reconstruction filter for the I and Q baseband
paths of a qubit-control chip, on IHP SG13G2 sg13_lv devices at 1.2 V. It passes 150 MHz from a
current-steering DAC clocked at 750 MS/s and attenuates the DAC's images near 600 MHz. Two super-source-follower
(SSF) biquads, biquad_n (NMOS) and biquad_p (PMOS), and an NMOS source-follower buffer in an isolated p-well
run pseudo-differential with no common-mode feedback. A 4-bit code trims all eight capacitor banks by the same
ratio, so the bandwidth moves and the passband stays within 0.5 dB of its 10 MHz gain. The followers are
linearised for full-scale tones across the band by source degeneration, M1n in rhigh and M1p in rppd.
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
* The figures of the rows come from the CI run of commit 5926705 on 2026-12-23, which the README names
  (``bash .ci/run`` in a fresh clone, ``signoff run signoff/etaq.toml``, SIGNOFF PASS). "CI" below means that
  run. The model's own figures come from the ``model`` bench of the same run. The yield comes from ``make
  yield`` on the same commit, and the plots from ``make plots`` on commit 126d649, whose circuits, benches and
  layout script are those of 5926705.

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
     - 150.95 (code 8)
     - 153.26 (code 2)
     - 150.21 (code 14)
     - extracted
     - CI, ``trim``
   * - Gain at 10 MHz at the default code, before trim (dB)
     - -4 to 0
     - -2.372
     - -2.168
     - -2.593
     - extracted
     - CI, ``trim``
   * - Attenuation at 600 MHz below the 10 MHz gain, best code (dB)
     - 36 or more
     - 47.50
     - 46.96
     - 47.41
     - extracted
     - CI, ``trim``
   * - Passband peaking over the 10 MHz gain, best code (dB)
     - 0.5 or less (project row)
     - 0.219
     - 0.288
     - 0.149
     - extracted
     - CI, ``trim``
   * - THD, 300 mVpp differential at 10 MHz (dBc)
     - -40 or less (stretch -46)
     - -77.43
     - -78.27
     - -68.12
     - extracted
     - CI, ``thd``
   * - Output noise, 1 to 150 MHz, differential (uVrms)
     - 300 or less (stretch 200), typical
     - 150.71
     - not run
     - not run
     - extracted, from ``.noise``
     - CI, ``noise``
   * - Supply current at 1.2 V (mA)
     - 2.6 or less, typical
     - 1.826
     - not run
     - not run
     - extracted
     - CI, ``supply``
   * - Phase margin, NMOS SSF loop (deg)
     - 45 or more
     - 72.65
     - 75.77
     - 70.28
     - extracted
     - CI, ``loop``
   * - Phase margin, PMOS SSF loop (deg)
     - 45 or more
     - 63.28
     - 64.09
     - 62.05
     - extracted
     - CI, ``loop``
   * - Rejection of the 600 MHz image of a full-scale 150 MHz DAC tone, code 8 (dB)
     - 36 or more
     - 44.92
     - 46.25
     - 42.55
     - extracted, transient
     - CI, ``dac``
   * - Gain of a 37.5 MHz DAC tone (dB)
     - -4 to 0, typical
     - -2.259
     - not run
     - not run
     - extracted, transient
     - CI, ``dac``
   * - Model bandwidth error over the 16 codes (%)
     - 5 or less
     - 1.128
     - 0.678
     - 1.150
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
     - 146.75
     - 153.40
   * - Gain at 10 MHz at the default code (dB)
     - -4 to 0
     - -2.550
     - -2.156
   * - THD, 300 mVpp differential at 10 MHz (dBc)
     - -36 or less
     - -79.81
     - -71.02
   * - Passband peaking over the 10 MHz gain at the sample's best code (dB)
     - 0.5 or less (project row)
     - 0.146
     - 0.313

The output offset at rest (differential, default code), which becomes LO leakage after the mixer, is held by
no row. Over the same samples it lies between -3.23 and 5.50 mV at -40 C and between -2.80 and 5.34 mV at 85 C,
with a standard deviation of 2.49 and 2.39 mV. The samples pick codes 2 and 3 at -40 C and 4 and 5 at 85 C.

Model
-----

``model/`` writes the nodal (admittance) equations of one half of the channel and solves them with numpy at
every frequency and code (``model/nodal.py``). Each transistor enters with its PSP operating point: gm, gmb,
gds and the full charge matrix with overlap and junction capacitances, so M1 of each biquad carries gm, gmb and
gds, M2 gm and gds, and Cgs and Cgd of every device are in. The banks enter as a capacitance and a switch loss
per code, biquad_p's from its schematic banks at their DC levels and biquad_n's from its extracted netlist as a
two-port at (x, out) less the model's own ssf_n, so its wiring, junctions and coupling are in. The rhigh
divider of ssf_n, the degeneration resistors of M1n and M1p with their own source nodes, the estimated wire loads, the buffer
with its p-well junction and the 0.5 pF load complete it. The ``model`` bench (``model/bench.py``) simulates
these blocks at the corner that CI gives it, then the transistors' own trim sweep, and prints the largest
bandwidth error over the 16 codes.

The closed form for the datasheet. For an SSF biquad with C1 from the output to ground and C2 from M1's drain
to the output, the nodal equations with ideal devices give

    omega0 = sqrt(gm1' gm2 / (C1 C2)),   Q = sqrt(gm1' C1 / (gm2 C2))

with gm1' = (gm1 + gmb1) / (1 + (gm1 + gmb1) Rs) for the degenerated M1n (body on vss), gm1' = gm1 / (1 + gm1 Rs)
for the degenerated M1p (body on its source), and gm2 of biquad_n taken through its rhigh divider at DC. omega0 agrees with the specification's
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
     - 214.1 / 183.5
     - 164.3 / 147.1
     - 260.2 / 220.4
   * - biquad_n Q, sqrt(gm1' C1/(gm2 C2)) / 0.5 sqrt(C1/C2) / full nodal
     - 0.792 / 0.410 / 0.599
     - 0.780 / 0.407 / 0.575
     - 0.821 / 0.417 / 0.620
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
switches and wiring, 188.8 fF in biquad_n and 289.9 fF in biquad_p at typical, code 8, printed by the ``model``
bench as ``x_n_ff`` and ``x_p_ff``), the overlap capacitances,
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
     - 210.2 / 150.6 / 121.7
     - 168.8 / 119.7 / 96.6
     - 250.2 / 180.5 / 145.9
   * - Transistors' bandwidth at code 0 / 8 / 15 (MHz)
     - 212.6 / 151.0 / 121.8
     - 169.9 / 119.8 / 96.5
     - 253.1 / 181.2 / 146.2
   * - Largest bandwidth error over the 16 codes (%)
     - 1.128
     - 0.678
     - 1.150
   * - Best code, and the channel's peaking there (dB)
     - 8, 0.19
     - 2, 0.25
     - 14, 0.15
   * - Peaking of biquad_n / biquad_p / the channel at code 8 (dB)
     - 0.11 / 0.11 / 0.19
     - 0.08 / 0.09 / 0.12
     - 0.14 / 0.17 / 0.27
   * - Largest peaking over the 10 MHz gain, any code (dB)
     - 0.43
     - 0.30
     - 0.59
   * - Largest droop below the 10 MHz gain, any code (dB)
     - 0.01
     - 0.01
     - 0.01
   * - Image rejection of a 150 MHz tone's 600 MHz image, least over the codes (dB)
     - 41.4
     - 44.0
     - 36.5
   * - Image rejection at code 8 (dB)
     - 48.8
     - 47.8
     - 45.3
   * - Gain at 10 MHz, code 8 (dB)
     - -2.372
     - -2.170
     - -2.590
   * - Capacitance at x / x' per half, code 8 (fF)
     - 188.8 / 289.9
     - 205.0 / 273.0
     - 192.3 / 302.5
   * - Output noise, 1 to 150 MHz, differential, code 8 (uVrms)
     - 155.7
     - 150.2
     - 152.5

The peaking rows hold at each corner's best code. The largest peaking over any code (0.59 dB at fast) comes at a
code other than the corner's best. Image rejection is 20 log10 (\|H(150 MHz)\| / \|H(600 MHz)\|), how much further
the image falls below the tone at the output than at the source, as the ``function`` row takes it from the DAC
transient. The least value is at code 0, the widest bandwidth, which no corner picks. The model's noise sums the
white and flicker channel noise that PSP reports for each device (``sid`` and ``sfl``), the thermal noise of the
rhigh divider, of both followers' degeneration, of the 50 ohm source and of the banks' switch loss, each through
its transimpedance to the output. Its 155.7 uVrms at typical lies 3.3% above the 150.71 uVrms of ``.noise``. Its
largest parts at typical are the divider (87 uV), M3n (56 uV), M3 of ssf_p (55 uV) and M1p (52 uV). The
degeneration resistors add 38 uV (M1p) and 21 uV (M1n).

Yield
-----

``make yield`` runs the ``model`` bench at the slow corner at -40 and at 85 C, then
``python3 -m model.yield_estimate`` with 1,000 samples and seed 1 on each. Each sample draws the threshold and
current-factor mismatch of every transistor of both halves and of the bias mirror from the kit's coefficients
(``sg13g2_moslv_mismatch.lib``: threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5% um
and 0.33% um, each over the square root of the device's area), and the area mismatch of every MIM unit (1% um,
``capacitors_mod_mismatch.lib``). The currents move through the mirrors to first order, each gm moves with its
current by the exponent that the bench measures, and the sample is trimmed to its own best code.

Figures from ``make yield`` at commit 5926705 (``build/yield/report.md``):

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
     - 149.93
     - 2.00
     - 146.69
     - 153.46
   * - slow, -40 C, gain (dB)
     - 100%
     - 99.70%
     - -2.170
     - 0.015
     - -2.218
     - -2.123
   * - slow, 85 C, bandwidth (MHz)
     - 100%
     - 99.70%
     - 150.49
     - 2.16
     - 146.80
     - 153.19
   * - slow, 85 C, gain (dB)
     - 100%
     - 99.70%
     - -2.545
     - 0.010
     - -2.579
     - -2.515

With every sample passing, 1,000 samples bound the yield of each figure at 99.70% or more with 95%
confidence. A tighter claim needs more samples or a fit to the tails. The trim holds the bandwidth at the best
code within about half a code step of 150 MHz, so its spread is mostly the trim's quantisation, and it sits
11.5 MHz or more inside each limit. The samples pick codes 1 to 4 at -40 C and 4 and 5 at 85 C, so one code
below the lowest is still free at the slow corner. The gain sits 1.42 dB or more inside its window, more than
100 of its standard deviations. The estimate does not cover the peaking row. In the 60 transistor samples of CI
peaking reaches 0.313 dB against 0.5 dB.

Against the 30-sample transistor run of CI: the transistors' bandwidth spans 146.75 to 153.40 MHz, against
146.69 to 153.46 MHz in the model's 1,000 samples, and their gain spans -2.550 to -2.156 dB over both
temperatures, against -2.579 to -2.123 dB. The model leaves out the mismatch of the rhigh divider, of the
degeneration resistors and of the wiring, moves the currents through the mirrors to first order and holds each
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
     - Typical (code 8)
     - Slow (code 2)
     - Fast (code 14)
   * - IM3, 50 and 60 MHz, full scale (dBc)
     - -48 or less
     - -55.8
     - -51.9
     - -56.5
   * - IM3, 90 and 100 MHz, full scale (dBc)
     - -32 or less
     - -41.5
     - -37.0
     - -43.6
   * - IM3, 130 and 140 MHz, full scale (dBc)
     - -26 or less
     - -33.4
     - -29.2
     - -35.4
   * - IM3, 130 and 140 MHz, half scale (dBc)
     - -38 or less
     - -46.6
     - -42.8
     - -48.5
   * - Full-scale 150 MHz tone below the AC gain (dB)
     - 1.0 or less
     - 0.49
     - 0.80
     - 0.41
   * - Peak swing of M1n / M2n drain current over its bias, 130 and 140 MHz
     -
     - 1.19 / 0.29
     - 1.55 / 0.35
     - 1.02 / 0.27
   * - Peak swing of M1p / M2p drain current over its bias, 130 and 140 MHz
     -
     - 0.47 / 0.17
     - 0.47 / 0.24
     - 0.45 / 0.13

On the first release's circuit the same bench (``signoff sim`` at each corner) gave -21.2, -17.6 and -25.1 dBc at
130 and 140 MHz at typical, slow and fast, and 1.83, 2.83 and 1.23 dB of compression. The landed second release
with M1n undegenerated gave -31.5, -27.1 and -35.0 dBc and 0.65, 1.08 and 0.45 dB. IM3 is third order: from full to
half scale it falls by 13.1 to 13.6 dB, close to the 12 dB per 6 dB of a cubic. For 40 dB of spur-free range with
two tones near the band edge, back the DAC off by about 3 dB at typical and 5 dB at slow, from the full- and
half-scale figures, since IM3 relative to the tones falls by a little over 2 dB for every dB of back-off. At 50 and
60 MHz full scale already gives 51 dB or more. M1n's current still swings furthest, because C2's current flows
through it, most of all at slow and -40 C, where the PTAT bias gives it its least current. Its degeneration in
rhigh takes the swing at slow from 2.03 to 1.55 times its bias. The ``dac`` bench still prints ``band_edge_thd_db``
(-55.5 to -59.0 dBc) and ``band_edge_gain_db`` as records, but its harmonics fall where the filter removes them,
so no figure of linearity rests on it.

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

``signoff/pending`` lists what is open. biquad_p, the buffer and bias are not drawn yet, and the channel has no
power-down mode, LEF abstract or xschem views yet (``drawn_channel``, ``power_down``, ``views``).

biquad_p's Q still moves with the code (0.76 at code 0 to 0.57 at code 15 at typical, ``block_ssf_p``),
because its C2 switches sit on x'. The peaking rows hold at every corner's and every mismatch sample's best
code, so the drift needs no fix of its own.
