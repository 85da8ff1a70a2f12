# Noise contributors

This page was typed out by `datasheet/noise_table.py` from the runs `build/noise/tt/spec/noise/tt`, `build/noise/ss_hot/spec/noise/ss_hot` of `make noise-table` (configuration `datasheet/bistune.toml`, bench `noise`) of commit 6648869, 2026-12-24 18:11 UTC, and every figure in it is from the extracted core at its picked trim code, at 2.44 GHz.

| Group | At the gate | tt: share (part of F - 1) | ss_hot: share (part of F - 1) |
|---|---|---|---|
| Source resistor (rsource, 290 K) | no | 70.73 % (1.0000) | 63.36 % (1.0000) |
| Lg series resistance (rlg) | no | 8.08 % (0.1143) | 8.64 % (0.1363) |
| Ls series resistance (rls) | no | 0.48 % (0.0068) | 0.55 % (0.0087) |
| M1 channel (idid, ididedge, igig, flicker) | yes | 4.56 % (0.0644) | 6.33 % (0.1000) |
| M1 gate resistance (rgate) | yes, series | 0.36 % (0.0051) | 0.39 % (0.0062) |
| M1 substrate, junctions and leakage (rbulk, rwell, rjuns, rjund, ibs, ibd, igs, igd) | yes | 0.19 % (0.0027) | 0.19 % (0.0031) |
| M2 cascode | no | 1.12 % (0.0159) | 1.62 % (0.0256) |
| Rb gate feed (xrb) | yes, shunt | 0.65 % (0.0091) | 0.74 % (0.0117) |
| Bank holds (PMOS) | yes, shunt | 1.13 % (0.0160) | 0.70 % (0.0111) |
| Bank switch gate resistors (rhigh) | yes, shunt | 0.17 % (0.0024) | 0.22 % (0.0035) |
| Bank switches | yes, series | 1.71 % (0.0241) | 2.16 % (0.0340) |
| Rq de-Q resistor (xrq) | no | 7.68 % (0.1086) | 11.02 % (0.1739) |
| Ld series resistance (rld) | no | 0.51 % (0.0072) | 0.67 % (0.0105) |
| Bias (m3a to m3e, m4, R1, R2) | no | 0.02 % (0.0002) | 0.02 % (0.0003) |
| Supply decap damping (xrdec) | no | 2.37 % (0.0335) | 3.09 % (0.0488) |
| Bond wires (rbondvdd, rbondvss, rbondvss2) | no | 0.18 % (0.0026) | 0.21 % (0.0032) |
| Trim drivers (rt0 to rt3) | no | 0.02 % (0.0003) | 0.02 % (0.0004) |
| Other (MIM series resistance, dummies, riref, floating-net ties) | partly | 0.06 % (0.0008) | 0.06 % (0.0010) |
| Picked code | | 7 | 8 |
| F (NF) | | 1.414 (1.50 dB) | 1.578 (1.98 dB) |
| Shunt at G for the same noise: Rb, holds, rhigh (uS) | | 16.1, 28.1, 4.2 | 17.7, 16.8, 5.4 |

Beyond Rb, the largest shunt at the gate is the bank's holds (PMOS), at both corners. At tt they make 1.7 times the noise of Rb (62.2 kohm), as much as a shunt of 28.1 uS at G would, and the three shunt groups together make the noise of 48 uS at G. The remaining gate-side groups are M1's own parts and the switches of the units that are on, which lie in series in the gate-source branch, not across it.

A group is at the gate when its devices have a terminal on G or on a trim unit's inner node (its switch node or its switch gate). The kit's sg13_lv_nmos with rfmode=1 is one PSP instance whose noise ngspice prints by generator, and M1 is split by those names: idid, ididedge, igig and flicker make its channel row, rgate its gate resistance, and rbulk, rwell, rjuns, rjund, ibs, ibd, igs and igd its substrate row.

The source resistor made its noise at 290.0 K (the bench's own check), and F is the total over the source's part. Referred to 4 k T0 Rs through inoise_spectrum, as the rf bench reads it, the same runs give 1.50 dB at tt and 1.98 dB at ss_hot.
