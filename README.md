# Bistune

Bistune is a trimmable low-noise amplifier for the 2.4 GHz ISM band on IHP SG13G2, built from sg13_lv
MOS on a 1.2 V supply (1.14 to 1.26 V, -40 to 85 C). The signal path is a single-ended cascode with
inductive source degeneration. Its input match rests on the gate-source capacitance, which drifts with
process, temperature and layout, so a 4-bit binary MIM bank from gate to source re-centres it. The trim
code is set by four static pins. The code for a part is chosen in production from an S11 sweep of all 16
codes: the code whose worst S11 over 2.40 to 2.48 GHz is least (`model/trim.py`).

```
 50 ohm --[Lg 9.08 nH, Q 30]-- RFIN --||Cdc 3.3 pF--+-- G                         VDD --[Ld 10 nH, Q 8]--+
 source      (off-chip)                            |   |                                                 |
                                     Rb 62 kohm ---+  trim_bank (G to S,   M2 cascode <- VCAS    OUT ---+--[Rq]-- VDD
                                     (lna_bias)       T3..T0)              M1, 80 x 2 um, rfmode     +-- 100 fF mixer input
       IREF 200 uA -> lna_bias: cascoded replica 1:40, VB decap,            |
                      VCAS branch with 16 pF decap                SRC ------+--[Ls 0.7 nH bond wire, Q 20]-- ground
```

| block | file | ports |
|---|---|---|
| lna_stage | `spice/lna_stage.spice`, typed out by `spice/lna_stage.py` | G S D VCAS VSS |
| trim_unit | `spice/trim_unit.spice` | G S T VDD VSS |
| trim_bank | `spice/trim_bank.spice` | G S T0 T1 T2 T3 VDD VSS |
| lna_bias | `spice/lna_bias.spice` | IREF G VCAS VDD VSS |
| bistune (core) | `spice/bistune.spice` | RFIN SRC OUT VDD VSS IREF T0 T1 T2 T3 |
| board (not the IP) | `benches/board.spice` | coils, pads, mixer load, trim drivers |

Higher codes add capacitance and lower the frequency of the S11 minimum. T3 is the MSB.

## Results

Every figure below is from the schematic (the core is not drawn yet), from `signoff run
signoff/bistune.toml` in the CI run of commit 4fae1db on 2026-12-24. The worst corner is given, and the bench named in the figure printed
it. RF rows are taken at the code the production picker chose at that corner.

| row | limit | figure (schematic) | where |
|---|---|---|---|
| S11 over 2.40 to 2.48 GHz, picked code | at most -10 dB | -22.2 dB (`rf.s11_band_max_db`) | ss_hot, code 9 |
| voltage gain at 2.44 GHz | at least 12 dB | 17.0 dB (`rf.gain_db`) | ss_hot |
| NF at 2.44 GHz | at most 3.5 dB | 1.81 dB (`rf.nf_db`) | ss_hot |
| IIP3 | at least -12 dBm | -2.2 dBm (`iip3.iip3_dbm`) | tt |
| supply plus reference current | at most 12 mA | 8.15 mA (`func.idd_ma`) | tt |
| trim step, smallest | at least 10 MHz | 14.9 MHz (`trim.step_min_mhz`) | tt, 10 mismatch samples |
| trim step, largest | at most 40 MHz | 20.9 MHz (`trim.step_max_mhz`) | tt, 10 mismatch samples |
| stability factor mu, 0.1 to 10 GHz, all codes | above 1 | 1.86 (`stab.mu_min`) | ss_hot |
| whole circuit from power-up, gain | at least 12 dB | 17.1 dB (`func.gain_db`) | ss_hot; 18.5 dB at tt |
| model NF against .noise | within 0.4 dB | not built | pending |
| NF at tt (stretch) | at most 2.5 dB | 1.46 dB (`rf.nf_db`) | tt |
| S11 at mid-code, tt (stretch) | at most -10 dB | -26.2 dB (`rf.s11_mid_band_max_db`) | tt |

The picked codes are 8 at tt, 9 at ss_hot, 5 at ff_cold and 5 at ss_cold (`rf.code`). What is not built
yet, and the one row without a figure, stand in `signoff/pending`: the model, the drawn core with DRC, LVS
and extraction, the planted faults, the corner crossings outside CI, and the datasheet.

## Use

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with ngspice 45
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Set up the Python packages, then characterise the amplifier at the typical corner (every bench once, about
10 minutes):

    python3 -m pip install numpy scipy scikit-rf pytest matplotlib
    make characterise

Run the tests and the whole sign-off on every configuration in `signoff/` (the command that CI runs):

    make test

CI (`.ci/run`) installs the packages, checks that `spice/lna_stage.spice`, `benches/stab.sp` and
`benches/trim.sp` match their generators (`spice/lna_stage.py`, `benches/decks.py`), and runs
`make test`. A whole CI run took 6 minutes 38 seconds of wall time (38 minutes of CPU) on this machine's 8
cores on 2026-12-24. The `zin` bench carries no row, so `signoff run` skips it; `make characterise` runs it.

## Benches

| bench | kind | prints |
|---|---|---|
| `rf` | command (`benches/rf.py`): S-parameter sweep of all 16 codes, the picker, then AC and .noise at the picked code | code, s11_band_max_db, s11_mid_band_max_db, gain_db, nf_db, nf_code0_db |
| `stab` | deck `benches/stab.sp` (typed out by `benches/decks.py`), then `benches/stab_post.py` | mu_min over 0.1 to 10 GHz and all codes |
| `trim` | deck `benches/trim.sp` (typed out by `benches/decks.py`), then `benches/trim_post.py` | step_min_mhz, step_max_mhz, the S11 minimum of each code |
| `func` | deck `benches/func.sp`, then `benches/func_post.py`: power-up from 0 V, 3 us of settling, a -40 dBm tone | gain_db, idd_ma |
| `iip3` | command (`benches/iip3.py`): trim search, two tones at -30 and -25 dBm, IM3 slope checked | iip3_dbm |
| `zin` | deck `benches/zin.sp`: impedance at the pad at 2.44 GHz, code 8 | pad_real_ohm, pad_imag_ohm |

NF is taken from .noise with the source resistor at 290 K and the circuit at the corner's temperature. Gain
is |v(OUT)| over half the source EMF with only the mixer load at OUT. S-parameters put port 2 (50 ohm) at
OUT with the mixer load in place.
