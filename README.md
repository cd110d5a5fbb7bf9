# Etaq

Etaq is one differential channel of a fourth-order low-pass reconstruction filter for the I and Q baseband
paths of a qubit-control chip. It passes 150 MHz from a current-steering DAC clocked at 750 MS/s and
attenuates the DAC's images near 600 MHz. It is built from two super-source-follower (SSF) biquads and a
source-follower buffer on IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C), pseudo-differential
with no common-mode feedback. A 4-bit code trims all eight capacitor banks, so the bandwidth moves; the code is
chosen at the part's own supply and temperature (`doc/datasheet.rst`, Operating conditions). The followers of both
biquads are linearised for full-scale tones across the band by source degeneration in poly resistors: M1n in
rhigh, whose negative temperature coefficient puts the most degeneration at the cold end, and M1p in rppd.
Cryogenic behaviour lies outside the kit's models and is not claimed.

```
 iref ──► bias ──► gate lines, vcm (to the DAC's common-mode loop)
 pd ────►   │      (pd high: lines to the rails, outputs held near vss)
 inp/inn ──► biquad_n ──► biquad_p ──► buffer ──► outp/outn (0.5 pF each)
 (50 ohm)    Q 0.56       Q 0.52       isolated
             193 MHz      249 MHz      NMOS follower
                 ▲            ▲
 d[3:0] ─────────┴────────────┘ (8 banks, one shared code)
```

The f0 and Q in the diagram are the model's, at typical and code 8 in the CI run that the next section names, each
section loaded by the next and taken at -90 degrees of its own phase (`doc/datasheet.rst`). Both sections run at a low Q because the capacitance at
their x nodes adds zeros that lift the response near the band edge. They are placed so that, at the best code of
the typical, slow and fast corners, the channel peaks 0.5 dB or less over its 10 MHz gain. At wider codes it peaks
more: with fast transistors, 0.64 dB at code 0 (per-code responses of the trim bench in the CI run that the next
section names). No run has taken the channel's peaking with fast transistors at 1.08 V and -40 C.

## Results

