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
decap sits in two rows under the supply rails. The core measures 340 x 256 um (87,044 um2, `signoff`'s
area figure). `doc/layout.png` is typed out by `layout/snapshot.py` (`make layout-png`).

`signoff/bistune_core.toml` (kind analog) judges the drawn core: zero DRC errors in the kit's deck (density
and antenna rules are not run, as the tool notes), an LVS match (245 devices and 10 ports), the extraction
that `signoff/bistune.toml` simulates (capacitance only; the coils stay lumped on the board), its supply
current at tt, and a planted layout fault (`tests/faults/trim_source_via_on_vss_track.patch`, the trim
units' source vias drawn at the VSS track's height, which LVS must catch).

## Results

Every figure below is from the extracted core (`signoff/bistune.toml` simulates the extracted netlist of
`build/bistune.gds`; signoff marks these runs "configured"), from `.ci/run` on a clean clone of commit
bca042b on 2026-12-24. The worst corner is given, and the bench named in the figure printed it. RF rows are
taken at the code the production picker chose at that corner and sample.

| row | limit | figure (extracted) | where |
|---|---|---|---|
| S11 over 2.40 to 2.48 GHz, picked code | at most -10 dB | -11.2 dB (`rf.s11_band_max_db`) | ss_cold, code 5 |
| voltage gain at 2.44 GHz | at least 12 dB | 12.8 dB (`rf.gain_db`) | ss_hot |
| NF at 2.44 GHz | at most 3.5 dB | 3.35 dB (`rf.nf_db`) | ss_hot |
| IIP3 | at least -12 dBm | -5.3 dBm (`iip3.iip3_dbm`) | tt |
| supply plus reference current | at most 12 mA | 7.84 mA (`func.idd_ma`) | tt |
| trim step, smallest | at least 10 MHz | 15.6 MHz (`trim.step_min_mhz`) | tt, 10 mismatch samples |
| trim step, largest | at most 40 MHz | 18.8 MHz (`trim.step_max_mhz`) | tt, 10 mismatch samples |
| stability factor mu, 0.1 to 10 GHz, all codes | above 1 | 1.28 at 0.56 GHz, code 0 (`stab.mu_min`, `stab.mu_min_ghz`) | ss_hot |
| whole circuit from power-up, gain | at least 12 dB | 12.9 dB (`func.gain_db`) | ss_hot; 14.3 dB at tt |
| model NF against .noise | within 0.4 dB | 0.168 dB (`model.nf_error_db`), model against extracted | ss_cold; CI run of commit f54ef9a |
| NF at tt (stretch) | at most 2.5 dB | 2.61 dB (`rf.nf_db`), missed | tt |
| S11 at mid-code, tt (stretch) | at most -10 dB | -14.3 dB (`rf.s11_mid_band_max_db`) | tt |
| core alone: supply plus reference current (`signoff/bistune_core.toml`) | at most 12 mA | 7.84 mA (`idd.idd_ma`) | tt |

The picked codes are 8 at tt, 9 at ss_hot, 7 at ff_cold and 5 at ss_cold (`rf.code`); the code-8 S11
minimum lies at 2366 to 2373 MHz over the 10 samples (`trim`). The NF stretch row, met on the schematic
before the package and the drawing, is missed on the extracted core: the larger Ls and trim units that the
package and the extraction asked for cost about 0.4 dB at tt (`doc/failures.md`). `signoff/pending` is empty: every row of the specification has its figure, and the model, its
row, the planted faults, the own rule script and the datasheet (`doc/datasheet.md`) are built.

The crossings (slow and cold with bcs passives, fast and hot at 1.14 V, ss with wcs passives, ff with bcs
passives, and `rf` at tt over 10 fixed-seed mismatch samples) run outside CI with `make crossings` (extracted)
and `make crossings SCHEMATIC=1`; `doc/crossings.md` holds both records of commit bca042b (the schematic run followed the extracted one in the
same tree, whose `doc/crossings.md` then held the new extracted record, hence its "-dirty"). On the extracted
core every row holds at every crossing; the picked codes are 5 to 12 and the mismatch samples all pick 8;
only the NF stretch row is missed (at tt, x_ff_hot_lv and x_ss_hot_wcs).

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

Set up the Python packages, then characterise the amplifier at the typical corner (every bench once, on the
extracted core):

    python3 -m pip install numpy scipy scikit-rf pytest matplotlib
    make characterise

Run the tests and the whole sign-off on every configuration in `signoff/` (the command that CI runs):

    make test

CI (`.ci/run`) installs the packages, checks that `spice/lna_stage.spice`, `benches/stab.sp` and
`benches/trim.sp` match their generators (`spice/lna_stage.py`, `benches/decks.py`), and runs
`make test`, which draws the core (`make layout`) and runs `signoff run` on `signoff/bistune.toml` and
`signoff/bistune_core.toml`. The CI run of commit f54ef9a on a clean clone took 14 minutes 24 seconds of wall
time on this machine's 8 cores on 2026-12-24, including the three planted faults; it ended `SIGNOFF PASS`
for `bistune` and for `bistune_core`. The `zin` bench carries no row,
so `signoff run` skips it; `make characterise` runs it. `signoff sim signoff/bistune.toml BENCH --schematic`
runs a bench on the schematic instead of the extracted core.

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
