# Integration

The core of Bistune (`spice/bistune.spice`) is built from the blocks below, one subcircuit a file. The coils, the
package, the pads, the mixer load and the trim drivers are not part of the IP. The benches model them in
`benches/board.spice`, and an integrator must give the core the same surroundings.

## Blocks

| block | file | ports |
|---|---|---|
| lna_stage | `spice/lna_stage.spice`, typed out by `spice/lna_stage.py` | G S D VCAS VSS |
| trim_unit | `spice/trim_unit.spice` | G S T VDD VSS |
| trim_bank | `spice/trim_bank.spice` | G S T0 T1 T2 T3 VDD VSS |
| lna_bias | `spice/lna_bias.spice` | IREF G VCAS VDD VSS |
| bistune (core) | `spice/bistune.spice` | RFIN SRC OUT VDD VSS IREF T0 T1 T2 T3 |
| drawn core | `layout/bistune.py` (KLayout, the kit's PCells), `make layout` writes `build/bistune.gds` | the core's ten ports, labelled on metal |
| board (not the IP) | `benches/board.spice` | package, coils, pads, mixer load, trim drivers |

## Board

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

## Bistune-D board

The board of Bistune-D (`benches/board_diff.spice`) differs from the single-ended one as follows:

| part | value |
|---|---|
| Lg | 11.55 nH, Q 30, one per side |
| Ls | 1.35 nH, Q 20, one bond wire per side, the two side by side (coupling 0.3), so the differential mode sees 0.95 nH |
| Ld | 10 nH, Q 8, one per side |
| package | one 1 nH bond wire each on VDD and VSS |
| mixer input | 100 fF from each of OUTP and OUTN to the die's VSS |
| search pins | LOIP, LOIN, LOQP and LOQN from the radio's quadrature LO, behind 50 ohm; EN, CHOP, EQB and STROBE from the search logic; DEC into the logic (5 fF); held low by `benches/pins_diff.spice` for static trim pins |

Lg and Ls centre the match of the extracted core: the production pick is code 8 at tt, 9 at ss_hot, 6 at
ff_cold and 5 at ss_cold, with the real part of the differential input at 84 to 97 ohm at 2.44 GHz at the picked
codes (`doc/failures.md`, "Bistune-D drawn"). On the schematic they were 12.45 and 1.07 nH. The blocks of Bistune-D are listed in `doc/differential.md`.
