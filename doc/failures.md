# Design failures

Each entry gives what failed, the cause, and the fix. Every figure here is from the schematic, at tt unless a
corner is given. The bias and trim figures come from the blocks' own DC and AC decks, run while the blocks were
designed and not kept in the project; the bench figures come from the project's benches under `signoff sim`.

## Bias and core

**Plain diode replica set M1 to 6.8 mA instead of 8 mA.** The replica M3 sat at Vds = Vgs (about 0.69 V)
while M1 sat near 0.34 V, and at L = 0.13 um the drain current depends strongly on Vds. The replica is now
cascoded by two M2-density fingers gated by VCAS, which gives M1 8.11 to 8.15 mA at all four corners in the
block's DC bench.

**Power-up with the reference current source drove IREF to about 8.9 V, and ss_cold stopped with
"timestep too small".** With VDD still at 0 V, VCAS is 0 V and the cascoded replica is off, so the 200 uA
source had nowhere to go. A small diode-connected device (w 0.5 um, l 1 um) from IREF to VDD clamps the node
during the ramp. It is off in normal operation and changes no DC figure.

**Cdc fell short of ten times Ct.** A 46 um square MIM gave 3.18 pF, 9.75 times the 326 fF of Ct. The DC
block is now 47 um square, 3.32 pF. The `rf` bench at tt still picks code 8, with S11 in band at most -26.2 dB.

## Trim bank

**Off-state capacitance over a third of the unit.** With the switch gate tied straight to T, the switch and
hold off-capacitance was 4.3 fF, or 0.39 of the 11 fF unit, because the overlap capacitance of both gates went
to the AC-grounded T line. A shared 110 kohm rhigh gate resistor lets both gates follow the switch node, which
brings it to 3.2 fF (0.29 of the unit).

**Off-capacitance ratio 0.35 at ss_hot.** cap_bcs shrinks the MIM by 10 % while the MOS capacitances stay.
The switch was narrowed from 4.5 to 4.2 um and the hold lengthened to 4.5 um, giving 0.325 with the switch Q
still at least 32.9 at every corner.

**Hold resistance under 200 kohm at ff_cold.** At L = 4 um the hold PMOS gave 191 kohm. L = 4.5 um gives
215 kohm.

**The NWell ties failed NBL.e at an 8.0 um unit pitch.** The ntap1 PCell draws nBuLay, which must
keep 1 um from unrelated N+ Activ, and the next unit's switch was 0.34 um away. The unit pitch is now 8.7 um.

