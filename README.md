# Etaq

Etaq is one differential channel of a fourth-order low-pass reconstruction filter for the I and Q baseband
paths of a qubit-control chip. It passes 150 MHz from a current-steering DAC clocked at 750 MS/s and
attenuates the DAC's images near 600 MHz. It is built from two super-source-follower (SSF) biquads and a
source-follower buffer on IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C), pseudo-differential
with no common-mode feedback. A 4-bit code trims every filter capacitor by the same ratio, so the bandwidth
moves and the pole quality factors stay nearly put (biquad_p's drifts, `q_over_codes` in `signoff/pending`). Cryogenic behaviour lies outside the kit's models and is not claimed.

```
 iref ──► bias ──► gate lines, vcm (to the DAC's common-mode loop)
                │
 inp/inn ──► biquad_n ──► biquad_p ──► buffer ──► outp/outn (0.5 pF each)
 (50 ohm)    Q 0.71       Q 0.80       isolated
             165 MHz      178 MHz      NMOS follower
                 ▲            ▲
 d[3:0] ─────────┴────────────┘ (8 banks, one shared code)
```

The Q and f0 in the diagram are the plan's targets. The model's figures for the built channel (typical, code 8:
biquad_n 156.5 MHz and Q 0.67, biquad_p 166.3 MHz and Q 0.80, each loaded by the next stage) are in
`doc/datasheet.rst`.

## Results

The figures below are from the CI run of commit 51e08ac on 2026-12-22 (`bash .ci/run` in a fresh clone with an
empty HOME and the specification's folder beside it), which ended in SIGNOFF PASS for both `signoff/biquad_n.toml`
and `signoff/etaq.toml`. Every transistor row runs the channel with biquad_n extracted from its layout (Magic,
capacitance only) and the other blocks as schematics with estimated wire loads. `signoff` prints such mixed runs
as "met on the schematic", because not every block is drawn. The mismatch rows hold 30 fixed-seed samples at the
slow corner at each of -40 and 85 C. The model's row compares the model's bandwidth with the same extracted
channel's at all 16 codes. The whole CI run took 9 minutes 39 seconds on 8 cores with the machine otherwise
idle, 8 minutes 52 seconds of it in the sign-off of `signoff/etaq.toml`, whose two planted faults reuse its
clean run. The CI run of commit 85fa523 gave the same figures in 11 minutes 34 seconds. `doc/datasheet.rst` gives every figure at each corner, the model's figures and the yield estimate.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| -3 dB bandwidth at the best trim code | at least 135, at most 165 | 152.2 | MHz | slow | 149.82 | 152.2 | met | biquad_n extracted, other blocks schematic |
| Gain at 10 MHz at the default trim code | at least -4, at most 0 | -2.538 | dB | fast | -2.538 | -2.1323 | met | biquad_n extracted, other blocks schematic |
| Attenuation at 600 MHz below the 10 MHz gain, at the best trim code | at least 36 | 47.427 | dB | slow | 47.427 | 50.105 | met | biquad_n extracted, other blocks schematic |
| THD for 300 mVpp differential input at 10 MHz | at most -40 | -70.166 | dBc | fast | -78.273 | -70.166 | met | biquad_n extracted, other blocks schematic |
| THD for 300 mVpp differential input at 10 MHz, stretch | at most -46 | -70.166 | dBc | fast | -78.273 | -70.166 | met (stretch) | biquad_n extracted, other blocks schematic |
| Differential output noise from 1 to 150 MHz, rms | at most 300 | 153.75 | uV | typical | 153.75 | 153.75 | met | biquad_n extracted, other blocks schematic, from .noise |
| Differential output noise from 1 to 150 MHz, rms, stretch | at most 200 | 153.75 | uV | typical | 153.75 | 153.75 | met (stretch) | biquad_n extracted, other blocks schematic, from .noise |
| -3 dB bandwidth at the best trim code, every mismatch sample | at least 135, at most 165 | 153.26 | MHz | slow temp=-40 sample 17 | 146.94 | 153.26 | met | biquad_n extracted, other blocks schematic |
| Gain at 10 MHz at the default trim code, every mismatch sample | at least -4, at most 0 | -2.4914 | dB | slow temp=85 sample 1 | -2.4914 | -2.1204 | met | biquad_n extracted, other blocks schematic |
| THD for 300 mVpp differential input at 10 MHz, every mismatch sample | at most -36 | -71.243 | dBc | slow temp=85 sample 23 | -79.648 | -71.243 | met | biquad_n extracted, other blocks schematic |
| Supply current at 1.2 V, from a transient | at most 2.6 | 1.6805 | mA | typical | 1.6805 | 1.6805 | met | biquad_n extracted, other blocks schematic |
| Phase margin of the NMOS SSF loop | at least 45 | 62.346 | deg | slow | 62.346 | 66.95 | met | biquad_n extracted, other blocks schematic |
| Phase margin of the PMOS SSF loop | at least 45 | 53.771 | deg | fast | 53.771 | 54.649 | met | biquad_n extracted, other blocks schematic |
| Rejection of the 600 MHz image of a 150 MHz DAC tone, transient | at least 36 | 42.41 | dB | slow | 42.41 | 43.826 | met | biquad_n extracted, other blocks schematic |
| Gain of a 37.5 MHz DAC tone, transient | at least -4, at most 0 | -1.9213 | dB | typical | -1.9213 | -1.9213 | met | biquad_n extracted, other blocks schematic |
| Largest error of the model's -3 dB bandwidth over the 16 trim codes | at most 5 | 0.40164 | % | slow | 0.3325 | 0.40164 | met | model against biquad_n extracted, other blocks schematic |

### Output offset

No row holds the output offset, which becomes LO leakage after the mixer. The trim bench prints the
differential output at rest at the default code (`offset_mv`), and the same CI run gives these figures over
its mismatch samples:

| Condition | Samples | Least (mV) | Greatest (mV) | Mean (mV) | Standard deviation (mV) |
|---|---|---|---|---|---|
| slow, 1.08 V, -40 C | 30 | -4.09 | 3.93 | 0.37 | 1.95 |
| slow, 1.08 V, 85 C | 30 | -4.29 | 4.41 | 0.56 | 1.96 |

### Layout

biquad_n and its four trim banks are drawn by `layout/biquad_n.py` with the kit's PCells (`make layout`, which
writes `build/gds/biquad_n.gds`). All 182 MIM units of the banks sit in one array of 16 by 15 with a ring of 58
dummy units, each bank common-centroid and the two halves interleaved, and M1 and M2 of the two halves sit in
one common-centroid row. The core measures 246 by 140 um (34,391 um2). In the CI run above it has no DRC
error, matches its schematic in LVS, and extracts in a few seconds. A planted layout fault (one LSB unit of
bank_n_c1 left off its switch in each half) is caught by LVS. `doc/layout.png` is generated from the GDS by
`layout/plot_layout.py` (`make layout-png`).

![biquad_n layout](doc/layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| inp, inn | input | Differential input from the DAC, 300 mVpp differential full scale, common mode at vcm |
| outp, outn | output | Differential output near 0.3 V common mode, 0.5 pF load on each side |
| iref | input | Reference current, 20 uA at 27 C, proportional to absolute temperature, sunk by the pin |
| vcm | output | Input common-mode reference for the DAC's common-mode loop, 1 uA load at most |
| d3..d0 | input | Trim code, static CMOS levels, active high, default 1000 |

## Getting started

You need ngspice 45, KLayout, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with pip, and
`signoff`, the project's sign-off tool. `signoff` is needed to run and judge the benches: its last line is the
verdict, and only `SIGNOFF PASS` is signed off. The two commands below install the Python packages they use
(numpy, scipy, matplotlib and pytest, from `requirements.txt`).

| Command | What it does |
|---|---|
| `make sim` | Draws biquad_n and simulates the whole channel at the typical corner with biquad_n extracted: the trim search over all 16 codes (AC) and the DAC transient |
| `make test` | Runs the tests of the measurement code, the model and the plot scripts |
| `make blocks` | Runs every block bench on the schematic at typical, slow, fast and slow at 85 C, and prints its operating margins |
| `make layout` | Draws biquad_n into `build/gds/biquad_n.gds` |
| `make crossings` | Runs every block bench at the corner crossings from `crossings/etaq_crossings.toml`, outside CI (`doc/crossings.rst`) |
| `make signoff` | Runs `signoff run` on `signoff/biquad_n.toml` (DRC, LVS, extraction) and `signoff/etaq.toml` (every row at every corner and in mismatch, and the planted faults) |
| `make yield` | Runs the model bench at the slow corner at -40 and 85 C and the model's 1,000-sample yield estimate, into `build/yield/report.md` |
| `make plots` | Simulates the trim, DAC and THD benches at typical and draws the datasheet's plots into `doc/` |

CI runs `bash .ci/run`, which calls `make test`, `make blocks` and `make layout`, prints `signoff/pending`, and then
runs `signoff run` whole on every configuration in `signoff/`.

## Sign-off

`signoff` judges the benches against the specification's locked rows at the typical, slow and fast corners,
with 30 fixed-seed mismatch samples at the slow corner at -40 and 85 C. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which also lists the parts of the specification that are not built yet. Etaq has no logic, so no logic bench,
reset test or OpenROAD flow is owed.

## Design

The circuit is hand-written SPICE, one block a file under `spice/`: the leaf cells `bias`, `ssf_n`, `ssf_p`,
`bank_n_c1`, `bank_n_c2`, `bank_p_c1`, `bank_p_c2` and `buffer`, and the levels `biquad_n`, `biquad_p` and
`etaq`, which only connect leaves. `spice/make_banks.py` writes the eight bank files from one table. The
testbenches are plain ngspice decks under `benches/`, except the trim search (`etaq/trim.py`) and the model
(`model/bench.py`), which are command benches. The model in `model/` writes the nodal equations of the channel
with parameters from block simulations at the same corner, and gives the bandwidth at every code, the closed-form
omega0 and Q of each biquad, ripple, image rejection, output noise and a 1,000-sample yield estimate
(`model/yield_estimate.py`). `doc/datasheet.rst` gives every figure with its source and run,
`doc/design_review.rst` keeps the review findings and where each one stands, and `doc/design_notes.rst` keeps the
design failures met so far with their causes and fixes.

Three planted faults, each a patch under `tests/faults/` whose first lines say that it is a deliberate test bug,
check that the sign-off catches a designer's slip: a bank_n_c1 unit of the layout left off its switch (LVS,
`signoff/biquad_n.toml`), biquad_p's C2 bank with a dropped digit in its fixed part (the PMOS phase margin row,
40.0 degrees at typical), and biquad_p's two gate lines swapped at its instance (the supply current row, 5.46 mA),
both in `signoff/etaq.toml`. The CI run above catches all three. The dropped digit moves the model too: on a
patched copy, `signoff sim signoff/etaq.toml model --corner typical` gives biquad_p a closed-form Q of 1.39
instead of 0.85 and the channel 182.7 MHz instead of 144.8 MHz at code 8.
