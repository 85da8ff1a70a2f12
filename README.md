# Bistune

Bistune is a trimmable low-noise amplifier for the 2.4 GHz ISM band on IHP SG13G2, built from sg13_lv
MOS on a 1.2 V supply (1.14 to 1.26 V, -40 to 85 C). The signal path is a single-ended cascode with
inductive source degeneration. Its input match rests on the gate-source capacitance, which drifts with
process, temperature and layout, so a 4-bit binary MIM bank from gate to source re-centres it. The trim
code is set by four static pins. The code for a part is chosen in production from an S11 sweep of all 16
codes: the code whose worst S11 over 2.40 to 2.48 GHz is least (`model/trim.py`).

```
 50 ohm --[Lg 10.8 nH, Q 30]-- RFIN --||Cdc 3.3 pF--+-- G                        VDD --[Ld 10 nH, Q 8]--+
 source      (off-chip)                             |   |                                                |
                                      Rb 62 kohm ---+  trim_bank (G to S,   M2 cascode <- VCAS    OUT ---+--[Rq]-- VDD
                                      (lna_bias)       T3..T0, 12.6 fF      M1, 60 x 2 um, rfmode     +-- 100 fF mixer input
       IREF 200 uA -> lna_bias: cascoded replica 1:30, VB decap,   units)   |
                      VCAS branch with 16 pF decap                   SRC --+--[Ls 1.4 nH bond wire, Q 20]-- ground
       VDD --||40 pF--[7 ohm]-- VSS  (damped supply decap on the die)
```

| block | file | ports |
|---|---|---|
| lna_stage | `spice/lna_stage.spice`, typed out by `spice/lna_stage.py` | G S D VCAS VSS |
| trim_unit | `spice/trim_unit.spice` | G S T VDD VSS |
| trim_bank | `spice/trim_bank.spice` | G S T0 T1 T2 T3 VDD VSS |
| lna_bias | `spice/lna_bias.spice` | IREF G VCAS VDD VSS |
| bistune (core) | `spice/bistune.spice` | RFIN SRC OUT VDD VSS IREF T0 T1 T2 T3 |
| drawn core | `layout/bistune.py` (KLayout, the kit's PCells), `make layout` writes `build/bistune.gds` | the ten ports above, labelled on metal |
| board (not the IP) | `benches/board.spice` | package, coils, pads, mixer load, trim drivers |

Higher codes add capacitance and lower the frequency of the S11 minimum. T3 is the MSB.

## Integration

What the benches put around the core, and what an integrator must give it:

| part | value | where |
|---|---|---|
| Lg | 10.8 nH, Q 30, off-chip, from the 50 ohm source to the RFIN pad | `benches/board.spice` |
| Ls | 1.4 nH, Q 20, a bond wire from the SRC pad to the board's ground | `benches/board.spice` |
| Ld | 10 nH, Q 8, from the die's VDD to OUT, on the die beside the core | `benches/board.spice` |
| package | one bond wire on VDD and two on VSS, 1 nH each, series R = w0 L / 20 at 2.44 GHz; the two VSS wires run side by side (coupling 0.3) | `benches/board.spice` |
| pads | five: RFIN, SRC, VDD and two for VSS (50 fF estimated on RFIN and on SRC; the kit's bondpad has no model); the second VSS pad is the integrator's, beside the first, and is drawn in no core | `benches/board.spice` |
| reference current | 200 uA into IREF from the die's supply | every bench |
| load | the mixer input, 100 fF on the die | `benches/board.spice` |
| trim pins | static CMOS levels, 0 or VDD, through 1 kohm on the die | `benches/board.spice` |

Lg and Ls were chosen on the extracted core with this package (`doc/failures.md`, "Noise figure and input
network"). With one VSS wire the match at ss_cold is only 13.9 dB deep.

## Layout

![the drawn core](doc/layout.png)

`layout/bistune.py` draws the core from the kit's PCells in three block cells, placed left to right and
wired by straight rectangles and the kit's via stacks: the trim bank (15 units with a 2.85 um MIM as a
common-centroid 4 x 4 array in a ring of 20 shorted dummies), M1 and M2 (4 + 4 rfnmos of 15 fingers of
2 um, M2 above M1) with the replica m3a..m3d beside M1 in M1's row, and the bias block (the three VCAS
decaps nearest M2, Cdc, Rb, Cb, the VCAS branch, the IREF clamp and Rq). The damped supply
decap sits in two rows under the supply rails. The core measures 330 x 256 um (84,383 um2, `signoff`'s
area figure). `doc/layout.png` is typed out by `layout/snapshot.py` (`make layout-png`).

`signoff/bistune_core.toml` (kind analog) judges the drawn core: zero DRC errors in the kit's deck (density
and antenna rules are not run, as the tool notes), an LVS match (netgen counts 85 devices once parallel ones are merged, and 10 ports), the extraction
that `signoff/bistune.toml` simulates (capacitance only; the coils stay lumped on the board), its supply
current at tt, and a planted layout fault (`tests/faults/trim_source_via_on_vss_track.patch`, the trim
units' source vias drawn at the VSS track's height, which LVS must catch).