**The drawn G wiring came to 26 fF at first, 15 fF of it to the substrate.** One TopMetal1 strap per core
row ran out to a spine beyond the dummy ring, and nearly all of it was TopMetal1 edge fringe (37 aF/um in the
kit's extraction). One strip up each core column over its top plates, joined once above the core, has fewer
edges: 19.6 fF (8.8 fF to the substrate). The free place of the 4 x 4 core is a dummy with both plates on G
so that its column's strip passes over it.

## Package

The what-ifs below are hand-run copies of a bench's deck with one part changed, in scratch folders that
were not kept; the runs named by bench (`rf`, `stab`, `trim`) are `signoff sim` runs of the project.

**One ground bond wire: mu 0.21 near 6.3 GHz.** With the package of review finding R10 (1 nH, Q 20 on VDD
and on VSS), the VCAS decaps return through the ground wire and M2's gate sees that inductance. A 330 ohm
rppd stopper in series with M2's gate (xrstop) removed the 6 GHz minimum, but `stab` at tt (schematic) then
printed mu_min 0.770 at 1.06 GHz, code 0.

**The ground bond wire took the source from 50 to 15 to 21 ohm.** With the same package, `rf` at tt
(schematic) picked code 11 and read S11 -5.76 dB: the output current that returns to the on-die ground
(port 2, the mixer input) crosses the VSS bond wire, and the die ground it moves feeds back into M1 and the
cascode gate. What-ifs at code 8 (stab deck, tt, schematic): port 2 and the mixer load on the board ground,
Re(Zin) 29 ohm; the whole core on the board ground, 26 ohm; the decaps alone on the board ground, 23 ohm;
an undamped VDD-VSS decap made mu worse (-0.14), as did one with 10 ohm in series (0.45); a 1 kohm stopper
gave -0.55 at 0.67 GHz. The real part follows gm Ls / Ct, so Ls was raised from 0.7 to 1.4 nH (Lg 9.08 to
9.7 nH to re-centre): Re(Zin) about 38 ohm at code 8, and `stab` (schematic) mu_min 1.344 at 7.94 GHz (tt,
code 15), 1.367 at 7.50 GHz (ss_hot), 1.322 at 8.91 GHz (ff_cold, code 0), 1.329 at 7.50 GHz (ss_cold).
`rf` (schematic) then picked codes 6 (tt), 8 (ss_hot), 2 (ff_cold) and 1 (ss_cold), with S11 at most -15.1,
-13.8, -14.5 and -11.6 dB; NF at tt rose from 2.17 to 2.44 dB. Ls 1.1 and 1.2 nH left S11 near -10.6 dB at
code 0.

## Extracted core

**On the extracted core the source fell to 28 ohm and every corner picked code 15.** With Ls 1.4 nH and
Lg 9.7 nH, `rf` at tt on the first extracted core picked code 15 with S11 -10.5 dB; the real part at the
S11 minimum rose with the code from 21 ohm (code 0) to 33 ohm (code 15). The extraction puts 51 fF from G
to VSS (the rfnmos rings and finger edges, the bank's TopMetal1 strips, Cdc's plate) beside the RFIN pad,
and an off unit hangs its series chain from G to ground while an on unit moves it across G and S, so the
gate's capacitance to ground falls as the code rises. Raising Ls did not help: at code 8 (ss_cold) Ls 1.8,
2.0 and 2.2 nH gave 28.5, 29.0 and 29.6 ohm. What did help was the supply: a what-if with a damped decap
from the die's VDD to its VSS (stab deck, extracted, tt, code 8) gave 36.6 ohm, because the output current
that returned through the ground wire alone now returns through both wires. 20 pF with 2 ohm dipped mu to
0.63 at 0.75 GHz (its resonance with the two wires), 20 pF with 10 ohm gave 1.17, 50 pF with 5 ohm 1.38;
the core carries 8 cmim of 58 um (40 pF) with a 48 x 1 um rppd (about 7 ohm), and `stab` (extracted, Ls 1.8 nH,
the first trim unit) printed mu_min 1.35 to 1.39 near 0.55 GHz at the four corners; with the final unit, Ls and
Lg it reads 1.28 to 1.31 at 0.56 to 0.60 GHz (CI run of commit bca042b). The gain at tt went from 17.4 to 14.4 dB: part of
the former gain was the same feedback through the ground wire.

**The extracted trim steps were 5.6 MHz.** `trim` (extracted, tt, 10 samples) read steps of -36.9 to 48.3
MHz with a mean near 5.6 MHz (one sample found a false dip at code 6). With Ls 1.8 nH the source follows
the gate, so a unit across G and S moves the match about a third as much as a unit from G to ground
would. What-ifs on the extracted netlist (tt, Ls 1.8 nH): units of 3.5 um gave 13.6 MHz on average and 4 um
units 18.9 MHz. The unit is now a 4 x 4 um cmim (25 fF) with a switch of 9.6 um (two fingers), and `trim`
(extracted, tt, 10 samples, Ls 1.6 nH and Lg 8.5 nH) reads 15.6 to 18.8 MHz.

**The larger units cost noise at ss_hot.** With Ls 1.8 nH and Lg 8.3 nH the picked codes were 12 (tt) and
13 (ss_hot), and `rf` (extracted) read NF 3.72 dB and gain 11.6 dB at ss_hot: the on switches add their
resistance in series with a larger share of the gate capacitance. Lg 8.7 nH with Ls 1.8 nH still read
3.56 dB. Ls 1.4 nH (Lg 8.7 nH) brought ss_hot to 3.15 dB but left ss_cold at S11 -9.6 dB. Ls 1.6 nH with
Lg 8.5, 8.6, 8.7 and 8.8 nH picked 9, 9, 8 and 8 at tt and 6, 6, 5 and 5 at ss_cold (S11 -11.8, -11.5,
-11.2, -10.9 dB); the benches use Ls 1.6 nH and Lg 8.7 nH.

**The iip3 bench stopped at its first time step on the extracted core.** Started from the operating point,
the two-tone transient under trapezoidal integration with reltol 1e-5 failed at 25 fs ("timestep too
small") with any reltol below 1e-3, with gear, with rshunt and with gmin changed; the node it named moved
when a device was taken out. The bench now powers the core up from 0 V as `func` does (supply and
reference current ramped over 100 ns), starts the tones at 2 us, and keeps reltol 1e-5 with steps under
2 ns; `iip3` (extracted, tt) then printed -5.9 dBm, and -5.3 dBm with the final unit, Ls and Lg (CI run of
commit bca042b).

## Benches

**ngspice crashed (segmentation fault) in S-parameter benches.** `meas sp` on the S-parameter plot crashes
ngspice 45. The benches measure the sp plot with `meas ac`, which works on it.

**The trim bench was killed at 3.5 GB per ngspice run.** Every sp analysis keeps a plot of all node vectors
of the 200 RF transistor instances, and 32 sweeps a run added up. Each sweep now writes its Touchstone file and
then `destroy all`.

**The func bench read 0.3 dB less gain than the AC analysis (18.19 against 18.50 dB).** Gear integration at
the 20 ps steps that its error control chose damps a 2.44 GHz tone. Trapezoidal integration with reltol 1e-5
gives 18.48 dB, within 0.02 dB of the AC figure.

**Saving only v(out) emptied the S-parameter sweeps.** With `.save v(out)` ngspice no longer keeps the
S-parameter vectors, so the stab deck failed with "vector S_1_1 is not available". The decks save everything
and free each sweep with `destroy all` instead.

**The first iip3 run found no spectrum file.** `wrdata` writes the name it is given, with no `.data` suffix,
and the bench looked for `level0.data`. The bench reads `level0` and `level1`.

**The crossings record lost its schematic section.** `crossings/record.py` told extracted runs by the word
"Extracted", which signoff does not print (an extracted run ends with "Configured netlists"), so the first
extracted run replaced the section of the schematic run of commit f14aa8e. The script now tells them by
"Schematic of", and the schematic crossings were run again (`make crossings SCHEMATIC=1`) on the same commit
as the extracted ones.

**A planted fault's layout build failed: the kit's rfnmos PCell was missing.** In the CI run of commit
e3b6988 on a clean clone, the fault `output_resistor_as_rhigh` of `bistune` ended in error: its `make
layout` stopped at `layout/bistune.py` line 207 ('NoneType' object has no attribute 'dbbox'), after the
kit's PCell library had reported rfnmosHV_code.py as not found. The library writes each module that it
preprocesses to a fixed name in the temporary folder and deletes it after loading; signoff builds the faults
side by side, so one KLayout run deleted the module that the other was loading, and the library came up
without rfnmos. Fix: every KLayout run of the Makefile has a temporary folder of its own (`TMPDIR`).

**One `trim_diff` sample runs twice as long as the others.** In the CI run of commit f225096, sample 7 at tt
took 520 s of wall time against 200 to 415 s for the other nine: at code 6 its operating point failed
dynamic and true gmin stepping and only source stepping found it, 3.5 minutes of CPU for that one point
(the same deck alone). Run beside about 25 other ngspice processes on the 8 cores, the same sample went past
the bench's 20 minute time-out and gave no value. `.option rshunt=1e12` found that point in 4 s but made the whole sample's
deck slower, so it was not kept. The cause, which nodes stop Newton's method there, is not separated; not
fixed.

**The whole searches and two decide runs ran out of their time-outs.** The CI run of commit d31f6da on a clean
clone (2026-12-26, extracted core, the netlists of 0174ab9) failed after 101 minutes: the four searches and the
`decide` runs at ss_hot and ss_cold were still running at their time-outs of 60 and 30 minutes. The machine was
slower: `decide` printed 1252 to 1410 s of CPU at tt, ff_cold and the five samples against 475 to 727 s in the
CI run of 0174ab9. Fix: `patience = 2` in `signoff/bistune_diff.toml`, which doubles every tool's time-out; no
figure or limit changes. In the CI run of cbf3246 the searches took 3344 to 3922 s of wall time.

## Model

The first cut of the model took the gate-source branch's resistance at code 0 as R_g and only the
imaginary part of the source's shunt: at tt R_g came out at -15.9 ohm (the cascode's and the channel's
feedback seen through the two-port) and the model's Re(Zin) at 80 ohm, against a match near 50 ohm on the
sweep (`signoff sim signoff/bistune.toml model --corner tt`, work tree of 2026-12-24, not committed).
Fix: the branch's resistance beyond R_g and R_sw is kept as R_fb, noiseless, in the match; R_g comes from
the cold transistor (drain at 0 V, no gm), 0.46 ohm at tt; R_sw is what the branch's resistance gains over
code 0, diluted by the added capacitance; and the source's conductance (the body's transconductance,
12 mS) stays in the match as G_S.

