# Design review

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who worked
concrete cases through it. The table keeps each finding, its severity, the fix, and the test or run that
shows it closed. Figures are from the schematic (no layout is drawn yet), from `signoff run
signoff/bistune.toml` or `signoff sim signoff/bistune.toml BENCH --corner CORNER` on 2026-12-24, and name the
bench that printed them. Device values in the fix column (Rb, the hold and switch figures) come from
the blocks' own decks, run while the blocks were designed and not kept in the project.

| id | failing case | severity | fix | shown by | figure now |
|---|---|---|---|---|---|
| R1 | The gate capacitance to ground (M1's Cgd seen through the cascode, pads, Cdc) divides the real part of Zin; Ls from Rs Ct/gm alone leaves the source near 18 ohm and S11 near -7.5 dB | high | Ls and Lg set from the simulated S11 and input impedance with M2, pads, Cdc and the bank in place (Ls 0.7 nH, Lg 9.08 nH) | `zin` bench (pad impedance at 2.44 GHz, code 8); `rf.s11_band_max_db` | schematic, tt: pad impedance 44.4 - j136.1 ohm (`zin`), so the source sees 49.0 ohm with Lg's 4.6 ohm; S11 in band at most -26.2 dB (`rf`) |
| R2 | A trim unit sized on Ct alone gives 10 to 14 MHz steps once the whole gate capacitance is in | high | unit of 11 fF drawn, about 1.6 % of the 0.5 pF gate capacitance | `trim.step_min_mhz`, `trim.step_max_mhz`, 10 mismatch samples | schematic, tt, 10 samples: steps 14.9 to 20.9 MHz; mismatch moves the code-8 minimum over 2431.9 to 2437.0 MHz across the samples (`trim`) |
| R3 | Resistors shunting the gate (Rb, off-unit holds) add noise, worst at code 0 and ss_hot | medium | Rb 62 kohm rppd; off units held by a 0.15/4.5 um PMOS (at least 215 kohm) behind a 110 kohm gate resistor | `rf.nf_db` at every corner; `rf` also prints `nf_code0_db`, NF forced to code 0 | schematic: NF 1.81 dB at ss_hot (code 9), code-0 NF 1.73 dB at ss_hot (`rf`) |
| R4 | RF transistors extract with up to 20 % more Cgs; the tt resonance would fall by about 190 MHz | high | M1 and M2 written one finger an instance, as the rfnmos layout extracts; code 8 to be centred on the extracted core and Lg re-chosen there | `rf.s11_mid_band_max_db` and the picked code on the extracted core | not yet built: the core is not drawn, so there is no extracted figure |
| R5 | Passive corners that follow the process cancel the Cgs and MIM moves, so the trim is never exercised | medium | locked corners set against the match (ss_hot with bcs passives, ff_cold and ss_cold with wcs) | picked code at each corner in `rf` | schematic: code 8 at tt, 9 at ss_hot, 5 at ff_cold, 5 at ss_cold (`rf`) |
| R6 | A model NF without temperature is about 0.3 dB off at ss_hot and ff_cold | medium | every noise term scaled by T/T0, k fixed at tt, per-code gate shunt | `model.nf_error_db` at every corner | not yet built: the model and its bench are pending |
| R7 | Under kind models the rows simulate the schematic unless the cell has a layout; DRC and LVS run only under kind analog | high | `layout` key in `signoff/bistune.toml` and an analog configuration `signoff/bistune_core.toml` once drawn | signoff report: rows noted as extracted; drc and lvs items pass | not yet built: the report notes every row as simulated from the schematic |
| R8 | The switch resistance at the highest code a corner picks costs noise | medium | switch Q of at least 32.9 at every corner; R_sw/Rs budgeted at the highest picked code | `rf.nf_db` at ff_cold | schematic: NF 1.19 dB at ff_cold (`rf`); the highest code picked at any corner is 9 (ss_hot, NF 1.81 dB) |
| R9 | The load's noise was folded into another budget line; at 16 dB gain it takes 0.05 to 0.075 | low | gain held at 17 to 20 dB by Rq, with IIP3 kept well above the limit | `rf.nf_db` and `iip3.iip3_dbm` at tt | schematic, tt: NF 1.46 dB, gain 18.5 dB (`rf`), IIP3 -2.2 dBm (`iip3`) |