## Results

Every figure below is from the extracted core (`signoff/bistune.toml` simulates the extracted netlist of
`build/bistune.gds`; signoff marks these runs "configured"), from `.ci/run` on a clean clone of commit
e5d2e29 on 2026-12-24. The worst corner is given, and the bench named in the figure printed it. RF rows are
taken at the code the production picker chose at that corner and sample.

| row | limit | figure (extracted) | where |
|---|---|---|---|
| S11 over 2.40 to 2.48 GHz, picked code | at most -10 dB | -15.7 dB (`rf.s11_band_max_db`) | ss_cold, code 5 |
| voltage gain at 2.44 GHz | at least 12 dB | 15.4 dB (`rf.gain_db`) | ss_hot |
| voltage gain at 2.44 GHz, the project's ceiling | at most 20 dB | 18.2 dB (`rf.gain_db`) | ff_cold |
| NF at 2.44 GHz | at most 3.5 dB | 1.98 dB (`rf.nf_db`) | ss_hot |
| IIP3 | at least -12 dBm | -3.9 dBm (`iip3.iip3_dbm`) | tt |
| supply plus reference current | at most 12 mA | 6.10 mA (`func.idd_ma`) | tt |
| trim step, smallest | at least 10 MHz | 12.4 MHz (`trim.step_min_mhz`) | tt, 10 mismatch samples |
| trim step, largest | at most 40 MHz | 16.1 MHz (`trim.step_max_mhz`) | tt, 10 mismatch samples |
| stability factor mu, 0.1 to 10 GHz, all codes | above 1 | 1.64 at 0.53 GHz, code 0 (`stab.mu_min`, `stab.mu_min_ghz`) | ss_hot |
| whole circuit from power-up, gain | at least 12 dB | 15.4 dB (`func.gain_db`) | ss_hot; 16.8 dB at tt |
| model NF against .noise | within 0.4 dB | 0.080 dB (`model.nf_error_db`), model against extracted | ss_hot |
| NF at tt (stretch) | at most 2.5 dB | 1.50 dB (`rf.nf_db`) | tt |
| S11 at mid-code, tt (stretch) | at most -10 dB | -19.6 dB (`rf.s11_mid_band_max_db`) | tt |
| core alone: supply plus reference current (`signoff/bistune_core.toml`) | at most 12 mA | 6.10 mA (`idd.idd_ma`) | tt |

The picked codes are 7 at tt, 8 at ss_hot, 6 at ff_cold and 5 at ss_cold (`rf.code`). The gain ceiling is
the project's own row, from the plan's budget: above about 20 dB the output stage would set IIP3.
`signoff/pending` is empty: every row of the specification has its figure, and the model, its row, the
planted faults, the own rule script and the datasheet (`doc/datasheet.md`) are built.