A later try put the die on its package in the block simulations (the board's bond wires on VDD and VSS),
to bring the model's S11 nearer the sweep's. The two-port then lumps the ground wire's shared impedance
into the gate branch: R_g came out at -60 ohm and G_sh at 370 uS at tt, and the model's NF missed .noise
by 3.3 dB (same bench at tt and ss_cold, work tree of 2026-12-24, not committed). Fix: back to an ideal
supply and ground; the NF agrees within 0.17 dB at every corner (CI run of commit f54ef9a,
`doc/datasheet.md`). The price is the model's S11, which lacks the ground wire and picks 2 codes above
the production sweep; the code stays the sweep's.

With the cascode gate stopper strapped in a what-if (Metal1 across it, extracted core, tt) mu_min was 1.42
at 0.50 GHz, above the 1.28 with it: the damped supply decap now holds the stability alone. The stopper was
later taken out (next section).

## Noise figure and input network

The runs below are `signoff sim` runs of the project's benches on the work tree of 2026-12-24 (not committed
at the time), each at the corner named and with one ngspice thread; "extracted" marks runs on the drawn core.
The per-device figures come from ngspice's noise summary (`noise ... 1`, every device's share of the output
noise), first from hand-run copies of the rf bench's noise deck, then from the `noise` bench.

**Every NF figure was taken with the source resistor at 317 K.** ngspice 45 reads a resistor's `temp=` as an
offset from 27 C: the benches' `rsource emf lgin 50 temp=16.85` made its noise at 317.0 K whatever the
circuit's temperature (a deck of the resistor alone at .temp -40, 27 and 85), where `dtemp=-10.15` at 27 C
gives 290.0 K. The noise factor was therefore read 0.093 too high at every corner, about 0.2 dB at tt (2.61 dB
read where the source at 290 K gives 2.38 dB, core of commit 12e9acd). Fix: the benches give the source
`dtemp` from the corner's temperature (`rfbench.noise_source`), and the rf bench reads the source's own output
noise and stops unless it was made at 290 K within 0.5 K (`rf.check_source_at_t0`). The NF figures of commit
12e9acd and earlier, in these notes, the crossings record and the review table, carry the error; the model's k
was fitted to it.

**The cascode gate stopper made a tenth of the output noise.** The noise bench on the core of commit 12e9acd
(extracted, `doc/noise_contributors.md` of that run) gave xrstop 10.0 % of the output noise power at tt and
13.0 % at ss_hot, and Rq 10.2 and 13.5 %, against 5.9 and 7.4 % for M1's channel. The stopper's noise voltage
sits on M2's gate, and at 2.44 GHz the cascode node's capacitance lets M2 pass it to the output. With the
damped supply decap holding mu, the stopper is strapped. On the final core (extracted) `stab` reads mu_min
1.65 (tt), 1.64 (ss_hot), 1.68 (ff_cold) and 1.67 (ss_cold) without it and 1.52 to 1.53 with it, and `rf` at
tt reads NF 1.50 dB and S11 -19.7 dB without it against 1.96 dB and -13.2 dB with it (a what-if copy with the
stopper drawn back).

**Smaller units and a narrower M1 alone did not lower the NF (schematic, tt, stopper in).** With 12.6 fF
units (2.85 um) and 4.8 um switches, Ls 1.6 nH and Lg 11.5 or 12.3 nH, M1 as 80 fingers of 1.5 um (8 mA) read
2.72 dB at code 3 and M1 as 60 fingers of 2 um (6 mA) 2.61 dB at code 6, against 2.76 dB for the core as it
was, at code 7 (all with the source at 317 K). The per-device summary of the 60-finger run put the stopper at
0.21 of F - 1, Rq at 0.13, Lg at 0.11 and M1's channel at 0.06: the channel term that the model's k had
lumped was mostly the stopper and Rq. Fix: the stopper out (above), then the input network resized on the
extracted core.