The figures below are from the CI run of commit ab96435 started on 2026-12-23 (`bash .ci/run` in a fresh clone with
an empty HOME and the specification's folder beside it), which took 32 minutes 10 seconds on 8 cores, 24 minutes 30
seconds of it in `signoff/etaq.toml`. That is over the 30 minutes that CI aims at. The `linearity` bench at slow
takes 4 minutes 23 seconds alone on this machine, against the 2 minutes 47 seconds recorded when CI took 18 minutes
31 seconds, and the loop bench now sweeps all 16 codes (`doc/design_notes.rst`). Every transistor row of
`signoff/etaq.toml` runs the channel with each of its four blocks extracted from its layout (capacitance only) and
the wiring between the blocks estimated from the flat channel's extraction. signoff prints the command benches'
rows (trim, linearity, model) as "met on the schematic", because their leaf cells inside the drawn biquads are
listed as schematics, but those benches too run the extracted blocks. The last three rows are the flat drawn
channel's own, from `signoff/etaq_top.toml`. In that run `signoff/etaq.toml` and the configurations of biquad_n,
biquad_p and bias ended in SIGNOFF PASS, those of the buffer and the flat channel in SIGNOFF OPEN on their `tool:`
LVS rows alone (see Layout), and all five planted faults were caught. The mismatch rows hold 30 fixed-seed samples
at the slow corner at each of -40 and 85 C. `doc/datasheet.rst` gives every figure at each corner, the model's
figures and the yield estimate.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| -3 dB bandwidth at the best trim code | at least 135, at most 165 | 147.07 | MHz | typical | 147.07 | 149.72 | met on the schematic | every block extracted |
| Gain at 10 MHz at the default trim code | at least -4, at most 0 | -2.5943 | dB | fast | -2.5943 | -2.1718 | met on the schematic | every block extracted |
| Attenuation at 600 MHz below the 10 MHz gain, at the best trim code | at least 36 | 43.557 | dB | slow | 43.557 | 44.405 | met on the schematic | every block extracted |
| THD for 300 mVpp differential input at 10 MHz | at most -40 | -68.118 | dBc | fast | -78.228 | -68.118 | met | every block extracted |
| THD for 300 mVpp differential input at 10 MHz, stretch | at most -46 | -68.118 | dBc | fast | -78.228 | -68.118 | met (stretch) | every block extracted |
| Differential output noise from 1 to 150 MHz, rms | at most 300 | 150.25 | uV | typical | 150.25 | 150.25 | met | every block extracted, from .noise |
| Differential output noise from 1 to 150 MHz, rms, stretch | at most 200 | 150.25 | uV | typical | 150.25 | 150.25 | met (stretch) | every block extracted, from .noise |
| -3 dB bandwidth at the best trim code, every mismatch sample | at least 135, at most 165 | 154.05 | MHz | slow temp=85 sample 3 | 145.99 | 154.05 | met on the schematic | every block extracted |
| Gain at 10 MHz at the default trim code, every mismatch sample | at least -4, at most 0 | -2.56 | dB | slow temp=85 sample 19 | -2.56 | -2.1642 | met on the schematic | every block extracted |
| THD for 300 mVpp differential input at 10 MHz, every mismatch sample | at most -36 | -70.053 | dBc | slow temp=85 sample 19 | -79.473 | -70.053 | met | every block extracted |
| Supply current at 1.2 V, from a transient | at most 2.6 | 2.0578 | mA | typical | 2.0578 | 2.0578 | met | every block extracted |
| Phase margin of the NMOS SSF loop | at least 45 | 71.858 | deg | fast | 71.858 | 78.059 | met | every block extracted |
| Phase margin of the PMOS SSF loop | at least 45 | 53.05 | deg | fast | 53.05 | 55.505 | met | every block extracted |
| Rejection of the 600 MHz image of a 150 MHz DAC tone, transient | at least 36 | 39.653 | dB | fast | 39.653 | 42.924 | met | every block extracted |
| Gain of a 37.5 MHz DAC tone, transient | at least -4, at most 0 | -2.2909 | dB | typical | -2.2909 | -2.2909 | met | every block extracted |
| Largest error of the model's -3 dB bandwidth over the 16 trim codes | at most 5 | 2.3042 | % | typical | 1.4359 | 2.3042 | met on the schematic | model against every block extracted |
| IM3 of two full-scale tones at 50 and 60 MHz, against the weaker tone, at the best trim code | at most -48 | -51.695 | dBc | slow | -57.479 | -51.695 | met on the schematic | every block extracted |
| IM3 of two full-scale tones at 90 and 100 MHz, against the weaker tone, at the best trim code | at most -32 | -37.303 | dBc | slow | -45.225 | -37.303 | met on the schematic | every block extracted |
| IM3 of two full-scale tones at 130 and 140 MHz, against the weaker tone, at the best trim code | at most -26 | -29.968 | dBc | slow | -37.019 | -29.968 | met on the schematic | every block extracted |
| IM3 of two half-scale tones at 130 and 140 MHz, against the weaker tone, at the best trim code | at most -38 | -43.536 | dBc | slow | -50.169 | -43.536 | met on the schematic | every block extracted |
| Gain of a full-scale 150 MHz DAC tone against the AC gain at the same code, below it when positive | at least -1, at most 1 | 0.75512 | dB | slow | 0.34863 | 0.75512 | met on the schematic | every block extracted |
| Passband peaking over the 10 MHz gain at the best trim code | at most 0.5 | 0.20349 | dB | slow | 0.073563 | 0.20349 | met on the schematic | every block extracted |
| Passband peaking over the 10 MHz gain at the best trim code, every mismatch sample | at most 0.5 | 0.23001 | dB | slow temp=-40 sample 6 | 0.094367 | 0.23001 | met on the schematic | every block extracted |
| Best trim code, every corner | at least 2, at most 13 | 3 | code | slow | 3 | 12 | met on the schematic | every block extracted |
| Best trim code, every mismatch sample | at least 1, at most 14 | 2 | code | slow temp=-40 sample 6 | 2 | 5 | met on the schematic | every block extracted |
| Supply current with pd high, the 20 uA reference excluded, from a transient | at most 1 | 0.35281 | uA | typical | 0.35281 | 0.35281 | met | every block extracted |
| Supply current with pd high, the 20 uA reference excluded, from a transient, every corner | at most 10 | 2.6453 | uA | fast | 0.35281 | 2.6453 | met | every block extracted |
| Time from pd's fall until the differential output is within 1 mV and the common mode within 10 mV of their settled values | at most 500 | 257.99 | ns | slow | 139.34 | 257.99 | met | every block extracted |
| -3 dB bandwidth of the flat drawn channel at the default trim code | at least 104, at most 186 | 114.39 | MHz | slow | 114.39 | 170.96 | met | flat drawn channel, signoff/etaq_top.toml |
| Rejection of the 600 MHz image of a 150 MHz DAC tone, transient, flat drawn channel | at least 36 | 42.002 | dB | fast | 42.002 | 43.544 | met | flat drawn channel, signoff/etaq_top.toml |
| Gain of a 37.5 MHz DAC tone, transient, flat drawn channel | at least -4, at most 0 | -2.2405 | dB | typical | -2.2405 | -2.2405 | met | flat drawn channel, signoff/etaq_top.toml |

Each phase margin is the least over the 16 trim codes, because a loop's margin moves with the banks. The PMOS
loop's least falls at code 0 at every corner (54.38, 55.51 and 53.05 degrees at typical, slow and fast, against
66.06, 66.94 and 64.89 at the default code), and the NMOS loop's at code 3 at typical and slow and code 1 at fast.

