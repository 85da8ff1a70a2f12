# Bistune datasheet

Trimmable 2.4 GHz ISM low-noise amplifier on IHP SG13G2 (sg13_lv MOS, 1.2 V, 1.14 to 1.26 V, -40 to 85 C).
A single-ended cascode with inductive source degeneration; a 4-bit binary MIM bank from gate to source,
set by four static pins, re-centres the input match. The code of a part is chosen in production from an
S11 sweep of all 16 codes: the code whose worst S11 over 2.40 to 2.48 GHz is least (`model/trim.py`).

Every figure below names its run and says where it comes from: **extracted** (the drawn core's extracted
netlist, capacitance only, on the board of `benches/board.spice`), **schematic**, or **model**
(`model/lna.py`). Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C, passives bcs), ff_cold (1.26 V, -40 C,
passives wcs), ss_cold (1.14 V, -40 C, passives wcs).

## Pins

| pin | function | level |
|---|---|---|
| RFIN | RF input, pad side of the on-chip 3.3 pF DC block | 0 V DC outside, AC only |
| SRC | source of the input transistor, to the Ls bond wire | about 0 V DC |
| OUT | cascode drain: load coil to VDD, mixer input | VDD DC |
| IREF | reference current into the bias replica | 200 uA |
| T3..T0 | trim code, binary, T3 the MSB; a higher code lowers the match frequency | static CMOS, 0 or VDD |
| VDD, VSS | supply and ground | 1.2 V |

## Integration

| part | value |
|---|---|
| Lg | 10.8 nH, Q 30, off-chip, from the 50 ohm source to the RFIN pad |
| Ls | 1.4 nH, Q 20, a bond wire from the SRC pad to the board's ground |
| Ld | 10 nH, Q 8, from the die's VDD to OUT |
| package | one bond wire on VDD and two on VSS, 1 nH each, Q 20 at 2.44 GHz; the VSS wires side by side, coupling 0.3 |
| pads | five: RFIN, SRC, VDD and two for VSS (50 fF estimated on RFIN and SRC); the second VSS pad is beside the first and is not part of the core |
| reference current | 200 uA into IREF |
| load | the mixer input, 100 fF |
| trim pins | static CMOS, 0 or VDD |

S-parameters of the extracted core on this board, for each corner and code, are written by `make
touchstone` into `build/touchstone/CORNER/bistune_codeNN.s2p` (2.00 to 2.80 GHz; port 1 at the source
side of Lg, port 2 at OUT, 50 ohm, behind a DC block, with the mixer load in place); they are not committed.

## Results at every corner (extracted)

Rows of the specification from `.ci/run` on a clean clone of commit e5d2e29, 2026-12-24 (`signoff run
signoff/bistune.toml`); per-corner curves from `make datasheet` of the same commit, generated into
`doc/datasheet_curves.md`. RF figures at the picked code unless named.

| figure | limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| picked code | | 7 | 8 | 6 | 5 |
| S11 worst in band, untrimmed (code 8) | | -19.6 dB | -17.2 dB | -18.9 dB | -15.1 dB |
| S11 worst in band, trimmed | at most -10 dB | -19.7 dB | -17.2 dB | -20.0 dB | -15.7 dB |
| gain at 2.44 GHz | at least 12 dB | 17.0 dB | 15.4 dB | 18.2 dB | 17.7 dB |
| NF at 2.44 GHz | at most 3.5 dB | 1.50 dB | 1.98 dB | 1.14 dB | 1.23 dB |
| NF at code 0 | | 1.31 dB | 1.68 dB | 1.02 dB | 1.09 dB |
| mu, 0.1 to 10 GHz, all codes | above 1 | 1.65 at 0.53 GHz | 1.64 at 0.53 GHz | 1.68 at 0.56 GHz | 1.67 at 0.56 GHz |
| function: gain after power-up, mid-code | at least 12 dB | 16.8 dB | 15.4 dB | 17.8 dB | 17.0 dB |

At tt only (CI run of e5d2e29): IIP3 -3.9 dBm (at least -12), supply plus reference current 6.10 mA (at
most 12); the core alone (`signoff/bistune_core.toml`) 6.10 mA. Both stretch rows are met: NF 1.50 dB at tt
(at most 2.5 dB) and S11 at mid-code -19.6 dB.