**80 fingers with 12.6 fF units gave steps under 10 MHz (extracted, tt).** M1 back at 80 fingers of 2 um
(8 mA, Ct at code 0 of 271 fF against 208 fF with 60 fingers), Ls 1.4 nH, Lg 10 nH, two ground wires: the S11
minima of `rf`'s sweep ran from 2495 MHz (code 0) to 2350 MHz (code 15), 9.7 MHz a code, below the
specification's 10 MHz. With 60 fingers the same units give 11.2 to 14.9 MHz (`trim`, 10 samples, one ground
wire, Lg 10.6 nH) and 12.4 to 16.1 MHz with the final board. Ct at code 8 is 306 fF (`model`, tt), near the
procedure's 326 fF, and each code adds 12.1 fF. The on units are 0.29 of Ct at the picked code 7 at tt (Ct
294 fF, 85 fF above code 0), within the third that the procedure allows; counted with the off units' series
capacitance (Ct less M1's Cgs of about 189 fF, scaled from the 63 fF that 20 fingers add) the bank is 0.36 of
Ct. A bank held to a third on that count would need units under 11 fF, and the steps would fall below the
11 MHz that the trim rows need for margin, so the units stay at 12.6 fF.

**The match was 13.9 dB deep at ss_cold with one ground wire (extracted).** With the 60-finger core, Ls
1.4 nH and Lg 10.6 nH, `rf` read S11 in band -17.2 dB (tt, code 9), -15.5 dB (ss_hot) and -13.9 dB (ss_cold);
the real part at the S11 minimum rose from 27 ohm at code 0 to 48 ohm at code 15 (tt). A second VSS pad with
its own 1 nH bond wire beside the first (coupling 0.3) at Lg 10.5 nH gave -17.3 dB at ss_cold (-14.3 dB with
one wire at the same Lg) and -21.9 dB at tt, and mu_min 1.64 at ss_hot. The board carries both wires, and Lg
is 10.8 nH so that tt picks code 7 or 8.

**The planted Rq fault was no longer caught.** With the stopper out and the second ground wire in, Rq drawn
as rhigh (about 340 ohm, `tests/faults/output_resistor_as_rhigh.patch`) left mu_min at 1.06 (ff_cold) to 1.24
(ss_hot), code 15 at 10 GHz (`stab` on the planted copy), so the stability row passed; the gain rose to
26.4 dB at tt and the `iip3` bench refused its IM3 slope of 3.5 (compression), which gives no figure, and
signoff's fault check wants a row that goes from pass to fail (CI run of commit 42bff13 on a clean clone,
`SIGNOFF FAIL` on `faults`). Fix: the plan's gain budget says the gain must stay under 20 dB so that the
output does not set IIP3; that ceiling is now the project's own row `gain_ceiling` (`rf.gain_db` at most
20 dB, 18.2 dB at ff_cold on the design), and the fault names it. CI of e5d2e29 catches it.

## Differential variant

**The first-cut board put the differential match at code 11 and the real part at 61 ohm a side
(schematic, tt).** With the single-ended board's Lg 10.8 nH and Ls 1.4 nH the `rf_diff` sweep found the
Sdd11 minimum of code 8 at 2515 MHz, so the picker chose code 11, and the input read 60.8 ohm a side at
2.44 GHz. The 52-finger halves have less Cgs than the 60-finger stage, and the 0.3 coupling of the two
source wires leaves the differential mode 0.7 Ls of degeneration. Lg 11.35 nH and Ls 1.05 nH put the code-7
minimum at 2440 MHz with 50.2 ohm a side, but the real part at ss_hot fell to 44.9 ohm. Ls 1.07 nH holds it
at 45.3 to 54.4 ohm over the four corners at their picked codes, and tt still picks code 7.

**The first mixed-mode conversion paired the wrong ports.** The benches first numbered the ports lgp, outp,
lgn, outn, as if scikit-rf's `se2gmm` paired port 1 with port 3. It pairs neighbouring ports, and the
known-answer test of a 300 ohm resistor across the input pair read Sdd11 = 0.875 instead of 0.5. The ports
are now lgp, lgn, outp, outn (`model/diff.py`, `benches/decks.py`), and the test stays in
`tests/test_diff.py`. No bench figure was taken with the old numbering.

**The single-ended trim unit stepped the differential match 21 to 36 MHz (schematic, tt, 10 samples).** A
52-finger half has less Cgs than the 60-finger stage, and with Ls 1.07 nH its source follows the gate less,
so each 12.6 fF unit moved the Sdd11 minimum further than in bistune: the largest step came within 4.3 MHz of
the specification's 40 MHz (`signoff run signoff/bistune_diff.toml` on commit 1c5f8bb). The banks of
bistune_diff now use their own unit (`trim_unit_diff`, a 2.2 um MIM of 7.6 fF with a 2.9 um switch), and Lg
rose from 11.35 to 12.45 nH to re-centre tt on code 7: `trim_diff` reads 14.6 to 20.2 MHz over the 10
samples (`signoff sim signoff/bistune_diff.toml trim_diff --corner tt --samples 10`, work tree of commit
c81970c with the new unit).

**The differential gain was 19.1 dB at ff_cold, above the plan's 15 to 18 dB (schematic).** With the new unit
and Lg, `rf_diff` read 19.1 dB at ff_cold and 16.3 dB at ss_hot with bistune's 82 ohm de-Q resistors. They are
70 ohm in bistune_diff (4.7 um wide): 17.9 and 15.1 dB.

## Start-up search detectors (differential schematic)

**The first LO detector balanced six codes below the sweep (tt).** With the mixer's switches driven straight
from the injection's drive nodes, OUTA - OUTB crossed zero at code 5 while the production sweep picked code
11 (`lo_codes`, the first cut). The cause is the loop itself: in ac runs the gate-source voltage at the
production code lags the injection's drive by 98.0 to 100.3 degrees at the eight corners of the study, not
90, because of the source bond wire's and the gate's losses. Fix: an rc lag of about 12 degrees (an rppd
before the coupling MIM) in the mixer's drive, which moves the balance between codes 11 and 12 at tt.

**The LO detector's transient stopped at its first step at three corners.** 'Timestep too small' at
t = 40 to 50 fs at ff_cold, x_ss_hot_wcs and x_ff_cold_bcs, at the cascode node or a trim driver, with the
LO's first edge at the operating point's instant and the same again with 4 ps steps. Fix: the LO starts
100 ps after the operating point, and a run that still stops is repeated with rshunt=1e10 and then with
shorter steps, the CPU time of every attempt counted.

**The oscillation detector never started (tt).** MIMs of 6.5 pF a side switched between the sources gave
the loop -58 ohm of differential input resistance at 2.44 GHz, +42 ohm with the 100 ohm source, and a noise
kick died away (26 uV after 16 ns). With 5.0 pF the loop's resistance at its reactance zero is still +27 to
+65 ohm at every corner. M1's series negative resistance is at most gm X_gs X_s with gm X_gs about 3.3 in a
matched core, and a larger X_s moves the zero to 2.66 to 2.91 GHz, where it shrinks again. The method was dropped.