Each IM3 figure is the worse of the two third-order products, in dB against the weaker of the two tones at the
output, at the corner's own best code. Each tone is 150 mVpp differential at full scale, so the pair spans the
300 mVpp full scale of the THD row. The compression row is met at slow since the degeneration of M1n, the fourth
recorded attempt (`doc/design_notes.rst`), and the lower wiring at x of the redrawn biquad_n. On the first
release's circuit the same bench gave 2.83 dB there (`signoff sim signoff/etaq.toml linearity --corner slow`).

### Output offset

No row holds the output offset, which becomes LO leakage after the mixer. The trim bench prints the
differential output at rest at the default code (`offset_mv`), and the same CI run gives these figures over
its mismatch samples:

| Condition | Samples | Least (mV) | Greatest (mV) | Mean (mV) | Standard deviation (mV) |
|---|---|---|---|---|---|
| slow, 1.08 V, -40 C | 30 | -5.55 | 4.82 | -0.43 | 2.53 |
| slow, 1.08 V, 85 C | 30 | -5.45 | 4.44 | -0.42 | 2.50 |

### Layout

Each block is drawn by its own klayout.db script with the kit's PCells (`layout/biquad_n.py`,
`layout/biquad_p.py`, `layout/buffer.py`, `layout/bias.py`), which reads its devices from its SPICE file and the
banks from the table in `spice/make_banks.py`. `layout/etaq.py` places the four blocks and joins them with
straight wires on fixed tracks, and `make layout` runs them all into `build/gds/`. The channel measures 287.7 by
586.0 um and holds 358 MIM devices with the dummies. Every signal node of every block carries 180 fF of wiring
or less; `make wiring` extracts each block and the flat channel and prints the wiring on their signal nodes, and
`doc/datasheet.rst` gives the figures. The banks' MIM arrays are common-centroid with the halves interleaved and
their dummies on vss, and the matched devices of the halves are placed as cross-quads or interdigitated rows.

Magic does not extract the buffer's isolbox p-wells, so `layout/isolbox_extract.py` extracts the buffer and the
flat channel with Magic and adds the isolbox instances of the schematic, and their configurations name that
netlist as the extraction. signoff's LVS of those two cells cannot run (`tool:` rows in `signoff/pending`), and
`make isolbox-lvs`, which CI runs, matches both netlists with their schematics in netgen instead.

