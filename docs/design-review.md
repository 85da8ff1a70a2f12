# Design review

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who worked
concrete cases through it; R10 to R12 came from a second review once the circuit met its rows on the
schematic, and R13 from the drawn core. The table keeps each finding, its severity, the fix, and the test
or run that shows it closed. Unless a figure says otherwise it is from the extracted core, from `.ci/run`
on a clean clone of commit bca042b on 2026-12-24 (`signoff run signoff/bistune.toml` and
`signoff/bistune_core.toml`), and names the bench that printed it; a figure from another run names that
run. Device values in the fix column (Rb, the hold and switch figures)
come from the blocks' own decks, run while the blocks were designed and not kept in the project.

| id | failing case | severity | fix | shown by | figure now |
|---|---|---|---|---|---|
| R1 | The gate capacitance to ground (M1's Cgd seen through the cascode, pads, Cdc) divides the real part of Zin; Ls from Rs Ct/gm alone leaves the source near 18 ohm and S11 near -7.5 dB | high | Ls and Lg set from the simulated S11 and input impedance with M2, pads, Cdc and the bank in place; re-chosen with the package and on the extracted core (Ls 1.6 nH, Lg 8.7 nH) | `zin` bench (pad impedance at 2.44 GHz, code 8); `rf.s11_band_max_db` | extracted: S11 in band at most -11.2 dB (ss_cold, code 5), -14.3 dB at tt (`rf`); pad impedance at tt 26.9 - j123.6 ohm at code 8 (`zin`, `signoff sim` at tt on commit 524f755) |
| R2 | A trim unit sized on Ct alone gives 10 to 14 MHz steps once the whole gate capacitance is in | high | unit of 25 fF (4 x 4 um cmim, switch 9.6 um): with Ls 1.6 nH the source follows the gate and an 11 fF unit gave 5.6 MHz on the extracted core (`docs/failures.md`) | `trim.step_min_mhz`, `trim.step_max_mhz`, 10 mismatch samples | extracted, tt, 10 samples: steps 15.6 to 18.8 MHz; the code-8 minimum lies at 2366 to 2373 MHz across the samples (`trim`) |
| R3 | Resistors shunting the gate (Rb, off-unit holds) add noise, worst at code 0 and ss_hot | medium | Rb 62 kohm rppd; off units held by a 0.15/4.5 um PMOS (at least 215 kohm) behind a 110 kohm gate resistor | `rf.nf_db` at every corner; `rf` also prints `nf_code0_db`, NF forced to code 0 | extracted: NF 3.35 dB at ss_hot (code 9), code-0 NF 2.62 dB at ss_hot (`rf`) |
| R4 | RF transistors extract with up to 20 % more Cgs; the tt resonance would fall by about 190 MHz | high | M1 and M2 written one finger an instance, as the rfnmos layout extracts; Lg re-chosen on the extracted core so that tt picks code 8 | `rf.code` and `rf.s11_mid_band_max_db` on the extracted core | extracted: code 8 picked at tt, S11 at code 8 untrimmed -14.3 dB in band (`rf`) |
| R5 | Passive corners that follow the process cancel the Cgs and MIM moves, so the trim is never exercised | medium | locked corners set against the match (ss_hot with bcs passives, ff_cold and ss_cold with wcs) | picked code at each corner in `rf` | extracted: code 8 at tt, 9 at ss_hot, 7 at ff_cold, 5 at ss_cold (`rf`) |
| R6 | A model NF without temperature is about 0.3 dB off at ss_hot and ff_cold | medium | every noise term scaled by T/T0, k fixed at tt, per-code gate shunt | `model.nf_error_db` at every corner | model against extracted .noise, k = 3.9941 fitted at tt: 0.066 dB at ss_hot, 0.039 dB at ff_cold, 0.168 dB at ss_cold, 0 at tt (`model` bench, CI run of commit f54ef9a, `docs/datasheet.md`); both planted circuit faults caught in that run |
| R7 | Under kind models the rows simulate the schematic unless the cell has a layout; DRC and LVS run only under kind analog | high | `layout` key for bistune in `signoff/bistune.toml`; `signoff/bistune_core.toml` (kind analog) on the same cell and GDS | signoff report: rows noted as simulated on the configured (extracted) netlists; drc and lvs items pass | extracted: every row of `signoff/bistune.toml` ran on the extracted core (values.csv notes "configured"); `bistune_core`: DRC no violation, LVS 245 devices and 10 ports match, `SIGNOFF PASS` |
| R8 | The switch resistance at the highest code a corner picks costs noise | medium | switch Q kept when the unit grew (9.6 um for 25 fF); R_sw/Rs budgeted at the highest picked code | `rf.nf_db` at ss_hot and ff_cold | extracted: NF 2.08 dB at ff_cold (code 7); the highest code picked at a locked corner is 9 (ss_hot, NF 3.35 dB against 2.62 dB at code 0) (`rf`) |
| R9 | The load's noise was folded into another budget line; at 16 dB gain it takes 0.05 to 0.075 | low | Rq kept; with the package's ground feedback gone the gain is 14.3 dB at tt, so the load's share is larger than budgeted | `rf.nf_db` and `iip3.iip3_dbm` at tt | extracted, tt: NF 2.61 dB, gain 14.3 dB (`rf`), IIP3 -5.3 dBm (`iip3`); the NF stretch row (2.5 dB) is missed |
| R10 | One 1 nH bond wire on VSS: the VCAS decaps return through it, M2's gate sees it, mu 0.21 near 6.3 GHz | high | package on every bench (`benches/board.spice`); 330 ohm rppd stopper in series with M2's gate; the raised Ls and the damped supply decap of R13 | `stab.mu_min` with `stab.mu_min_ghz` and `stab.mu_min_code`, every corner and code | extracted: mu_min 1.284 at 0.56 GHz (tt), 1.280 at 0.56 GHz (ss_hot), 1.315 at 0.60 GHz (ff_cold), 1.301 at 0.60 GHz (ss_cold), code 0 at each (`stab`) |
| R11 | Extraction adds Cgs and the picked codes would leave the trim range | medium | Lg re-chosen on the extracted core (Lg 8.7 nH, Ls 1.6 nH, in the README's integration table) | `rf.code` at the locked corners, the crossings and 10 mismatch samples | extracted: codes 8 (tt), 9, 7, 5 at the locked corners; 5, 7, 10 and 12 at the crossings and 8 in every mismatch sample (`rf`, `make crossings`, `docs/crossings.md`): all within 2 to 13 |
| R12 | The schematic's mu minimum lay at the sweep's lower edge (0.1 GHz, code 15), unseen | low | `stab` prints the frequency and the code of the minimum | `stab.mu_min_ghz` | extracted: the minimum lies at 0.56 to 0.60 GHz at code 0, inside the 0.1 to 10 GHz sweep (`stab`) |
| R13 | With one wire each on VDD and VSS the output current that returns to the die's ground crosses the ground wire: the source fell to 15 to 21 ohm on the schematic and 28 ohm on the extracted core, and every corner picked code 15 | high | a damped supply decap on the die (8 cmim of 58 um, 40 pF, with a 48 x 1 um rppd of about 7 ohm) so that the current returns through both wires; Ls 1.6 nH; 25 fF trim units | `rf.s11_band_max_db` and `rf.code`; `stab.mu_min` for the decap's resonance with the wires | extracted: S11 at most -11.2 dB (ss_cold) with codes 5 to 9; mu 1.28 to 1.31 at 0.56 to 0.60 GHz (`rf`, `stab`); the what-ifs that led here are in `docs/failures.md` |
| R14 | Layout: a trim unit's switch source on the wrong track would still simulate | low | LVS of the drawn core against the schematic | `faults` in `signoff/bistune_core.toml`: `tests/faults/trim_source_via_on_vss_track.patch` | the planted copy fails LVS (the 15 switch sources leave S), `faults` passes (`bistune_core`) |
| R15 | A circuit slip carried into both schematic and layout passes LVS: R1 of the VCAS branch drawn as rhigh (about 7 kohm) | medium | the rows on the extracted core | `faults` in `signoff/bistune.toml`: `tests/faults/cascode_bias_resistor_as_rhigh.patch`, `fails = "spec:gain"` | caught in the CI run of commit f54ef9a; in a `signoff sim` run of the planted copy at ss_hot: gain 7.1 dB, NF 6.9 dB, S11 -5.0 dB (`rf`); the model's gm at tt falls from 52.0 to 18.3 mS (`model`) |
| R16 | The same for Rq drawn as rhigh (about 340 ohm) | medium | the rows on the extracted core | `faults` in `signoff/bistune.toml`: `tests/faults/output_resistor_as_rhigh.patch`, `fails = "spec:stability"` | caught in the CI run of commit f54ef9a; in a `signoff sim` run of the planted copy at tt: mu_min 0.89 at 0.75 GHz, gain 23.7 dB (`stab`, `rf`) |