**The comparator decides small inputs either way.** The StrongARM latch, read 1.2 ns after its strobe,
read -0.046 mV high at tt in one run and +0.029 mV low at x_ss_cold_bcs in another, against 0.04 to 0.12 mV
a code at the mixer's output. Not fixed in the study; the plan's chopped decision cancels the latch's
offset along with the mismatch offsets, and more gain ahead of the latch widens the margin.

## Resonance detector (differential schematic)

These figures come from runs of the `decide` bench with `signoff sim` on the work trees named, while the
detector was designed, and from short design decks that are not kept in the project. Every figure is from
the schematic.

**The ratio of two MIMs did not turn the demodulation.** The first cut summed LO I and a sixth of LO Q on the
quad's gates through two MIMs, to turn the demodulating phase by about 10 degrees. With `decide --codes 7,11`
at tt (first-cut tree, before commit 94147f8) the mixer's output swung by 20 mV between the two chop states
and moved less than 0.3 mV between codes 7 and 11: the detector was at the peak of its response, not at its
zero. The quad switches hard, so it follows the sign of the larger of the two drives and the smaller one only
moves its edges. Short decks with the injection from LO I alone and from LO Q alone (tt, codes 7 and 9)
showed the loop's response 79 degrees from LO I in the mixer's frame, 1.5 degrees a code. Fix: the ratio
moved to the injection, which the loop takes linearly (100 fF from LO I and a small MIM from the inverted
LO Q), and the quad is driven by LO I alone.

**One gain stage left a code at about the comparator's offset.** With a single resistor-loaded pair (gain
4.4 in the short decks) the comparator's input moved 4.4 mV a code at ss_hot (`decide`, work tree of
commit 94147f8), against about 2 mV of offset expected from the 16/0.5 um input pair. Fix: a second equal
stage ahead of the cds capacitors, where its offset is chopped with the rest: 13.6 mV a code at ss_hot and
36 mV at tt (commit c916577).

**The comparator kept its last decision for inputs up to several millivolts.** In the same runs DEC never
changed, although the comparator's input changed sign between the two decisions. A design deck of the
comparator alone, with 5 mV either way, decided the same way twice: the nand latch that held DEC loaded
lata and latb with gate capacitance that depends on the latch's state. Fix: one equal inverter on each
output and a nor latch behind them; the deck then decided 0.5 mV either way correctly.

**The production sweep took over 11 minutes at ss_cold.** The latch that holds DEC sat half way at the
operating point, and every code's operating point went through gmin stepping. Fix: an NMOS clears the latch
while EN is low; the operating point and a three-point sweep then took 12 s.

**The transient stopped at its first step at tt once klu was on.** 'Timestep too small' at 50 fs at the
cascode's inner node (commit 94147f8). Fix: itl4=100 and gmin=1e-15 with klu in `decide`, which ran through
in a short deck, and retries without klu and then with 4 ps steps, as in the study.

**The two-stage detector read the decisions with the wrong polarity.** The second stage made the chain
non-inverting, so the comparator's input fell with the code, and the bench's convention (DEC high for a
code below the balance) had been set for one stage. Every margin of commit c916577 is therefore printed
with the wrong sign; the balance figures below are read from them with the sign corrected.

**The corners spread the balance over 2.6 codes, the cold ones highest.** With the Q share at 11.7 fF the
comparator's zero lay 0.5 codes above the production code at ss_hot, 1.0 at tt, about 2.5 at ff_cold and
about 3 at ss_cold (`decide` at the four corners, commits 94147f8 and c916577), so ff_cold and ss_cold
decided wrong at p + 2. The cause was not separated. Fix: a Q share of 9 fF centres the spread (ss_hot -1.3,
ss_cold +1.3 codes), and all four corners decided right.

**Separate gates for the injection and the demodulation made the balance a matter of mismatch.** With the
centred Q share, five fixed-seed samples at tt (`decide --samples 5`, the tree of commit c916577 with a 9 fF
Q share) put the comparator's zero from 3.7 codes below to 1.0 code above p, and two samples decided one of
the two codes wrong. A code is about 1.5 degrees, 1.7 ps at 2.44 GHz, so a few picoseconds of delay mismatch
between the chain that drove the injection and the one that drove the quad, which the chop does not remove,
moved the balance by codes. The same tree also drew 3.13 mA at ff_cold; 80 fF of injection and 60 fF of
dummy load on the demodulation's drive brought that to 2.84 mA with the balance unchanged.

**Swapping the sensed currents ahead of the quad turned the loop's phase by about 18 degrees.** A chop by
four switches between the sense devices and the quad, with one drive node a half for the injection and the
quad, put the balance about 12 codes below p at ss_hot and 6.5 at ss_cold. The switches' resistance and
junctions add a pole in the sense path alone, which moves with the corners. Fix: the chop inverts the shared
drive node, so the test signal and the demodulation flip together and the quad's product keeps its sign, and
four PMOS switches behind the quad, which carry only its dc and baseband currents, swap its outputs in step.


**Inverting the shared drive node and swapping the quad's outputs left the lo's self-mixing in.** With one
node a half driving both the injection and the quad, chop inverting that node and four PMOS switches behind
the quad swapping its outputs in step, tt decided right with the zero 0.95 code above p, but five samples
at tt read -464 to -94 mV at p - 2 and +195 to +641 mV at p + 2 (`decide`, work tree after commit
c916577), all zeros several codes below p, and ss_hot, ff_cold and ss_cold each decided p + 2 wrong. The
lo that reaches the quad's sources through its gate capacitance mixes with the quad's own drive; that
product is even in the lo and keeps its sign when both flip, so the swap turns it into an offset that the
cds does not remove, and mismatch makes it large. Fix: back to the chopped injection with the quad's drive
never inverted, with the lo's gates and the quad about twice as large against delay mismatch.

**Gates twice as large on the lo's path did not narrow the mismatch spread.** With every gate of the lo
paths and the quad about twice the width (the chopped-injection design otherwise unchanged), the same five
samples put the zero at -4.1, +0.1, -2.3, -1.4 and +1.2 codes against p (`decide --samples 5`, work tree
after commit c916577), against -3.7, +0.6, -1.4, -1.3 and +1.0 before, sample by sample alike; ss_hot and
ff_cold decided p - 2 wrong, and the detector drew 3.56 mA at ff_cold. The spread therefore comes from
devices that the change left alone, not from the lo gates' delays, and its cause is not found. The design
went back to the minimum-size lo paths, the one that decides right at the four locked corners; the
mismatch row stays unmet (`signoff/pending`).

