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
layout-png`). Bistune-D is not drawn.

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

## Rules

`layout/rules.py` measures LU.b and the wide-line spacing rules on the drawn core (`make rules`, part of
`make test`), with known-answer layouts typed out at test time by `tests/cases/rule_cases.py`.
