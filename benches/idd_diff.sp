bistune_diff supply current: operating point of the core on the package at code 7, the detector off
.include board_diff.spice
.include pins_diff.spice
.param code=7

vsup vdd 0 {vdd}
iiref vdd_die iref 200u
* the balanced source, at rest
rsourcep lgp 0 50
rsourcen lgn 0 50

.op

.control
run
* the supply source carries the reference current too, which is drawn from the die's supply
let idd_ma = -i(vsup) * 1e3
print idd_ma
.endc
.end