**The lo paths' timing, set mostly by the kit's size-independent length and width draws, spreads the
balance by about a code.** A code is 1.5 degrees of loop lag at tt, 1.7 ps at 2.44 GHz, and every
picosecond between the injection's drive and the quad's drive that the chop does not remove moves the
balance by 0.6 code. The detector alone (`make lo-timing`, bench `lo_timing` of `study/decide.toml`,
`study/lo_timing.py`, schematic, commit f7500e2) puts that error at 2.70 ps nominal, which the Q share
centres, and spreads it by 1.71 ps (sigma, 30 fixed-seed samples at tt), about 1.0 code. With the kit's
per-device length and width draws set to zero (2 nm and 4 nm whatever the device's size, bench
`lo_timing_no_geometry`), the spread is 0.85 ps. Those draws do not shrink with a device's width, which is
why gates twice as wide left the samples' zeros where they were. The aim, a third of a code, is 0.57 ps: out
of reach for two separate chains of four gates each even without the length and width draws. What stands
open for the next attempt: fewer gates between the shared LO input and the two capacitors, or a decision that
does not rest on the timing of two paths. The comparator adds its own offset: sample 8 at tt decided p - 2
wrong with +18.2 mV at its input, sample 19 decided one of its two codes wrong with +28.8 and +49.7 mV, and
sample 2 decided p + 2 right with -6.7 mV (`make decide-record`); its 2 um latch pair at 0.13 um is the
likely source, not separated by a run.

**The LO input inverters draw current while the detector is off.** In the first form each LO pin drives an
inverter with three lo_path loads that no control gates, so the four inverters switch whenever the radio's
LO runs, EN low included (design review R48 put it at about 0.3 mA by C V f). Bench `lo_idle` (code 7, EN
low, the LO started after the operating point) reads a rise of 151.6 uA at tt, 141.8 uA at ss_hot, 162.4 uA
at ff_cold and 142.6 uA at ss_cold, against the row `lo_idle_current` of 10 uA; the LO's own component at
RFINP, RFINN, OUTP and OUTN stays below -103 dBm into 50 ohm. Fix: the second form gates its input stage
by EN; until it is built the row stands in `signoff/pending`.

## Resonance detector, second form (differential schematic)

These figures come from `decide` at the four locked corners and from `lo_timing` at the eight corners of
`study/decide.toml`, run with `signoff sim` on work trees after commit 5acbc28 while the second form was
designed; the residual is the comparator's zero against p in codes, 2 (margin_low - margin_high) /
(margin_low + margin_high). Every figure is from the schematic.

**The timing bench held the sense gates at a fixed 0.55 V.** Its first cut read a corner spread of 14.2 ps
in the timing error, with the sense current between 3.9 uA (ss_cold) and 51 uA (x_ff_hot_lv), so the quad
commutated slowly where the current was small. On the die the sense finger sits at the amplifier's own bias,
100 uA at every corner. Fix: the gates follow a replica finger at 100 uA; the same netlist then read -6.16
to -3.59 ps, a spread of 2.6 ps.

**The quad's gates on the drive nodes themselves decided on the third harmonic.** With the quad's gates wired
to the drive nodes, so that it commutated at their crossing with no coupling MIM or bias resistor, the zero
lay 6.3 codes below p at tt and the decisions at p - 2 and p + 2 read -789 and +841 mV at ff_cold, almost
independent of the code. The injection's current pulses have a third harmonic about as large as their
fundamental, the source node's impedance is 104 ohm at 7.32 GHz against 14.5 ohm at 2.44 GHz (ac of the
core with 120 um switches at tt, code 7), and a hard-switched quad demodulates that harmonic with a third of its weight. Fix: the
quad's gates back on 40 fF with a 40 fF shunt and a bias, as in the first form, so that it switches softly.

**Wide switches tuned the source node towards the third harmonic.** With 120 um switches the balance lay 14.5
codes below p at ff_cold (-534 and +706 mV), against -4.4 codes with 40 um switches in the same tree. Their
junctions add to the source node's capacitance and move its resonance with the source inductance down
towards 7.3 GHz. Fix: 40 um switches, whose simulated lag (ac, the injection path alone) is 1.83 to 2.99 ps
over the eight corners, and a weak driver (6/3 um into about 180 fF) whose slow edges carry little third
harmonic; the strong driver of 12/6 um left -2.4, -1.0 and -4.4 codes at tt, ss_hot and ff_cold, the 4/2 um
driver -2.1, -0.1 and -2.3 codes with 5.3 mV a code at ss_hot, and 6/3 um with 120 fF of injection kept
the spread with 7.9 mV a code.

**Half A's routing kept while off made the operating point fail at ss_cold.** To give the sources the same
capacitance in the production sweep as in a decision, the A switches stayed on while EN was low. The sweep
at ss_cold then failed at codes 6 and 8 ('AC operating point failed', every node NaN in the bias resistors'
model), and starting guesses for the cascode, bias and detector nodes made the sweeps two to three times
slower without curing it. Fix: all four switches off while EN is low and each plate held at VSS by a small
NMOS; the same sweep then ran its 16 codes at ss_cold in 123 s. The stacks of the gated LO inputs also get a
pull-down while off, since their middle nodes float with the LO pins low.

**Two sense fingers and a 1 um quad put a code-independent term in the decision.** The timing bench read a
spread of 1.35 ps over the eight corners with two sense fingers a half, a 1 um quad and 2 kohm loads, against
3.44 ps before, but `decide` then read +125 and -71 mV at tt and +49 and -43 mV at ss_hot: both decisions
called the resonance above 2.44 GHz, with about 1.4 mV a code at ss_hot. The cause was not separated. Fix: back
to one finger, the 2 um quad and 4 kohm loads; the quad's bias at 0.86 VDD in place of 0.75 VDD narrowed the
bench's spread from 3.44 to 2.78 ps, and `decide` then put the zero 1.35 to 3.3 codes below p at the four
locked corners, within 1.95 codes of each other (before, at 0.75 VDD and 15.4 fF of Q, ss_hot and ss_cold had
read +1.89 and +3.1 codes; tt and ff_cold were not run); the Q share was set from that run.