Trim steps at tt over 10 fixed-seed mismatch samples (extracted, CI run of e5d2e29): 12.4 to 16.1 MHz
(limits 10 to 40 MHz).

Crossings (outside CI, `make crossings`, commit e5d2e29, `doc/crossings.md`): on the extracted core every
row holds at slow-cold with bcs passives, fast-hot at 1.14 V, ss with wcs and ff with bcs passives, the
stretch rows too; codes 5 to 10, S11 in band at most -14.9 dB (x_ss_hot_wcs), NF at most 1.86 dB; the 10
mismatch samples at tt all pick code 7.

## Curves (extracted, `make datasheet`, commit e5d2e29)

![S11](s11.png)
![NF and gain](nf_gain.png)
![mu](mu.png)
![trim staircase](trim.png)

## The model against ngspice

The model (`model/lna.py`) takes gm, Ct, C_M, R_g, R_sw and G_sh per code from block simulations of the
extracted core at each corner (the `model` bench), and gives F = 1 + (T/T0)[(R_Lg + R_g + R_sw)/Rs +
G_sh |Zs'|^2/Rs] + k (T/T0)(w0/wT) with k = 1.5762 fitted once at tt. Figures of the `model` bench
(`model.*`) in the CI run of commit e5d2e29 on a clean clone, 2026-12-24:

| corner | code | NF, model | NF, extracted (.noise) | difference (limit 0.4 dB) | S11 worst in band, model | model's own pick | gm (model input) | Ct (model input) |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 1.504 dB | 1.504 dB | 0.000 dB (k fitted here) | -16.6 dB | 10 | 39.9 mS | 294 fF |
| ss_hot | 8 | 1.902 dB | 1.982 dB | 0.080 dB | -19.8 dB | 10 | 33.3 mS | 292 fF |
| ff_cold | 6 | 1.160 dB | 1.142 dB | 0.018 dB | -15.7 dB | 9 | 44.5 mS | 297 fF |
| ss_cold | 5 | 1.244 dB | 1.228 dB | 0.016 dB | -18.6 dB | 7 | 38.4 mS | 281 fF |

The model's S11 sits the die on an ideal supply and ground: without the package's ground wires it
predicts a better match and picks 2 to 3 codes higher than the production sweep on the board; the code is
always taken from the sweep (`doc/failures.md`, "Model").

## Where the noise comes from

`doc/noise_contributors.md` splits the output noise at 2.44 GHz by group of devices, from .noise on the
extracted core at the picked code (`make noise-table`, commit 6648869, the same core and board as e5d2e29).
Beside it, the model's terms of F - 1 at the same corners and codes, from the figures of the `model` bench in
the CI run of e5d2e29 (the gate shunt is what remains of F - 1 once the others are taken, since the model's NF
is fitted at tt and within 0.08 dB at ss_hot):

| term of F - 1 | model, tt (code 7) | model, ss_hot (code 8) | .noise groups that make it, tt | ss_hot |
|---|---|---|---|---|
| Lg, (T/T0) R_Lg/Rs | 0.114 | 0.136 | Lg 0.114 | 0.136 |
| gate resistance, (T/T0) R_g/Rs | 0.025 | 0.035 | M1 gate resistance 0.005 | 0.006 |
| switches, (T/T0) R_sw/Rs | 0.057 | 0.086 | bank switches 0.024 | 0.034 |
| gate shunt, (T/T0) G_sh abs(Zs')^2/Rs | 0.033 (G_sh 41.7 uS) | 0.031 (G_sh 33.0 uS) | Rb, holds, rhigh 0.028 (48 uS) | 0.026 (40 uS) |
| channel, k (T/T0) w0/wT | 0.184 | 0.262 | M1 channel and substrate 0.067, M2 0.016, Rq 0.109, decap damping 0.034, Ls 0.007, Ld 0.007 | 0.103, 0.026, 0.174, 0.049, 0.009, 0.011 |

The model's R_g and R_sw are two-port resistances, larger than the noise that the gate and the switches
make, and its channel term, fitted once with k, carries what the model has no term for: Rq alone is about a
quarter of F - 1. The holds of the off units make the largest shunt at the gate after Rb.
