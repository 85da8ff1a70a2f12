bistune supply current: operating point of the core on the package at mid-code
.include board.spice
.param code=8

vsup vdd 0 {vdd}
iiref vdd_die iref 200u
* the 50 ohm source, at rest
rsource lgin 0 50

.op

.control
run
* the supply source carries the reference current too, which is drawn from the die's supply
let idd_ma = -i(vsup) * 1e3
print idd_ma
.endc
.end