**The Q share was set from a sensitivity that the bias change had inflated.** Between a run at 15.4 fF of Q with
the quad at 0.75 VDD and one at 11.9 fF with 0.86 VDD the balance at ss_hot moved 4.3 codes, read as 1.2 codes
a femtofarad; 14 fF, chosen from that, left the zero 2.4 codes below p at tt and decided p - 2 wrong there
(`decide` in the CI run of 40a6050, stopped). That run and the one before gave 0.43 code a femtofarad from
the Q share alone. Fix: 17.7 fF, with the balance at -0.92 to +0.37 codes at the four locked corners (CI run
of 2544289).

**The gated LO input's stack pull-down fought its pull-up.** The first pull-down on the middle of each LO
input's NMOS stack (0.5/0.13 um, on while EN is low) conducted against the gate's PMOS whenever the LO pin was
high, so the supply current fell by up to 10.85 uA when the LO started (`lo_idle`, ff_cold) instead of
staying put. Fix: a weak, long pull-down (0.15/10 um); `lo_idle` then read a rise of 1.95 to 5.52 uA at the
four locked corners.

## Detector comparator (schematic)

These figures come from the `comparator` bench run with `signoff sim` in a work tree of the project, 30
fixed-seed samples at a corner.

**A preamplifier with narrow rhigh loads left part of its offset in.** The first auto-zeroed design had
8/0.5 um input devices, 0.5/9 um rhigh loads and a StrongARM with a 4/0.3 um pair and 2/0.26 um latch
devices. It gave 1.32 mV sigma at tt and 1.93 mV at ss_hot, with a worst sample of -4.34 mV against the
3.4 mV limit. A 16/0.26 um preamplifier pair and a StrongARM of 8/0.4 um and 2/0.4 um brought ss_hot to
1.19 mV, and a StrongARM of 16/0.5 um and 4/0.5 um only to 1.11 mV. In the worst of those samples ideal
30 kohm loads halved the offset (-2.87 to -1.43 mV). The kit draws a resistor's width with 10 nm sigma, 2 %
of a 0.5 um wide rhigh, and auto-zeroing divides the preamplifier's offset only by its gain plus one (about
8). Fix: 2/44 um rhigh loads, with 0.71 mV sigma at ss_hot.


## Start-up search (differential schematic)

**The LO's Q phase lay 2.46 ps late 2.5 us into the run.** The benches wrote the LO's pulse times with six
significant digits, enough for `decide`, whose LO starts at 100 ps, but at a start of 2.5 us that rounds
LO Q's quarter-period delay of 102.459 ps to 100 ps, about 1.4 codes of phase at 1.7 ps a code. Fix: the LO's
times are written to a femtosecond (`decide.picoseconds`); `decide`'s deck reads the same numbers as before.

