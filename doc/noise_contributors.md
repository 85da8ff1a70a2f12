# Noise contributors

This page was typed out by `datasheet/noise_table.py` from the runs `build/noise/tt/spec/noise/tt`, `build/noise/ss_hot/spec/noise/ss_hot` of `make noise-table` (configuration `datasheet/bistune.toml`, bench `noise`) of commit a567169, 2026-12-24 17:10 UTC, and every figure in it is from the extracted core at its picked trim code, at 2.44 GHz.

| Group | At the gate | tt: share (part of F - 1) | ss_hot: share (part of F - 1) |
|---|---|---|---|
| Source resistor (rsource, 290 K) | no | 57.83 % (1.0000) | 48.35 % (1.0000) |
| Lg series resistance (rlg) | no | 5.32 % (0.0920) | 5.31 % (0.1098) |
| Ls series resistance (rls) | no | 0.56 % (0.0097) | 0.60 % (0.0124) |
| M1 channel (idid, ididedge, igig, flicker) | yes | 5.87 % (0.1014) | 7.40 % (0.1530) |
| M1 gate resistance (rgate) | yes, series | 0.22 % (0.0038) | 0.22 % (0.0046) |
| M1 substrate, junctions and leakage (rbulk, rwell, rjuns, rjund, ibs, ibd, igs, igd) | yes | 0.25 % (0.0043) | 0.24 % (0.0049) |
| M2 cascode | no | 2.05 % (0.0354) | 2.73 % (0.0565) |
| Rb gate feed (xrb) | yes, shunt | 0.35 % (0.0061) | 0.37 % (0.0077) |
| Bank holds (PMOS) | yes, shunt | 0.62 % (0.0106) | 0.35 % (0.0072) |
| Bank switch gate resistors (rhigh) | yes, shunt | 0.12 % (0.0020) | 0.14 % (0.0030) |
| Bank switches | yes, series | 1.91 % (0.0330) | 2.17 % (0.0450) |
| Rq de-Q resistor (xrq) | no | 10.20 % (0.1764) | 13.54 % (0.2801) |
| Ld series resistance (rld) | no | 0.67 % (0.0117) | 0.82 % (0.0170) |
| Bias (m3a to m3e, m4, R1, R2, stopper) | no | 10.03 % (0.1734) | 12.99 % (0.2687) |
| Supply decap damping (xrdec) | no | 3.71 % (0.0642) | 4.43 % (0.0917) |
| Bond wires (rbondvdd, rbondvss) | no | 0.23 % (0.0039) | 0.25 % (0.0051) |
| Trim drivers (rt0 to rt3) | no | 0.02 % (0.0003) | 0.02 % (0.0004) |
| Other (MIM series resistance, dummies, riref, floating-net ties) | partly | 0.05 % (0.0009) | 0.05 % (0.0011) |
| Picked code | | 8 | 9 |
| F (NF) | | 1.729 (2.38 dB) | 2.068 (3.16 dB) |
| Shunt at G for the same noise: Rb, holds, rhigh (uS) | | 16.1, 28.1, 5.3 | 17.7, 16.4, 6.8 |

Beyond Rb, the largest shunt at the gate is the bank's holds (PMOS), at both corners. At tt they make 1.7 times the noise of Rb (62.2 kohm), as much as a shunt of 28.1 uS at G would, and the three shunt groups together make the noise of 50 uS at G. The remaining gate-side groups are M1's own parts and the switches of the units that are on, which lie in series in the gate-source branch, not across it.

A group is at the gate when its devices have a terminal on G or on a trim unit's inner node (its switch node or its switch gate). The kit's sg13_lv_nmos with rfmode=1 is one PSP instance whose noise ngspice prints by generator, and M1 is split by those names: idid, ididedge, igig and flicker make its channel row, rgate its gate resistance, and rbulk, rwell, rjuns, rjund, ibs, ibd, igs and igd its substrate row. Of the bias row, the cascode gate stopper (xrstop) alone makes 10.0 % at tt and 13.0 % at ss_hot.

ngspice gives rsource, with temp=16.85, its noise at 317 K instead of 290 K, so the source's part is set to 4 k T0 Rs |H|^2 with the gain H of the same run, and F is the total over that part. Referred to 4 k T0 Rs through inoise_spectrum, as the rf bench reads it, the same runs give 2.61 dB at tt and 3.35 dB at ss_hot.
