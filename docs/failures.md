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