**The detector's decisions depend on the largest time step, and one step holds for a whole run.** The deck
of `decide` at tt (codes 5 and 9, schematic, the tree of commit 2be03ce) read +86.68 and -39.93 mV at the
comparator with a largest step of 5 ps, +87.91 and -36.50 mV with 10 ps (the bench's), +109.69 and -12.40
mV with 20 ps, +110.41 and -9.79 mV with 50 and 100 ps: beyond 10 ps both decisions move by about 23 mV,
0.7 of a code, though the number of steps barely changes (22393 accepted steps at 10 ps, 17402 at 100 ps,
since the LO's edges set breakpoints). Holding 10 ps through the search's 2.5 us of power-up and wait did
not finish in 60 minutes of CPU at tt (`signoff sim signoff/bistune_diff.toml search --corner tt`, schematic,
the same tree, stopped by signoff's time-out). A pulse train of breakpoints every 10 ps was slower still: the decide
deck had not ended after 992 s of CPU, against 389 s with a 10 ps largest step, and was stopped. Fix: the deck's largest step is 200 ps, and `benches/ngshared.py` runs it in ngspice's
shared library, whose synchronisation callback holds every step to 10 ps from the LO's start.

**ngspice tightened the truncation tolerance of the whole deck for the logic.** A deck with XSPICE devices
(d_cosim and its bridges) runs with trtol 1 instead of 7 ("Reducing trtol to 1 for xspice 'A' devices"):
the whole search took 2064 s of CPU for 104380 accepted and 21096 rejected steps. With `.option xtrtol=7`,
the truncation control of `decide`, it took 1405 s for 79066 and 910, and the four decisions moved by 1.9 to
3.5 mV (tt, schematic, the search deck of commit 2be03ce's tree run through libngspice). The search keeps 7.

**The bench took DONE's first rise from the supply's ramp.** With MODE read low DONE is high, and while the
supply rises from 0 V the input cell of MODE reads low, so the DONE pin follows the supply up to mid-rail at
50 ns, long before the reset's release, and the first search deck, run by hand, measured DONE there. Fix:
EN's and DONE's rises are taken after RST_N's release. The radio reads DONE only once it has released RST_N.

**The shared-library runner crashed before its first deck.** `benches/ngshared.py` first called
`ngSpice_nospiceinit` before `ngSpice_Init`, so that the library would not read a `.spiceinit`; with
ngspice 45 that call ended the process with a segmentation fault: the first `search` run at tt (commit
f1adfff) failed after its sweep, and the five samples started beside it were stopped. Fix: the call is gone,
and the runner refuses to start where a `.spiceinit` in the working folder or the user's home would be read
(commit d9a7360).

## Bistune-D drawn (extracted)

**Extraction moved every corner's pick to code 0.** On the first extraction of the drawn core (a first
drawing of the detector in its slot), with Lg 12.45 and Ls 1.07 nH, `rf_diff` picked code 0 at all four
locked corners: the Sdd11 minimum of code 7 lay at 2330 MHz at tt, about seven codes below the band. The
real part of the differential input at the picked codes was 72 to 83 ohm against 100. Lg 11.3 nH put tt on
code 7 with Sdd11 at -14.9 dB at ss_hot (code 9); Ls 1.35 nH brought the real part to 87 to 100 ohm, and
Lg 11.55 nH re-centred the codes (`signoff sim signoff/bistune_diff.toml rf_diff --corner X`, extracted).
Larger Ls raised the codes, since the bank's share of the gate-source capacitance then matters less.

**Drawn, the common mode had mu 0.74 at 0.63 GHz (code 0, tt, extracted).** The schematic's common mode
held 1.33 at 0.53 GHz. A what-if on the extracted netlist found the cause: without the wiring capacitance
to VSS mu rose to 1.45, without only the gates' (43.6 fF each) to 1.07, without only the pads' side of Cdc
(RFINP and RFINN, 23.7 fF each) to 0.92. The die's ground moves on its bond wire with the common-mode
current that returns through the supply decap, and these capacitances bring that movement to the gates.
With Lg 12.45 and Ls 1.07 nH mu was 0.51. Damping alone could not hold it: 14 ohm in place of 7 gave 0.71,
3.5 ohm 0.59. Fix: the supply decap is three times larger, 16 MIMs of 70 um (118 pF) with 4.2 ohm (near
sqrt(2 nH / 118 pF)): `stab_diff` at tt reads 1.22 at 0.47 GHz, and the what-if at the other three corners
1.25 to 1.26.

**The comparator, drawn, decided against +8 mV.** Its first drawing put the a and b nets of each pair on
tracks with different neighbours: on the extracted cell the 30 samples at tt lay at +6.5 to +9.5 mV, about
one code's signal at ss_hot, though the row, which judges only sigma, passed (0.86 mV). The largest
one-sided couplings were latb to PB (6.41 fF against 0.55 fF for lata to PA) and ctail to sideb (6.66
against 2.37 fF). Fix: both pairs common-centroid about their tails, a pair whose tracks meet swapped at the
axis on a Metal3 and Metal4 staircase, VSS shielding the lowest mirrored channel, strobe and on on the track
next to their row: nominal -0.12 mV at tt, 30 samples mean -0.40 mV and sigma 0.587 mV (`signoff sim
... comparator --corner tt`, extracted cell).

**Spice read the detector's buffered CHOP and EQB as the ports themselves.** The second inverters of CHOP
and EQB in `resonance_detector` drove nets named chop and eqb, which spice, blind to case, joins to the ports
CHOP and EQB: each pair of inverters latched its own input, the NOR of switch a took CHOP straight from the
pin and the comparator took EQB from it, and the logic's drivers overpowered the inverters at every edge.
Drawing the detector from the netlist found it. Fix: the nets are chopd and eqbd. The decisions on the
schematic were taken with the loop in place and are not retaken.

**The operating point at ss_cold failed on nets that reach no device.** Magic leaves 53 nets over the bent
poly resistors' bodies, joined to the rest by capacitance alone, and signoff ties each to ground through
1e15 ohm. With them `rf_diff` at ss_cold spent minutes on codes 7 and 9, whose operating points failed
gmin stepping, source stepping and the transient start. ngspice's rshunt of 1 Tohm made them converge but
slowed every sweep tenfold (two codes at tt took 126 s against 12 s), since it also shunts the models'
internal nodes; 1 Tohm on the 53 nets alone left code 11 failing after code 10 in a sweep. Fix: the command
benches include the extracted netlist with 1 Tohm from each of its 216 nets to VSS (`benches/rfbench.py`,
tied_netlist), and `stab_diff` and `trim_diff` became command benches for it; `rf_diff` at ss_cold then swept
every code in 6 to 13 s.

**The decide bench could not find the comparator's nodes.** It probed v(xdut.xdetector.ga), which the flat
extracted netlist calls xdut.xdetector_ga, and its first run at tt failed after the sweep. Fix: the
benches name nodes inside the dut through rfbench.inside.

**The kit's 2.2 um MIM has a TopMetal1 plate narrower than TM1.a.** The cmim PCell draws a 1.26 um plate at
that size against the rule's 1.64 um (kit's DRC deck). The trim units' top plates are widened by the G strips
over them; the dummies' plates, which no strip covers, are widened in `layout/bistune_diff.py`.

**The first 70 um decap MIMs were drawn open.** The straps that join the top plates were placed as for the
58 um MIM, whose TopMetal1 plate reaches 0.02 um from its edge; at 70 um the kit's plate stops 0.35 um in,
so every strap ended 0.25 um short of its plates (LVS: 15 unmatched top plates) and left a notch (TM1.b).
Fix: the straps start 0.45 um inside each MIM.

**The whole search at ss_cold landed 3 codes above the pick (extracted, three attempts).** With the 34.6 fF Q
share the four locked corners' balances lie at -0.89 (tt), -0.19 (ss_hot), -1.35 (ff_cold) and +1.92 codes
(ss_cold), a spread of 3.3 codes against the schematic's 1.3, and in the search, whose decision at code 8
read +2.5 mV at ss_cold, ss_cold landed on code 8 against the pick of 5 (CI runs of 7eb3d00 and 0174ab9). Two
more shares were tried outside CI on the same extracted netlist, with the Q MIMs resized in it
(`benches/search.py` at ss_cold and `benches/decide.py` at ff_cold, each run alone): 32.5 fF landed ss_cold
on code 6 (+1) and kept both decisions right at ff_cold with 6.5 mV at p - 2; 31.0 fF landed ss_cold on
code 6 (+1) too but decided wrong at ff_cold's p - 2 (-25.3 mV). Every share moves all four balances
together, about 0.32 code a fF at tt, so a share that brings ss_cold's search within two codes takes the
ones below p further down: at 32.5 fF the tt sample whose balance lay at -1.53 codes would lie near -2.2 and
decide wrong at p - 2 (not run). The row stays open in `signoff/pending` with 34.6 fF, the share that CI
judged; the spread over the corners, which extraction and Ls 1.35 nH widened, is the detector's to close.