The NF figures of earlier records (2.61 dB at tt and 3.35 dB at ss_hot for commit 12e9acd) were taken with
the source resistor at 317 K instead of 290 K, which ngspice gives a resistor written with `temp=16.85`; the
benches now set it with `dtemp` and check it (`doc/failures.md`, "Noise figure and input network"). The
redesign that followed took the cascode gate stopper out (it made a tenth of the output noise), brought Ct
at code 8 to 306 fF with 12.6 fF units and a 60-finger M1, and added a second ground bond wire.

The crossings (slow and cold with bcs passives, fast and hot at 1.14 V, ss with wcs passives, ff with bcs
passives, and `rf` at tt over 10 fixed-seed mismatch samples) run outside CI with `make crossings` (extracted)
and `make crossings SCHEMATIC=1`; `doc/crossings.md` holds both records of commit e5d2e29 (the schematic run
followed the extracted one in the same tree, hence its "-dirty"). On the extracted core every row holds at
every crossing, the stretch rows too: the picked codes are 5 to 10, S11 in band at most -14.9 dB
(x_ss_hot_wcs), NF at most 1.86 dB, and the mismatch samples all pick 7. On the schematic, with Lg chosen for
the extracted core, the codes run from 9 to 15, because the schematic lacks the gate capacitance that
extraction adds (review finding R4); every row still holds there.

## Model, faults, rules and datasheet

`model/lna.py` is the model of the match and the noise figure (its equations in its docstring), fed per
corner and code by block simulations of the extracted core in the `model` bench (`benches/model_nf.py`);
k is fitted once at tt and kept. Two planted circuit faults in `signoff/bistune.toml`
(`tests/faults/cascode_bias_resistor_as_rhigh.patch`, `tests/faults/output_resistor_as_rhigh.patch`) are
slips carried into both schematic and layout, caught by the gain and the stability rows.
`layout/rules.py` measures LU.b and the wide-line spacing rules on the drawn core (`make rules`, part of
`make test`), with known-answer layouts typed out at test time by `tests/cases/rule_cases.py`.
`doc/datasheet.md` is the datasheet; `make datasheet` reruns its curves (outside CI) and `make
touchstone` writes the extracted core's .s2p per corner and code under `build/touchstone/`.
`make noise-table` (outside CI) runs the `noise` bench at tt and ss_hot and types out
`doc/noise_contributors.md`, the output noise at 2.44 GHz by group of devices on the extracted core.
`make search-study` (outside CI, about two hours) runs the study that chose the differential variant's
start-up detector, with its own configuration `study/search.toml` at the four locked corners and the four
crossings, and `study/record.py` types out `doc/search_method.md`.

## Use

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with ngspice 45
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Characterise the amplifier at the typical corner (every bench once, on the extracted core). The target
installs the Python packages it needs (numpy, scipy, scikit-rf, pytest, matplotlib) and draws the core
first, so on a fresh clone it is the only command needed:

    make characterise

On a fresh clone of commit e72b130 with an empty HOME it ran every bench once at tt and ended without error
in 9 minutes 49 seconds on 2026-12-24.

Run the tests and the whole sign-off on every configuration in `signoff/` (the command that CI runs; it
sets itself up the same way):

    make test

CI (`.ci/run`) checks the tools and the kit, installs the packages, checks that `spice/lna_stage.spice`,
`benches/stab.sp` and `benches/trim.sp` match their generators (`spice/lna_stage.py`, `benches/decks.py`),
and runs `make test`, which draws the core (`make layout`) and runs `signoff run` on `signoff/bistune.toml`,
`signoff/bistune_core.toml` and `signoff/bistune_diff.toml`. The CI run of commit 8ef527a on a clean clone
with an empty HOME took 17 minutes 2 seconds of wall time on this machine's 8 cores on 2026-12-24, including
the three planted faults; it ended `SIGNOFF PASS` for `bistune`, `bistune_core` and `bistune_diff`, and
printed the four rows of `signoff/pending` (the differential variant's layout, search, model and faults,
not built yet). The `zin` bench carries no row, so `signoff run` skips it; `make characterise` runs it.
`signoff sim signoff/bistune.toml BENCH --schematic` runs a bench on the schematic instead of the extracted
core.

## Benches

