# Etaq

Etaq is one differential channel of a fourth-order low-pass reconstruction filter for the I and Q baseband
paths of a qubit-control chip. It passes 150 MHz from a current-steering DAC clocked at 750 MS/s and
attenuates the DAC's images near 600 MHz. It is built from two super-source-follower (SSF) biquads and a
source-follower buffer on IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C), pseudo-differential
with no common-mode feedback. A 4-bit code trims every filter capacitor by the same ratio, so the bandwidth
moves and the pole quality factors stay put. Cryogenic behaviour lies outside the kit's models and is not claimed.

```
 iref ──► bias ──► gate lines, vcm (to the DAC's common-mode loop)
                │
 inp/inn ──► biquad_n ──► biquad_p ──► buffer ──► outp/outn (0.5 pF each)
 (50 ohm)    Q 0.71       Q 0.80       isolated
             165 MHz      178 MHz      NMOS follower
                 ▲            ▲
 d[3:0] ─────────┴────────────┘ (8 banks, one shared code)
```

## Results

All figures come from the schematic, because no block is drawn yet. They are from the CI run of commit 79b43c5 on 2026-12-22 (`bash .ci/run` in a fresh clone, `signoff run signoff/etaq.toml`, verdict SIGNOFF OPEN). The mismatch rows hold 30 fixed-seed samples at the slow corner at each of -40 and 85 C. The model is not built yet, so model_agreement is not measured. That CI run took 6 minutes 4 seconds on 8 cores, 5 minutes of it in the sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth at the best trim code | at least 135, at most 165 | 152.33 | MHz | fast | 150.2 | 152.33 | met on the schematic |
| Gain at 10 MHz at the default trim code | at least -4, at most 0 | -2.4348 | dB | fast | -2.4348 | -2.0667 | met on the schematic |
| Attenuation at 600 MHz below the 10 MHz gain, at the best trim code | at least 36 | 50.443 | dB | fast | 50.443 | 53.053 | met on the schematic |
| THD for 300 mVpp differential input at 10 MHz | at most -40 | -55.252 | dBc | slow | -59.951 | -55.252 | met on the schematic |
| THD for 300 mVpp differential input at 10 MHz, stretch | at most -46 | -55.252 | dBc | slow | -59.951 | -55.252 | met on the schematic (stretch) |
| Differential output noise from 1 to 150 MHz, rms | at most 300 | 144.48 | uV | typical | 144.48 | 144.48 | met on the schematic |
| Differential output noise from 1 to 150 MHz, rms, stretch | at most 200 | 144.48 | uV | typical | 144.48 | 144.48 | met on the schematic (stretch) |
| -3 dB bandwidth at the best trim code, every mismatch sample | at least 135, at most 165 | 146.14 | MHz | slow temp=-40 sample 13 | 146.14 | 153.61 | met on the schematic |
| Gain at 10 MHz at the default trim code, every mismatch sample | at least -4, at most 0 | -2.4635 | dB | slow temp=85 sample 21 | -2.4635 | -2.0531 | met on the schematic |
| THD for 300 mVpp differential input at 10 MHz, every mismatch sample | at most -36 | -52.65 | dBc | slow temp=-40 sample 4 | -58.975 | -52.65 | met on the schematic |
| Supply current at 1.2 V, from a transient | at most 2.6 | 1.5852 | mA | typical | 1.5852 | 1.5852 | met on the schematic |
| Phase margin of the NMOS SSF loop | at least 45 | 65.108 | deg | typical | 65.108 | 65.859 | met on the schematic |
| Phase margin of the PMOS SSF loop | at least 45 | 53.791 | deg | fast | 53.791 | 54.897 | met on the schematic |
| Rejection of the 600 MHz image of a 150 MHz DAC tone, transient | at least 36 | 46.713 | dB | fast | 46.713 | 48.734 | met on the schematic |
| Gain of a 37.5 MHz DAC tone, transient | at least -4, at most 0 | -2.0443 | dB | typical | -2.0443 | -2.0443 | met on the schematic |
| Largest error of the model's -3 dB bandwidth over the 16 trim codes | at most 5 |  | % |  |  |  | not measured |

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
`signoff`, the project's sign-off tool. The two commands below install the Python packages they use.

| Command | What it does |
|---|---|
| `make sim` | Simulates the whole channel at the typical corner: the trim search over all 16 codes (AC) and the DAC transient |
| `make test` | Runs the tests of the measurement code |
| `make blocks` | Runs every block bench at typical, slow, fast and slow at 85 C, and prints its operating margins |
| `make signoff` | Runs `signoff run signoff/etaq.toml`, every row at every corner and in mismatch |

CI runs `bash .ci/run`, which calls `make test` and `make blocks`, prints `signoff/pending`, and then runs the
sign-off whole.

## Sign-off

`signoff` judges the benches against the specification's locked rows at the typical, slow and fast corners,
with 30 fixed-seed mismatch samples at the slow corner at -40 and 85 C. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which also lists the parts of the specification that are not built yet. Etaq has no logic, so no logic bench,
reset test or digital flow applies to it.

## Design

The circuit is hand-written SPICE, one block a file under `spice/`: the leaf cells `bias`, `ssf_n`, `ssf_p`,
`bank_n_c1`, `bank_n_c2`, `bank_p_c1`, `bank_p_c2` and `buffer`, and the levels `biquad_n`, `biquad_p` and
`etaq`, which only connect leaves. The testbenches are plain ngspice decks under `benches/`, except the trim
search, which is a command bench (`etaq/trim.py`). `doc/design_review.rst` keeps the review findings and where
each one stands, and `doc/design_notes.rst` keeps the design failures met so far with their causes and fixes.
