# Layout

![the drawn core](layout.png)

`layout/bistune.py` draws the core of Bistune from the kit's PCells in three block cells, placed left to
right and wired by straight rectangles and the kit's via stacks: the trim bank (15 units with a 2.85 um MIM
as a common-centroid 4 x 4 array in a ring of 20 shorted dummies), M1 and M2 (4 + 4 rfnmos of 15 fingers of
2 um, M2 above M1) with the replica m3a..m3d beside M1 in M1's row, and the bias block (the three VCAS
decaps nearest M2, Cdc, Rb, Cb, the VCAS branch, the IREF clamp and Rq). The damped supply decap sits in two
rows under the supply rails. The core measures 330 x 256 um (84,383 um2, `signoff`'s area figure). The ten
ports of the core are labelled on metal.

`make layout` writes `build/bistune.gds`. The picture above is typed out by `layout/snapshot.py` (`make
layout-png`).

## Bistune-D

![the drawn core of Bistune-D](layout_diff.png)

`layout/bistune_diff.py` draws `bistune_diff` from the same PCells and wiring steps. One half (`amp_half`: a
trim bank of the 2.2 um unit, M1 and M2 as 4 + 4 rfnmos of 13 fingers, Cdc, Rb and Rq) is drawn left of the
axis and placed a second time mirrored, so that G, S and D of the two halves are mirror images. The replica,
Cb and the VCAS branch sit on the axis, the three VCAS decaps above the cores and the damped supply decap (16
MIMs of 70 um, 118 pF, with an 80 x 1 um rppd) on top. The trim code reaches both banks on four Metal4 lines
under the cores.

The resonance detector fills a 180 x 180 um slot on the axis below the cores, its LO and control pins on the
core's lower edge. `layout/resonance_detector.py` draws the P half of every paired part and mirrors it about
the slot's axis: the four drive nodes each feed their two loads through a tee of equal arms, each plate is fed
midway between its two chop switches, the quad is a cross-coupled 2 x 2 and the gain stages are interdigitated
(A B B A | B A A B). Wires run on named tracks and columns. `layout/detector_comparator.py` draws the
comparator (80 x 60 um) from tables of its rows, tracks and columns: both pairs are common-centroid about
their tails, and a pair whose tracks meet swaps them at the axis, so that the a and b nets see the same
neighbours (INA and INB extract at 23.68 and 23.76 fF, PA and PB at 39.17 and 39.15 fF). The comparator is
also typed out alone (`build/detector_comparator.gds`), for the comparator bench.

The core measures 306 x 616 um (188,557 um2, `signoff`'s area figure in `bistune_diff_core` of the CI run of
commit 0174ab9), of which the supply decap takes about 300 x 296 um.

## Checks

`signoff/bistune_core.toml` (kind analog) judges the drawn core:

- zero DRC errors in the kit's deck (density and antenna rules are not run, as the tool notes)
- an LVS match (netgen counts 85 devices once parallel ones are merged, and 10 ports)
- the extraction that `signoff/bistune.toml` simulates (capacitance only, and the coils stay lumped on the
  board)
- its supply current at tt
- a planted layout fault (`tests/faults/trim_source_via_on_vss_track.patch`, the trim units' source vias
  drawn at the VSS track's height), which LVS must catch

The supply current of the core alone is in the results table of the README.

`signoff/bistune_diff_core.toml` judges the drawn Bistune-D the same way, `bistune_diff` with its 22 ports and
the comparator alone with its 8 (figures from the CI run of commit 0174ab9):

- zero DRC errors in the kit's deck for both cells
- an LVS match (533 devices and 22 ports once parallel devices are merged; 56 devices for the comparator)
- the extraction that `signoff/bistune_diff.toml` simulates (3742 fF of wiring in `bistune_diff`, 368 fF in
  the comparator)
- its supply current at tt, code 7, the detector off
- a planted layout fault (`tests/faults/diff_code_vias_mirrored.patch`, the N half's vias to the trim code
  lines placed as if the mirror reversed the order of the bank's spines), which LVS catches

## Rules

`layout/rules.py` measures LU.b and the wide-line spacing rules on both drawn cores and the comparator
(`make rules`, part of `make test`), with known-answer layouts typed out at test time by `tests/cases/rule_cases.py`.