| bench | kind | prints |
|---|---|---|
| `rf` | command (`benches/rf.py`): S-parameter sweep of all 16 codes, the picker, then AC and .noise at the picked code | code, s11_band_max_db, s11_mid_band_max_db, gain_db, nf_db, nf_code0_db |
| `stab` | deck `benches/stab.sp` (typed out by `benches/decks.py`), then `benches/stab_post.py` | mu_min over 0.1 to 10 GHz and all codes, with the code and frequency of the minimum |
| `trim` | deck `benches/trim.sp` (typed out by `benches/decks.py`), then `benches/trim_post.py` | step_min_mhz, step_max_mhz, the S11 minimum of each code |
| `func` | deck `benches/func.sp`, then `benches/func_post.py`: power-up from 0 V, 3 us of settling, a -40 dBm tone | gain_db, idd_ma |
| `iip3` | command (`benches/iip3.py`): trim search, power-up from 0 V, two tones at -30 and -25 dBm after 2 us, IM3 slope checked | iip3_dbm |
| `zin` | deck `benches/zin.sp`: impedance at the pad at 2.44 GHz, code 8 | pad_real_ohm, pad_imag_ohm |
| `idd` | deck `benches/idd.sp` (in `signoff/bistune_core.toml`): operating point of the core on the package, code 8 | idd_ma |

NF is taken from .noise with the source resistor at 290 K and the circuit at the corner's temperature. Gain
is |v(OUT)| over half the source EMF with only the mixer load at OUT. S-parameters put port 2 (50 ohm) at
OUT with the mixer load in place.

## Differential variant (bistune_diff)

`bistune_diff` drives two halves of the stage in antiphase from a 100 ohm balanced source, so the
differential signal current stays off the die's supply and ground bond wires. Each half (`lna_half`, 52
fingers of 2 um, typed out by `spice/lna_stage.py`) carries 5.2 mA and has its own trim bank of 7.6 fF units, and both banks
follow the same four pins. One replica (`lna_bias_diff`) biases both gates through one Rb each and shares
VCAS. It is simulated on the schematic only, and is judged by `signoff/bistune_diff.toml`, whose four
corners equal the locked ones and whose rows repeat the specification's limits on the differential figures.

```
 100 ohm balanced source (the balun is the board's)
  P: --[Lg 12.45 nH, Q 30]-- RFINP --||Cdc 3.3 pF-- GP --+-- lna_half (52 x 2 um) -- OUTP --[Ld 10 nH]-- VDD, Rq 70 ohm, 100 fF
                                                         +-- trim_bank_diff (GP to SP, 7.6 fF units)
  N: --[Lg 12.45 nH, Q 30]-- RFINN --||Cdc 3.3 pF-- GN --+-- lna_half (52 x 2 um) -- OUTN --[Ld 10 nH]-- VDD, Rq 70 ohm, 100 fF
                                                         +-- trim_bank_diff (GN to SN, 7.6 fF units)
     SRCP --[Ls 1.07 nH]-- board ground, SRCN --[Ls 1.07 nH]-- board ground (side by side, k 0.3)
     lna_bias_diff: one replica 1:26, one Rb 62 kohm to each gate, VCAS shared with 16 pF
     VDD --||40 pF--[7 ohm]-- VSS (damped supply decap), T3..T0 to both banks
```

| block | file | ports |
|---|---|---|
| lna_half | `spice/lna_half.spice`, typed out by `spice/lna_stage.py` | G S D VCAS VSS |
| trim_unit_diff | `spice/trim_unit_diff.spice` | G S T VDD VSS |
| trim_bank_diff | `spice/trim_bank_diff.spice` | G S T0 T1 T2 T3 VDD VSS |
| lna_bias_diff | `spice/lna_bias_diff.spice` | IREF GP GN VCAS VDD VSS |
| bistune_diff (core) | `spice/bistune_diff.spice` | RFINP RFINN SRCP SRCN OUTP OUTN VDD VSS IREF T0 T1 T2 T3 |
| board (not the IP) | `benches/board_diff.spice` | package, coils, pads, mixer loads, trim drivers |

The board differs from the single-ended one as follows:

| part | value |
|---|---|
| Lg | 12.45 nH, Q 30, one per side |
| Ls | 1.07 nH, Q 20, one bond wire per side, the two side by side (coupling 0.3), so the differential mode sees 0.75 nH |
| Ld | 10 nH, Q 8, one per side |
| package | one 1 nH bond wire each on VDD and VSS |
| mixer input | 100 fF from each of OUTP and OUTN to the die's VSS |

Lg and Ls centre the match on code 7 at tt; with the first-cut unit Ls held the real part of the input at 45.3
to 54.4 ohm a side over the four corners at their picked codes (`doc/failures.md`, "Differential variant").

### Benches

The S-parameter benches place four 50 ohm ports: 1 at lgp, 2 at lgn, 3 at OUTP and 4 at OUTN, the last two
behind 1 uF DC blocks with the mixer loads in place. `model/diff.py` reads each sweep (every s_i_j, written
by `wrdata`, since ngspice's `wrs2p` writes two ports only), converts it to mixed mode with scikit-rf's
`se2gmm` and returns the differential (100 ohm) and common-mode (25 ohm) 2-ports. The production picker of
`model/trim.py` then works on Sdd11 unchanged.

| bench | kind | prints |
|---|---|---|
| `rf_diff` | command (`benches/rf_diff.py`): 4-port sweep of all 16 codes over 2.30 to 2.60 GHz, the pick on Sdd11, then AC and .noise at the picked code | code, sdd11_band_max_db, sdd11_mid_band_max_db (code 8), gain_db, nf_db |
| `stab_diff` | deck `benches/stab_diff.sp` (typed out by `benches/decks.py`), then `benches/stab_diff_post.py` | mu_dd_min and mu_cc_min over 0.1 to 10 GHz and all codes, each with its code and frequency |
| `trim_diff` | deck `benches/trim_diff.sp` (typed out by `benches/decks.py`), then `benches/trim_diff_post.py` | step_min_mhz, step_max_mhz of the Sdd11 minimum on a 0.5 MHz grid, the code-8 minimum |
| `func_diff` | deck `benches/func_diff.sp`, then `benches/func_post.py`: power-up from 0 V, 3 us of settling, a -40 dBm differential tone at code 8 | gain_db, idd_ma |
| `iip3_diff` | command (`benches/iip3_diff.py`): the pick on Sdd11, power-up from 0 V, two differential tones at -30 and -25 dBm after 2 us | iip3_dbm, with the IM3 and fundamental slopes |

The balanced source is one EMF split by two noiseless controlled sources into antiphase halves, each behind
50 ohm, so that .noise refers the noise to the one differential EMF. Gain is |v(OUTP) - v(OUTN)| over half
that EMF. NF is taken from .noise between OUTP and OUTN with both source resistors at 290 K (set by `dtemp`
from the corner's temperature) and the circuit at the corner's temperature, and the bench refuses the figure
unless each half's own output noise shows 290 K. The power of a tone is that of both halves together, so
each half sees half of it.

### Results

Every figure below is from the schematic, from `signoff run signoff/bistune_diff.toml -j 6` on a clean clone
of commit a674fe7 on 2026-12-24, which ended `SIGNOFF PASS`. RF rows are taken at the code that the picker
chose at that corner (7 at tt, 9 at ss_hot, 5 at ff_cold and 5 at ss_cold).

| row | limit | worst figure (schematic) | where | budget |
|---|---|---|---|---|
| Sdd11 over 2.40 to 2.48 GHz, picked code | at most -10 dB | -20.7 dB (`rf_diff.sdd11_band_max_db`); -22.2 dB at tt | ff_cold | at most -15 dB |
| gain at 2.44 GHz | at least 12 dB | 15.1 dB (`rf_diff.gain_db`); 16.7 dB at tt, 17.9 dB at ff_cold | ss_hot | 15 to 18 dB |
| NF at 2.44 GHz | at most 3.5 dB | 1.87 dB (`rf_diff.nf_db`); 1.44 dB at tt | ss_hot | at most 2.3 dB at tt, 3.0 dB at the worst corner |
| IIP3 | at least -12 dBm | -1.5 dBm (`iip3_diff.iip3_dbm`) | tt | at least -8 dBm |
| supply plus reference current | at most 12 mA | 10.54 mA (`func_diff.idd_ma`) | tt | at most 11.2 mA |
| trim step, smallest | at least 10 MHz | 14.6 MHz (`trim_diff.step_min_mhz`) | tt, 10 mismatch samples | 13 to 22 MHz |
| trim step, largest | at most 40 MHz | 20.3 MHz (`trim_diff.step_max_mhz`) | tt, 10 mismatch samples | 13 to 22 MHz |
| mu, differential mode, 0.1 to 10 GHz, all codes | at least 1 | 1.84 at 0.1 GHz, code 15 (`stab_diff.mu_dd_min`) | ss_hot | at least 1.2 |
| mu, common mode, 0.1 to 10 GHz, all codes | at least 1 | 1.31 at 0.53 GHz, code 0 (`stab_diff.mu_cc_min`) | ss_hot | at least 1.2 |
| whole circuit from power-up, gain | at least 12 dB | 15.1 dB (`func_diff.gain_db`); 16.6 dB at tt | ss_hot | |
| NF at tt (stretch) | at most 2.5 dB | 1.44 dB | tt | |
| Sdd11 at code 8, tt (stretch) | at most -10 dB | -21.4 dB (`rf_diff.sdd11_mid_band_max_db`) | tt | |

Every budget of the plan is met. The banks use their own 7.6 fF unit (`trim_unit_diff`), because the 12.6 fF
unit of the single-ended core stepped the match 21 to 36 MHz here, and the de-Q resistors are 70 ohm, because
82 ohm gave 19.1 dB at ff_cold (`doc/failures.md`, "Differential variant"). The differential mode's mu is
least at the sweep's lower edge (0.1 GHz, code 15) at every corner, as the single-ended schematic's was
before the package (review finding R12); the common mode's minimum lies inside the sweep.

The configuration took 10 minutes 27 seconds of wall time (48 minutes of CPU time) on 6 cores. Each bench at
tt on one ngspice thread under `signoff sim` (the first-cut circuit with Ls 1.05 nH) took: `rf_diff` 61 s,
`stab_diff` 64 s, `trim_diff` 114 s a sample (10 samples in CI), `func_diff` 280 s and `iip3_diff` 355 s.
`make characterise` runs `rf_diff`, `stab_diff` and `trim_diff` at tt. The model, the layout, the crossings,
the planted faults and the start-up search are not built for this variant (`signoff/pending`).

### Start-up search: the method

The start-up search will take its sign decisions from an LO detector: the radio's 2.44 GHz LO is injected
through 40 fF into each source, in series with the loop, and the loop's gate-source voltage is demodulated by
the same LO and compared by a latch. A study on the differential schematic chose it over an oscillation
forced by a negative resistance in series with the loop, which never started (`doc/search_method.md`, from
`make search-study`). At the four locked corners and the four crossings the detector's code lies within 2
codes of the production sweep's, with Sdd11 in band at -15.7 dB or better, and a decision needs 17.8 ns of RF
time. It adds about 1 fF at each gate and 0.02 dB of NF at tt when off, and 0.96 mA while searching. On the
present banks and board (`signoff sim study/search.toml load --corner tt` on the tree of commit 13d6ea2, code 11) it adds
2.2 fF at each gate and 0.016 dB. The study
ran on the first-cut board and banks; its open findings (the balance's drift over corners, a margin of
hundredths of a millivolt a code, no mismatch yet) are R31 and R32 in `doc/design_review.rst`.
Retaken on the present core and board with the detector unchanged (`make search-loop` at commit ca3b1ba, schematic,
`doc/search_method.md`, "The present loop"), the loop lags its drive by 94.8 to 96.2 degrees at the production
code, the detector's output balances 1.1 to 5.0 codes above that code, and its decision at p + 2 is wrong at
seven of the eight corners: the 12 degree lag, fitted to the first-cut loop, no longer centres the detector.
