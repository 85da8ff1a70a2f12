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
| Lg | 8.7 nH, Q 30, off-chip, from the 50 ohm source to the RFIN pad |
| Ls | 1.6 nH, Q 20, a bond wire from the SRC pad to the board's ground |
| Ld | 10 nH, Q 8, from the die's VDD to OUT |
| package | one bond wire on VDD and one on VSS, 1 nH each, Q 20 at 2.44 GHz, no coupling |
| pads | four: RFIN, SRC, VDD, VSS (50 fF estimated on RFIN and SRC) |
| reference current | 200 uA into IREF |
| load | the mixer input, 100 fF |
| trim pins | static CMOS, 0 or VDD |

S-parameters of the extracted core on this board, for each corner and code, are written by `make
touchstone` into `build/touchstone/CORNER/bistune_codeNN.s2p` (2.00 to 2.80 GHz; port 1 at the source
side of Lg, port 2 at OUT, 50 ohm, behind a DC block, with the mixer load in place); they are not committed.

## Results at every corner (extracted)

Rows of the specification from `.ci/run` on a clean clone of commit bca042b, 2026-12-24 (`signoff run
signoff/bistune.toml`); per-corner curves from `make datasheet` of commit 421473a (same core and board),
generated into `doc/datasheet_curves.md`. RF figures at the picked code unless named.

| figure | limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| picked code | | 8 | 9 | 7 | 5 |
| S11 worst in band, untrimmed (code 8) | | -14.3 dB | -12.8 dB | -14.2 dB | -10.9 dB |
| S11 worst in band, trimmed | at most -10 dB | -14.3 dB | -12.8 dB | -14.3 dB | -11.2 dB |
| gain at 2.44 GHz | at least 12 dB | 14.3 dB | 12.8 dB | 15.3 dB | 14.7 dB |
| NF at 2.44 GHz | at most 3.5 dB | 2.61 dB | 3.35 dB | 2.08 dB | 2.32 dB |
| mu, 0.1 to 10 GHz, all codes | above 1 | 1.28 at 0.56 GHz | 1.28 at 0.56 GHz | 1.31 at 0.60 GHz | 1.30 at 0.60 GHz |
| function: gain after power-up, mid-code | at least 12 dB | 14.3 dB | 12.9 dB | 15.0 dB | 13.9 dB |

At tt only (CI run of bca042b): IIP3 -5.3 dBm (at least -12), supply plus reference current 7.84 mA (at
most 12); the core alone (`signoff/bistune_core.toml`) 7.84 mA. The NF stretch row (at most 2.5 dB at tt)
is missed at 2.61 dB; the mid-code S11 stretch row is met at -14.3 dB.

Trim steps at tt over 10 fixed-seed mismatch samples (extracted, CI run of bca042b): 15.6 to 18.8 MHz
(limits 10 to 40 MHz); the code-8 S11 minimum lies at 2366 to 2373 MHz.

Crossings (outside CI, `make crossings`, commit bca042b, `doc/crossings.md`): on the extracted core every
row holds at slow-cold with bcs passives, fast-hot at 1.14 V, ss with wcs and ff with bcs passives; codes
5 to 12; the 10 mismatch samples at tt all pick code 8.

## Curves (extracted, `make datasheet`, commit 421473a)

![S11](s11.png)
![NF and gain](nf_gain.png)
![mu](mu.png)
![trim staircase](trim.png)

## The model against ngspice

The model (`model/lna.py`) takes gm, Ct, C_M, R_g, R_sw and G_sh per code from block simulations of the
extracted core at each corner (the `model` bench), and gives F = 1 + (T/T0)[(R_Lg + R_g + R_sw)/Rs +
G_sh |Zs'|^2/Rs] + k (T/T0)(w0/wT) with k = 3.9941 fitted once at tt. Figures of the `model` bench
(`model.*`) in the CI run of commit f54ef9a on a clean clone, 2026-12-24 (the same as runs of `signoff sim
signoff/bistune.toml model --corner C` on the code of commit d2346ed):

| corner | code | NF, model | NF, extracted (.noise) | difference (limit 0.4 dB) | S11 worst in band, model | model's own pick | gm (model input) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 2.606 dB | 2.606 dB | 0.000 dB (k fitted here) | -17.1 dB | 10 | 52.0 mS |
| ss_hot | 9 | 3.281 dB | 3.347 dB | 0.066 dB | -21.9 dB | 10 | 42.8 mS |
| ff_cold | 7 | 2.039 dB | 2.078 dB | 0.039 dB | -15.9 dB | 9 | 58.4 mS |
| ss_cold | 5 | 2.155 dB | 2.323 dB | 0.168 dB | -19.7 dB | 7 | 48.9 mS |

The model's S11 sits the die on an ideal supply and ground: without the package's ground wire it
predicts a better match and picks 2 codes higher than the production sweep on the board; the code is
always taken from the sweep (`doc/failures.md`, "Model").