![Etaq layout](doc/layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| inp, inn | input | Differential input from the DAC, 300 mVpp differential full scale, common mode at vcm |
| outp, outn | output | Differential output near 0.3 V common mode, 0.5 pF load on each side |
| iref | input | Reference current, 20 uA at 27 C, proportional to absolute temperature, sunk by the pin |
| vcm | output | Input common-mode reference for the DAC's common-mode loop, 1 uA load at most |
| d3..d0 | input | Trim code, static CMOS levels, active high, default 1000 |
| pd | input | Power-down, static CMOS level, active high, default low: every current source off, outputs held near vss |

## Getting started

You need ngspice 45, KLayout, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with pip, and
`signoff`, the project's sign-off tool. `signoff` is needed to run and judge the benches: its last line is the
verdict, and only `SIGNOFF PASS` is signed off. The two commands below install the Python packages they use
(numpy, scipy, matplotlib and pytest, from `requirements.txt`).

| Command | What it does |
|---|---|
| `make sim` | Draws the channel and simulates it at the typical corner with every block extracted: the trim search over all 16 codes (AC) and the DAC transient |
| `make test` | Runs the tests of the measurement code, the model and the plot scripts |
| `make blocks` | Runs every block bench on the schematic at typical, slow, fast and slow at 85 C, and prints its operating margins |
| `make layout` | Draws the four blocks and the channel into `build/gds/`, and extracts the buffer and the flat channel with `layout/isolbox_extract.py` |
| `make isolbox-lvs` | Matches the own extractions of the buffer and the flat channel with their schematics in netgen |
| `make wiring` | Extracts each block and the flat channel and prints the wiring on their signal nodes |
| `make crossings` | Runs every block bench at the corner crossings from `crossings/etaq_crossings.toml`, outside CI (`doc/crossings.rst`) |
| `make signoff` | Runs `signoff run` on each block's configuration (DRC, LVS, extraction, one row), on `signoff/etaq_top.toml` (the flat channel) and on `signoff/etaq.toml` (every row at every corner and in mismatch, and the planted faults) |
| `make yield` | Runs the model bench at the slow corner at -40 and 85 C and the model's 1,000-sample yield estimate, into `build/yield/report.md` |
| `make plots` | Simulates the trim, DAC and THD benches at typical and the linearity and wake benches at slow, and draws the datasheet's plots into `doc/` |

CI runs `bash .ci/run`, which calls `make test`, `make blocks`, `make layout` and `make isolbox-lvs`, prints
`signoff/pending`, and then runs `signoff run` whole on every configuration in `signoff/`.

## Sign-off

`signoff` judges the benches against the specification's locked rows at the typical, slow and fast corners,
with 30 fixed-seed mismatch samples at the slow corner at -40 and 85 C. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which also lists the parts that are not built yet and the plan's own figures that are not met. Besides the locked
rows, `signoff/etaq.toml` holds the project's rows for IM3, compression and passband peaking at every corner, and
peaking in every mismatch sample. Their limits come from the plan's estimate at the slow corner and ease no locked
row. It also holds the project's power-down rows from the plan: the current with pd high (1 uA or less at typical,
10 uA or less at every corner) and the wake-up after pd falls (500 ns or less at every corner). Etaq's only logic
is the one inverter that drives the power-down switches, which the power-down and wake-up benches run at
transistor level, so no logic bench, reset test or OpenROAD flow is owed.

## Design

The circuit is hand-written SPICE, one block a file under `spice/`: the leaf cells `bias`, `ssf_n`, `ssf_p`,
`bank_n_c1`, `bank_n_c2`, `bank_p_c1`, `bank_p_c2` and `buffer`, and the levels `biquad_n`, `biquad_p` and
`etaq`, which only connect leaves. `spice/make_banks.py` writes the eight bank files from one table. The
testbenches are plain ngspice decks under `benches/`, except the trim search (`etaq/trim.py`), the two-tone
linearity bench (`etaq/linearity.py`) and the model (`model/bench.py`), which are command benches. The linearity
bench finds its own best code as the trim search does, then runs five DAC-stepped transients at that code (two
full-scale tones at 50 and 60, 90 and 100, and 130 and 140 MHz, the last pair at half scale, and a full-scale
150 MHz tone). It prints IM3, compression, and the drain-current swing of M1 and M2 of each section. The
`power_down` deck raises pd in a transient and averages the supply current with the reference fed from a supply
of its own, and the `wake` deck releases pd after a long power-down with a steady differential input and hands
its waveform to `python3 -m etaq.post wake`, which finds when the outputs stay within their bands. Every other
deck holds pd low through the channel fixture `benches/channel.inc`. The model in `model/` writes the nodal
equations of the channel
with parameters from block simulations at the same corner, and gives the bandwidth at every code, the closed-form
omega0 and Q of each biquad, the peaking of each section and of the channel, image rejection, output noise and a
1,000-sample yield estimate (`model/yield_estimate.py`). `python3 -m model.place` scales the banks of both
biquads over a grid and prints the channel's best code, peaking and attenuation for each choice, which is how
the sections were placed. `doc/datasheet.rst` gives every figure with its source and run,
`doc/design_review.rst` keeps the review findings and where each one stands, and `doc/design_notes.rst` keeps the
design failures met so far with their causes and fixes.

Five planted faults, each a patch under `tests/faults/` whose first lines say that it is a deliberate test bug,
check that the sign-off catches a designer's slip: the LSB unit of bank_n_c1 drawn in neither half (LVS,
`signoff/biquad_n.toml`), the dummies' top plates of biquad_p left off vss (LVS, `signoff/biquad_p.toml`), and in
`signoff/etaq.toml` biquad_p's C2 bank with a digit too many in its fixed part (the bandwidth row), biquad_p's two
gate lines swapped at its instance (the supply current row), and bias's PMOS-line switch driven by pd instead of
the inverter's output (the power-down current row). The faults that change a drawn block's netlist or bank table
draw the layout again. The CI run above catches all five.
