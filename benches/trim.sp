bistune trim steps: the S11 minimum of every code on a 0.5 MHz grid
.include board.spice
.param code=0
vsup vdd 0 {vdd}
iiref vdd iref 200u
xdut rfin src out vdd 0 iref t0 t1 t2 t3 bistune

.csparam Rbase=50
vport1 lgin 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 port2 out 1u

.control
* coarse sweep finds the dip, a 0.5 MHz sweep of 25 points spans it
alterparam code=0
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip00 when slope=0 rise=1
let low = dip00 - 6e6
let high = dip00 + 6e6
sp lin 25 $&low $&high
wrs2p trim00.s2p
destroy all
alterparam code=1
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip01 when slope=0 rise=1
let low = dip01 - 6e6
let high = dip01 + 6e6
sp lin 25 $&low $&high
wrs2p trim01.s2p
destroy all
alterparam code=2
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip02 when slope=0 rise=1
let low = dip02 - 6e6
let high = dip02 + 6e6
sp lin 25 $&low $&high
wrs2p trim02.s2p
destroy all
alterparam code=3
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip03 when slope=0 rise=1
let low = dip03 - 6e6
let high = dip03 + 6e6
sp lin 25 $&low $&high
wrs2p trim03.s2p
destroy all
alterparam code=4
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip04 when slope=0 rise=1
let low = dip04 - 6e6
let high = dip04 + 6e6
sp lin 25 $&low $&high
wrs2p trim04.s2p
destroy all
alterparam code=5
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip05 when slope=0 rise=1
let low = dip05 - 6e6
let high = dip05 + 6e6
sp lin 25 $&low $&high
wrs2p trim05.s2p
destroy all
alterparam code=6
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip06 when slope=0 rise=1
let low = dip06 - 6e6
let high = dip06 + 6e6
sp lin 25 $&low $&high
wrs2p trim06.s2p
destroy all
alterparam code=7
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip07 when slope=0 rise=1
let low = dip07 - 6e6
let high = dip07 + 6e6
sp lin 25 $&low $&high
wrs2p trim07.s2p
destroy all
alterparam code=8
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip08 when slope=0 rise=1
let low = dip08 - 6e6
let high = dip08 + 6e6
sp lin 25 $&low $&high
wrs2p trim08.s2p
destroy all
alterparam code=9
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip09 when slope=0 rise=1
let low = dip09 - 6e6
let high = dip09 + 6e6
sp lin 25 $&low $&high
wrs2p trim09.s2p
destroy all
alterparam code=10
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip10 when slope=0 rise=1
let low = dip10 - 6e6
let high = dip10 + 6e6
sp lin 25 $&low $&high
wrs2p trim10.s2p
destroy all
alterparam code=11
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip11 when slope=0 rise=1
let low = dip11 - 6e6
let high = dip11 + 6e6
sp lin 25 $&low $&high
wrs2p trim11.s2p
destroy all
alterparam code=12
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip12 when slope=0 rise=1
let low = dip12 - 6e6
let high = dip12 + 6e6
sp lin 25 $&low $&high
wrs2p trim12.s2p
destroy all
alterparam code=13
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip13 when slope=0 rise=1
let low = dip13 - 6e6
let high = dip13 + 6e6
sp lin 25 $&low $&high
wrs2p trim13.s2p
destroy all
alterparam code=14
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip14 when slope=0 rise=1
let low = dip14 - 6e6
let high = dip14 + 6e6
sp lin 25 $&low $&high
wrs2p trim14.s2p
destroy all
alterparam code=15
reset
sp lin 36 2.15e9 2.85e9
let slope = deriv(mag(s_1_1))
meas ac dip15 when slope=0 rise=1
let low = dip15 - 6e6
let high = dip15 + 6e6
sp lin 25 $&low $&high
wrs2p trim15.s2p
destroy all
.endc
.end
