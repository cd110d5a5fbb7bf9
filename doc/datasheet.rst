Etaq datasheet
==============

Etaq is one differential channel of a fourth-order low-pass reconstruction filter for the I and Q baseband
paths of a qubit-control chip, on IHP SG13G2 sg13_lv devices at 1.2 V. It passes 150 MHz from a
current-steering DAC clocked at 750 MS/s and attenuates the DAC's images near 600 MHz. Two super-source-follower
(SSF) biquads, biquad_n (NMOS) and biquad_p (PMOS), and an NMOS source-follower buffer in an isolated p-well
run pseudo-differential with no common-mode feedback. A 4-bit code trims all eight capacitor banks, so the
bandwidth moves. At the best code of the typical, slow and fast corners and of every slow mismatch sample the
passband peaks 0.5 dB or less over its 10 MHz gain. At wider codes it peaks more: with fast transistors, codes 0
and 1 peak 0.64 and 0.57 dB (the per-code responses of the CI run's ``trim`` bench). The channel's peaking has not
been simulated at other pairs of supply and temperature, such as fast transistors at 1.08 V and -40 C. The
followers are linearised for full-scale tones across the band by source degeneration, M1n in rhigh and M1p in
rppd. A pin pd powers the channel down; its one inverter is the only logic. Cryogenic behaviour lies outside
the kit's models and is not claimed.

Where the figures come from
---------------------------

Every figure below names its source and its run.

* **Extracted**: the whole channel in ngspice with each of its four blocks (biquad_n, biquad_p, the buffer and
  bias) extracted from its own layout (capacitance only) and the wiring between the blocks estimated from the
  flat channel's extraction (see `Layout`_). This is how every row of the specification runs in CI. The buffer
  is extracted by ``layout/isolbox_extract.py``, because Magic does not extract its isolbox (see `Layout`_).
* **Flat**: the whole channel as ``layout/etaq.py`` draws it, extracted flat, in ``signoff/etaq_top.toml``.
* **Model**: the numpy and scipy model in ``model/``, which takes its parameters from block simulations at the
  same corner (see `Model`_).
* The figures of the rows come from the CI run of commit ab96435 started on 2026-12-23, which the README names
  (``bash .ci/run`` in a fresh clone, ``signoff run`` on every configuration). "CI" below means that run. The
  model's own figures come from the ``model`` bench of the same run. The plots come from ``make plots`` and
  ``make layout-png`` on commit 1c465fc, whose circuits and drawings are those of ab96435.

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
   * - pd
     - input
     - Power-down, static CMOS level, active high, default low: every current source off, outputs held near
       vss (see `Power-down`_)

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
     - static; the code nearest 150 MHz is chosen at the part's own supply and temperature, as the bandwidth
       rows take it. At the slow corner only codes 2 to 4 keep the bandwidth within 135 to 165 MHz (133.8 MHz
       at code 5, from the per-code responses of CI's ``trim`` at slow), so a code chosen at 1.2 V and 27 C and
       then held can fall below 135 MHz there. No held code has been simulated.

Specification figures
---------------------

Each row of the specification with its limit and its value at each corner. The transistor rows run on the
channel with every block extracted.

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
     - 147.07 (code 8)
     - 148.44 (code 3)
     - 149.72 (code 12)
     - extracted
     - CI, ``trim``
   * - Gain at 10 MHz at the default code, before trim (dB)
     - -4 to 0
     - -2.374
     - -2.172
     - -2.594
     - extracted
     - CI, ``trim``
   * - Attenuation at 600 MHz below the 10 MHz gain, best code (dB)
     - 36 or more
     - 44.41
     - 43.56
     - 43.72
     - extracted
     - CI, ``trim``
   * - Passband peaking over the 10 MHz gain, best code (dB)
     - 0.5 or less (project row)
     - 0.135
     - 0.203
     - 0.074
     - extracted
     - CI, ``trim``
   * - THD, 300 mVpp differential at 10 MHz (dBc)
     - -40 or less (stretch -46)
     - -77.46
     - -78.23
     - -68.12
     - extracted
     - CI, ``thd``
   * - Output noise, 1 to 150 MHz, differential (uVrms)
     - 300 or less (stretch 200), typical
     - 150.25
     - not run
     - not run
     - extracted, from ``.noise``
     - CI, ``noise``
   * - Supply current at 1.2 V (mA)
     - 2.6 or less, typical
     - 2.058
     - not run
     - not run
     - extracted
     - CI, ``supply``
   * - Phase margin, NMOS SSF loop, least over the 16 codes (deg)
     - 45 or more
     - 74.72 (code 3)
     - 78.06 (code 3)
     - 71.86 (code 1)
     - extracted
     - CI, ``loop``
   * - Phase margin, PMOS SSF loop, least over the 16 codes (deg)
     - 45 or more
     - 54.38 (code 0)
     - 55.51 (code 0)
     - 53.05 (code 0)
     - extracted
     - CI, ``loop``
   * - Rejection of the 600 MHz image of a full-scale 150 MHz DAC tone, code 8 (dB)
     - 36 or more
     - 41.71
     - 42.92
     - 39.65
     - extracted, transient
     - CI, ``dac``
   * - Gain of a 37.5 MHz DAC tone (dB)
     - -4 to 0, typical
     - -2.291
     - not run
     - not run
     - extracted, transient
     - CI, ``dac``
   * - Model bandwidth error over the 16 codes (%)
     - 5 or less
     - 2.304
     - 1.436
     - 2.124
     - model against extracted
     - CI, ``model``
   * - Supply current with pd high, reference excluded (uA)
     - 1 or less at typical, 10 or less at every corner (project rows)
     - 0.353
     - 0.509
     - 2.645
     - extracted, transient
     - CI, ``power_down``
   * - Wake-up from power-down (ns)
     - 500 or less (project row)
     - 186.2
     - 258.0
     - 139.3
     - extracted, transient
     - CI, ``wake``

Noise is the integrated output noise of ngspice's ``.noise`` analysis, a small-signal analysis at the
operating point; the channel has no clocked part. The noise, supply current and 37.5 MHz DAC gain rows hold at
the typical corner alone, as the specification states them, so CI does not run them at slow and fast. The
``loop`` bench opens each loop at every one of the 16 codes, and each phase margin above is the least over the
codes, with the code where it falls. At the default code the PMOS loop keeps 66.06, 66.94 and 64.89 degrees and
the NMOS loop 75.23, 78.44 and 72.68 degrees at typical, slow and fast.
The supply current is averaged over 1.8 to 2 us of a transient whose supply ramps up in 100 ns, well after the
gate lines settle. It includes the 20 uA reference and the 80 uA of bias's PMOS reference branch, which the
wake-up from power-down needs (see `Power-down`_). Until this release the deck averaged 400 to 500 ns, before
the bias had settled, and read 1.826 mA for a circuit that draws 1.987 mA once settled (``doc/design_notes.rst``).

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
     - 145.99
     - 154.05
   * - Gain at 10 MHz at the default code (dB)
     - -4 to 0
     - -2.560
     - -2.164
   * - THD, 300 mVpp differential at 10 MHz (dBc)
     - -36 or less
     - -79.47
     - -70.05
   * - Passband peaking over the 10 MHz gain at the sample's best code (dB)
     - 0.5 or less (project row)
     - 0.094
     - 0.230
   * - Best trim code of the sample
     - 1 to 14 (project row)
     - 2
     - 5

The output offset at rest (differential, default code), which becomes LO leakage after the mixer, is held by
no row. Over the same samples it lies between -5.55 and 4.82 mV at -40 C and between -5.45 and 4.44 mV at 85 C,
with a standard deviation of 2.53 and 2.50 mV (1.97 and 1.80 mV with only biquad_n drawn). The samples pick codes
2 and 3 at -40 C and 4 and 5 at 85 C.

Model
-----

``model/`` writes the nodal (admittance) equations of one half of the channel and solves them with numpy at
every frequency and code (``model/nodal.py``). Each transistor enters with its PSP operating point: gm, gmb,
gds and the full charge matrix with overlap and junction capacitances, so M1 of each biquad carries gm, gmb and
gds, M2 gm and gds, and Cgs and Cgd of every device are in. The banks enter as a capacitance and a switch loss
per code, each biquad's from its extracted core as a two-port at (x, out) less the model's own SSF devices, so
its wiring, junctions and coupling are in. The buffer enters the same way, as its extracted two-port at (in, out)
less its follower and sink, which leaves its p-well, its power-down switch and its wiring. The rhigh divider of
ssf_n, the degeneration resistors of M1n and M1p with their own source nodes, the estimated wire loads between
the blocks and the 0.5 pF load complete it. The transistors' operating points come from the schematic leaves,
because the extracted blocks' devices are renumbered. The ``model`` bench (``model/bench.py``) simulates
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
     - 228.8 / 193.2
     - 175.9 / 155.5
     - 277.2 / 231.6
   * - biquad_n Q, sqrt(gm1' C1/(gm2 C2)) / 0.5 sqrt(C1/C2) / full nodal
     - 0.740 / 0.382 / 0.559
     - 0.728 / 0.380 / 0.537
     - 0.768 / 0.391 / 0.579
   * - biquad_p f0, closed form / full nodal (MHz)
     - 424.4 / 249.4
     - 373.5 / 228.0
     - 473.7 / 274.4
   * - biquad_p Q, sqrt(gm1' C1/(gm2 C2)) / 0.5 sqrt(C1/C2) / full nodal
     - 0.530 / 0.393 / 0.516
     - 0.531 / 0.387 / 0.515
     - 0.545 / 0.400 / 0.503

The full nodal figures hold every device and parasitic, each section loaded by the next, and take f0 where
the section's phase crosses -90 degrees and Q as its gain there over its low-frequency gain, as the block
benches do. The closed form leaves out the conductance and capacitance at x (the banks' bottom plates,
switches and wiring, 195.2 fF in biquad_n and 510.4 fF in biquad_p at typical, code 8, printed by the ``model``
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
     - 223.7 / 145.7 / 112.6
     - 177.5 / 116.3 / 90.2
     - 267.4 / 174.2 / 134.3
   * - Transistors' bandwidth at code 0 / 8 / 15 (MHz)
     - 229.0 / 147.1 / 113.5
     - 180.0 / 116.9 / 90.7
     - 273.2 / 175.9 / 135.2
   * - Largest bandwidth error over the 16 codes (%)
     - 2.304
     - 1.436
     - 2.124
   * - Best code, and the channel's peaking there (dB)
     - 7, 0.12
     - 3, 0.15
     - 12, 0.06
   * - Peaking of biquad_n / biquad_p / the channel at code 8 (dB)
     - 0.06 / 0.05 / 0.09
     - 0.04 / 0.03 / 0.05
     - 0.08 / 0.11 / 0.15
   * - Largest peaking over the 10 MHz gain, any code (dB)
     - 0.36
     - 0.22
     - 0.57
   * - Largest droop below the 10 MHz gain, any code (dB)
     - 0.01
     - 0.01
     - 0.01
   * - Image rejection of a 150 MHz tone's 600 MHz image, least over the codes (dB)
     - 37.1
     - 38.9
     - 33.1
   * - Image rejection at code 8 (dB)
     - 45.1
     - 43.6
     - 42.4
   * - Gain at 10 MHz, code 8 (dB)
     - -2.367
     - -2.170
     - -2.593
   * - Capacitance at x / x' per half, code 8 (fF)
     - 195.2 / 510.4
     - 211.8 / 488.0
     - 198.7 / 526.9
   * - Output noise, 1 to 150 MHz, differential, code 8 (uVrms)
     - 154.8
     - 148.9
     - 152.6

The model's largest peaking over any code (0.57 dB at fast) comes at code 0, which no corner picks. Image
rejection is 20 log10 (\|H(150 MHz)\| / \|H(600 MHz)\|), how much further the image falls below the tone at the
output than at the source, as the ``function`` row takes it from the DAC transient. The least value is at code 0,
the widest bandwidth, which no corner picks. The model's noise sums the white and flicker channel noise that PSP
reports for each device (``sid`` and ``sfl``), the thermal noise of the rhigh divider, of both followers'
degeneration, of the 50 ohm source and of the banks' switch loss, each through its transimpedance to the output.
Its 154.8 uVrms at typical lies 3.1% above the 150.25 uVrms of ``.noise``. Its largest parts at typical are the
divider (85 uV), M3n (55 uV), M3 of ssf_p (54 uV) and M1p (51 uV). The degeneration resistors add 38 uV (M1p) and
21 uV (M1n). The capacitance at x' is 510 fF at typical, over the 450 fF that the plan budgets, because 15 of
biquad_p's 22 C2 units are switched on x' (``doc/design_notes.rst``); it is listed in ``signoff/pending``.

Yield
-----

``make yield`` runs the ``model`` bench at the slow corner at -40 and at 85 C, then
``python3 -m model.yield_estimate`` with 1,000 samples and seed 1 on each. Each sample draws the threshold and
current-factor mismatch of every transistor of both halves and of the bias mirror from the kit's coefficients
(``sg13g2_moslv_mismatch.lib``: threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5% um
and 0.33% um, each over the square root of the device's area), and the area mismatch of every MIM unit (1% um,
``capacitors_mod_mismatch.lib``). The currents move through the mirrors to first order, each gm moves with its
current by the exponent that the bench measures, and the sample is trimmed to its own best code.

Figures from ``make yield`` at commit 41f561f (``build/yield/report.md``), with only biquad_n drawn and the
first bank table; ``make yield`` has not been run on the drawn channel:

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
100 of its standard deviations. The estimate does not cover the peaking row. In the 60 transistor samples of the CI run of commit 41f561f
peaking reached 0.304 dB against 0.5 dB (0.230 dB in CI with every block drawn).

Against the transistor samples of the CI run of commit 41f561f, whose circuits ``make yield`` ran on (only
biquad_n drawn): the transistors' bandwidth spans 146.70 to 153.42 MHz, against
146.69 to 153.46 MHz in the model's 1,000 samples, and their gain spans -2.551 to -2.159 dB over both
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
     - Slow (code 3)
     - Fast (code 12)
   * - IM3, 50 and 60 MHz, full scale (dBc)
     - -48 or less
     - -56.1
     - -51.7
     - -57.5
   * - IM3, 90 and 100 MHz, full scale (dBc)
     - -32 or less
     - -42.3
     - -37.3
     - -45.2
   * - IM3, 130 and 140 MHz, full scale (dBc)
     - -26 or less
     - -34.3
     - -30.0
     - -37.0
   * - IM3, 130 and 140 MHz, half scale (dBc)
     - -38 or less
     - -47.5
     - -43.5
     - -50.2
   * - Full-scale 150 MHz tone below the AC gain (dB)
     - 1.0 or less
     - 0.45
     - 0.76
     - 0.35
   * - Peak swing of M1n / M2n drain current over its bias, 130 and 140 MHz
     -
     - 1.16 / 0.26
     - 1.53 / 0.31
     - 0.97 / 0.24
   * - Peak swing of M1p / M2p drain current over its bias, 130 and 140 MHz
     -
     - 0.45 / 0.14
     - 0.43 / 0.20
     - 0.44 / 0.11

On the first release's circuit the same bench (``signoff sim`` at each corner) gave -21.2, -17.6 and -25.1 dBc at
130 and 140 MHz at typical, slow and fast, and 1.83, 2.83 and 1.23 dB of compression. The landed second release
with M1n undegenerated gave -31.5, -27.1 and -35.0 dBc and 0.65, 1.08 and 0.45 dB. IM3 is third order: from full to
half scale it falls by 13.1 to 13.6 dB, close to the 12 dB per 6 dB of a cubic. For 40 dB of spur-free range with
two tones near the band edge, back the DAC off by about 3 dB at typical and 4.5 dB at slow, from the full- and
half-scale figures, since IM3 relative to the tones falls by a little over 2 dB for every dB of back-off. At 50 and
60 MHz full scale already gives 51 dB or more. M1n's current still swings furthest, because C2's current flows
through it, most of all at slow and -40 C, where the PTAT bias gives it its least current. Its degeneration in
rhigh takes the swing at slow from 2.03 to 1.53 times its bias. The ``dac`` bench still prints ``band_edge_thd_db``
(-52.0 to -58.6 dBc) and ``band_edge_gain_db`` as records, but its harmonics fall where the filter removes them,
so no figure of linearity rests on it.

The two-tone spectrum at the slow corner is in `Plots`_.

Power-down
----------

pd high turns the channel off. bias pulls its NMOS gate line to vss and its PMOS gate line to vdd through two
kit MOS switches (2 um by 0.5 um each), one static CMOS inverter in bias gives the PMOS switch its polarity, and
one NMOS switch on each output in the buffer (2 um by 0.13 um) holds the output near vss. Every current source
of the channel is then off. The 20 uA that the iref pin keeps sinking flows through the NMOS line's filter
resistor and switch to vss and draws nothing from vdd. Internal nodes float; vcm falls
towards vss through the replica diode. With pd low, as in every bench of the specification's rows, the switches
are off, and their leakage and capacitance are in every run.

The ``power_down`` bench raises pd 20 ns into a transient from the normal operating point and averages the supply
current over 1.5 to 2 us, with the reference fed from a supply of its own so that it is excluded. The nodes left
floating discharge through devices in weak inversion, so the current still falls roughly as 1/t then, and the
figure stands above the static current: at slow it is 3.4 uA over the 100 ns after 0.5 us and 0.44 uA over the 100
ns before 2 us, and the same deck run on to 10 us gives 0.055 uA over its last 100 ns (a copy of the slow run's deck, biquad_n
extracted). The ``wake`` bench starts
from the operating point with pd high, the channel after a long power-down, drives a steady 150 mV differential
input (75 mV on each side about vcm, the THD row's peak), releases pd at 100 ns and runs 2.5 us on. It prints the
time from pd's fall until the differential output stays within 1 mV and the common mode within 10 mV of their
values over the last 300 ns, and the time each gate line takes to come within 1% of its own. Both are project rows,
from the plan's section on power-down. Extracted, from CI:

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - Supply current with pd high, reference excluded (uA)
     - 1 or less at typical, 10 or less at every corner
     - 0.353
     - 0.509
     - 2.645
   * - Output level with pd high, the higher side (mV)
     - no row
     - 0.049
     - 0.096
     - 0.213
   * - Wake-up to 1 mV differential and 10 mV common mode (ns)
     - 500 or less
     - 186.2
     - 258.0
     - 139.3
   * - Differential output within 1 mV (ns)
     - no row
     - 155.3
     - 240.2
     - 106.4
   * - Common mode within 10 mV (ns)
     - no row
     - 186.2
     - 258.0
     - 139.3
   * - NMOS gate line within 1% (ns)
     - no row
     - 170.0
     - 231.0
     - 123.6
   * - PMOS gate line within 1% (ns)
     - no row
     - 186.1
     - 262.4
     - 138.1
   * - Settled differential output, 150 mV in (mV)
     - no row
     - 114.0
     - 116.6
     - 111.1
   * - Settled output common mode (V)
     - no row
     - 0.319
     - 0.288
     - 0.326

The fast corner's power-down current is the switches' and the large devices' leakage at ff, 1.32 V and 85 C;
slow and typical are still falling when measured.

Wake-up budget
~~~~~~~~~~~~~~

After pd falls the lines recover in turn, each slewed by the current that moves it and then settling (S19 of the
design review). The budget is taken at slow and -40 C, where the PTAT reference is least. The times below are
read from the waveform of the ``wake`` run of ``make plots`` at slow on commit c4479cf, with only biquad_n drawn
and bias a schematic. With bias drawn, CI gives the lines 231.0 and 262.4 ns at slow (see the table above).

#. The NMOS line rises from about 11 mV to 0.407 V on the reference alone, 15.5 uA at -40 C. Its charge is the
   2 pF decoupling (2.1 pF at the capacitors' wcs corner) and about 430 um2 of NMOS gates, at most 2.4 pC by the
   review's estimate, so the budget gives it 155 ns of slewing. In that run it covers 90% of its swing
   92 ns after pd falls, so about 1.4 pC moved by then, and it settles through the reference diode and its
   1.4 kohm filter to within 1% at 217 ns.
#. The PMOS line starts to fall once the NMOS line turns the PMOS branch's sink on, 65 ns after pd falls. The
   sink and its diode are eight units, 80 uA at 27 C and 62 uA at -40 C, four times the reference at the same
   density, so the line's level does not move and the extra current is spent only while awake. The line falls
   0.52 V into its 2 pF decoupling and about 1,800 um2 of PMOS gates, 6 pC or more by the review's estimate,
   which the full sink current moves in about 100 ns. The sink's current rises with the NMOS line, so the line
   covers 90% of its swing at 191 ns, and it settles through its 1.4 kohm filter and the diode to within 1% at
   256 ns.
#. vcm, biquad_n's output level and every current of the channel follow the PMOS line. The common mode comes
   within 10 mV at 249 ns and the differential output within 1 mV at 226 ns.

With the first release's bias, a 20 uA PMOS branch and 5.5 kohm filters, the same bench gave 823 ns at slow,
the PMOS line settling last through its filter into gates in inversion. The trials that led to the kept bias
are in ``doc/design_notes.rst``.

.. image:: wake.png

Layout
------

Each block is drawn by its own klayout.db script with the kit's PCells (``make layout``), which reads the
block's devices from its SPICE file and the banks from the table in ``spice/make_banks.py``. ``layout/etaq.py``
then places the four blocks, biquad_n above biquad_p above the buffer and bias, and joins them with straight
wires on fixed tracks: horizontal tracks in the gaps between the rows and vertical columns beside them, with the
channel's pins at the ends of the columns on the top edge and the outputs at the bottom edge. There is no
router.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 48

   * - Block
     - Size (um)
     - Area (um2)
     - Drawing
   * - biquad_n
     - 252.5 by 224.2
     - 56,612
     - one array of 5.2 um MIM units, 174 bank units and 50 dummies on vss; M1 and M2 of both halves in a cross-quad
   * - biquad_p
     - 217.9 by 221.6
     - 48,302
     - a C1 array of 4.1 um units and a C2 array of 6.0 um units, each common-centroid with the halves
       interleaved and dummies on vss (82 bank units and 48 dummies); M1 and M2 cross-coupled over two rows
   * - buffer
     - 106.5 by 28.2
     - 3,002
     - each follower in its own 12 um isolbox p-well with its body on its source; the sinks of the halves
       interdigitated in one row
   * - bias
     - 119.7 by 81.6
     - 9,767
     - the NMOS and the PMOS mirror devices each in one interdigitated row of unit fingers with every
       device's centroid at the row's centre; the two 36 um decoupling MIMs beside them
   * - Channel
     - 287.7 by 586.0
     - 168,590
     - 358 MIM devices in all, dummies included

The sizes are the bounding boxes of the GDS files that ``make layout`` writes at commit 1c465fc, and the areas
are signoff's figures from the CI run. The wiring on each signal node comes from the blocks' extractions (``make
wiring``, which extracts each block and the flat channel and prints ``layout/wiring.py`` for the nets listed in
the Makefile), at the same commit:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Wiring (fF)
   * - biquad_n
     - outp 168.9, outn 168.8, xp 174.0, xn 169.1, xgp 16.9, xgn 13.0, inp 26.4, inn 24.2, M1n's sources
       29.9 and 29.2, M2n's gates 26.8 and 29.7
   * - biquad_p
     - outp 160.8, outn 160.8, xp 93.3, xn 93.3, xgp 25.4, xgn 28.4, inp 18.3, inn 21.2, M1p's sources 28.4
       and 29.0
   * - buffer
     - outp 41.6, outn 41.3, inp 4.2, inn 4.2
   * - bias
     - level 152.2, pgate 81.6, satgate 78.5, vcm 57.5, vbn 53.6, vbp 53.3, iref 34.2, pd 20.4,
       replicasource 17.5, flat 16.0, pdb 11.8
   * - Flat channel
     - inp 46.4, inn 39.4, firstp 208.4, firstn 206.6, secondp 173.4, secondn 173.9, outp 45.9, outn 45.3,
       vbn 261.5, vbp 524.7

Every signal node of every block carries 180 fF or less. A net of the flat channel sums the blocks' wiring on
it and the channel's own routes. The rows in ``signoff/etaq.toml`` run on the blocks' own extractions, joined
by ``spice/etaq.spice``, whose wire loads between the blocks are the flat channel's wiring on each net less
the blocks' own: 18 fF on each input, 11 fF on each of biquad_n's loop joins, 19 fF between biquad_n and
biquad_p, 9 fF between biquad_p and the buffer, 4 fF on each output, and 44 and 54 fF on vbn and vbp. The loop
rows must run there, because the flat netlist joins each biquad's xd and xg into one net (S5 of the design
review). The flat channel's own configuration, ``signoff/etaq_top.toml``, runs DRC, LVS and the AC and DAC
transient rows on its flat extraction (see `Flat channel`_).

Magic does not extract the kit's isolbox device. ``layout/isolbox_extract.py`` therefore runs Magic on the
flattened buffer and on the flattened channel and adds the schematic's isolbox instances on their nets, and
the buffer's and the flat channel's configurations name these netlists as their extraction. signoff's LVS of
these two cells cannot run, because the kit's KLayout deck that it turns to for an isolbox reads no isolbox
instance in the schematic (``signoff/pending``). ``make isolbox-lvs`` stands in: netgen matches both netlists,
less their wiring, the ties of floating pieces and the shorted dummy MIMs, with their schematics uniquely
(in the CI run). biquad_n, biquad_p and bias pass signoff's DRC and LVS. Each block's configuration holds one
row on the block alone: biquad_n's and biquad_p's f0 at code 1000, the buffer's output pole with 0.5 pF, and
bias's vcm.

Flat channel
------------

``signoff/etaq_top.toml`` holds the channel as ``layout/etaq.py`` draws it, extracted flat. In the CI run
(commit ab96435) it has no DRC error, and its extraction is ``layout/isolbox_extract.py``'s (see `Layout`_).

.. list-table::
   :header-rows: 1
   :widths: 40 16 11 11 11 11

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
   * - -3 dB bandwidth at the default code (MHz)
     - 104 to 186
     - 143.54
     - 114.39
     - 170.96
     - flat, CI
   * - Rejection of the 600 MHz image, transient (dB)
     - 36 or more
     - 43.36
     - 43.54
     - 42.00
     - flat, CI
   * - Gain of a 37.5 MHz DAC tone, transient (dB)
     - -4 to 0
     - -2.24
     -
     -
     - flat, CI

The window of the first row was set from the three corners of an earlier drawing (115.5 to 169.2 MHz) with about
10% either side, and the corners of this run lie 10% and 9% inside its two ends. The flat channel's bandwidth
at the default code lies 2.4% below the block-level run's at typical (147.07 MHz), because the flat
extraction also sees the coupling between the blocks' routes, which the estimates in ``spice/etaq.spice``
count to ground.

Plots
-----

Each plot is drawn from its run's own data by a committed script that says that it generated the file.

* ``doc/response.png``: magnitude response at all 16 codes at typical, with every block extracted
  (``plots/response.py`` on the ``trim`` run of ``make plots``).
* ``doc/dac_image.png``: spectra of the full-scale 150 MHz DAC tone and its 600 MHz image at the source and at
  the output, at typical (``plots/dac_image.py`` on the ``dac`` run of ``make plots``).
* ``doc/thd_spectrum.png``: output spectrum of the 10 MHz THD run at typical (``plots/thd_spectrum.py`` on the
  ``thd`` run of ``make plots``).
* ``doc/two_tone.png``: output spectrum of two full-scale tones at 130 and 140 MHz at the slow corner, at its
  best code (``plots/two_tone.py`` on the ``linearity`` run of ``make plots``).
* ``doc/wake.png``: outputs and gate lines after pd falls at the slow corner, with the bands that end the
  wake-up (``plots/wake.py`` on the ``wake`` run of ``make plots``), shown under `Power-down`_.
* ``doc/layout.png``: the drawn channel (``layout/plot_layout.py``, ``make layout-png``), biquad_n at the top,
  biquad_p under it, and the buffer and bias at the bottom.

.. image:: response.png
.. image:: dac_image.png
.. image:: thd_spectrum.png
.. image:: two_tone.png
.. image:: layout.png

Open items
----------

``signoff/pending`` lists what is open. The channel has no LEF abstract or xschem views yet, and the sweep of
the largest two-tone level for -40 dBc of IM3 is not built (``views``, ``spur_free_level``). signoff's LVS of
the buffer and of the flat channel cannot run on their isolbox p-wells (``buffer:lvs`` and ``etaq_top:lvs``,
both ``tool:``), and ``make isolbox-lvs`` stands in (see `Layout`_).

biquad_p's Q moves with the code, 0.70 at code 0 to 0.36 at code 15 at typical (``block_ssf_p``, schematic),
because two thirds of its C2 is switched and its switches sit on x'. The PMOS loop keeps 53.05 degrees or more at
code 0, where its margin is least (``doc/design_notes.rst``). The capacitance at x' stays over the plan's 450 fF
(``x_capacitance``), and ``make crossings`` has no Q of biquad_p at code 15 at ``fast_hot_low``
(``crossings_ssf_p``).
