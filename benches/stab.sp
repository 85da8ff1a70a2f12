bistune stability: mu over 0.1 to 10 GHz at every trim code
.include board.spice
.param code=0
vsup vdd 0 {vdd}
iiref vdd iref 200u
xdut rfin src out vdd 0 iref t0 t1 t2 t3 bistune

* port 1 at the board input, port 2 at the mixer input behind a dc block
.csparam Rbase=50
vport1 lgin 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 port2 out 1u

.control
alterparam code=0
reset
sp dec 40 0.1e9 10e9
wrs2p stab00.s2p
destroy all
alterparam code=1
reset
sp dec 40 0.1e9 10e9
wrs2p stab01.s2p
destroy all
alterparam code=2
reset
sp dec 40 0.1e9 10e9
wrs2p stab02.s2p
destroy all
alterparam code=3
reset
sp dec 40 0.1e9 10e9
wrs2p stab03.s2p
destroy all
alterparam code=4
reset
sp dec 40 0.1e9 10e9
wrs2p stab04.s2p
destroy all
alterparam code=5
reset
sp dec 40 0.1e9 10e9
wrs2p stab05.s2p
destroy all
alterparam code=6
reset
sp dec 40 0.1e9 10e9
wrs2p stab06.s2p
destroy all
alterparam code=7
reset
sp dec 40 0.1e9 10e9
wrs2p stab07.s2p
destroy all
alterparam code=8
reset
sp dec 40 0.1e9 10e9
wrs2p stab08.s2p
destroy all
alterparam code=9
reset
sp dec 40 0.1e9 10e9
wrs2p stab09.s2p
destroy all
alterparam code=10
reset
sp dec 40 0.1e9 10e9
wrs2p stab10.s2p
destroy all
alterparam code=11
reset
sp dec 40 0.1e9 10e9
wrs2p stab11.s2p
destroy all
alterparam code=12
reset
sp dec 40 0.1e9 10e9
wrs2p stab12.s2p
destroy all
alterparam code=13
reset
sp dec 40 0.1e9 10e9
wrs2p stab13.s2p
destroy all
alterparam code=14
reset
sp dec 40 0.1e9 10e9
wrs2p stab14.s2p
destroy all
alterparam code=15
reset
sp dec 40 0.1e9 10e9
wrs2p stab15.s2p
destroy all
.endc
.end
