.subckt detector_lo GP GN SP SN LOP LON EN EQB STROBE DEC VDD VSS

* lo gates, both phases held low while EN is low
xgatep1 nandp LOP VDD VDD sg13_lv_pmos w=2u l=0.13u
xgatep2 nandp EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xgatep3 nandp LOP stackp VSS sg13_lv_nmos w=2u l=0.13u
xgatep4 stackp EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xgatep5 drivep nandp VDD VDD sg13_lv_pmos w=8u l=0.13u
xgatep6 drivep nandp VSS VSS sg13_lv_nmos w=4u l=0.13u
xgaten1 nandn LON VDD VDD sg13_lv_pmos w=2u l=0.13u
xgaten2 nandn EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xgaten3 nandn LON stackn VSS sg13_lv_nmos w=2u l=0.13u
xgaten4 stackn EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xgaten5 driven nandn VDD VDD sg13_lv_pmos w=8u l=0.13u
xgaten6 driven nandn VSS VSS sg13_lv_nmos w=4u l=0.13u

* drive nodes DP and DN, shared by the injection and the mixer's switches
* A common node cancels the gate and buffer delays, which must match to a picosecond or so, because a
* code is only about 2 degrees of loop phase. The rppd rounds the edges, which lowers the harmonics.
xfilterp drivep DP VSS rppd w=1u l=1.7u b=0 ; about 480 ohm
xfiltern driven DN VSS rppd w=1u l=1.7u b=0

* injection across Ls: a current into S is a voltage in series with the loop
xinjectp DP SP cap_cmim w=5.2u l=5.2u ; 40 fF
xinjectn DN SN cap_cmim w=5.2u l=5.2u

* mixer drive, a small swing so that the mixer multiplies by the fundamental alone
* The rc lag turns the mixer by about 12 degrees: the gate voltage at the matched code lags the drive by 98 to
* 100 degrees at every corner (ac runs of the study), not 90, so an unturned mixer balanced six codes below the sweep.
xturnp DP TURNP VSS rppd w=1u l=2.7u b=0 ; about 0.75 kohm
xturnn DN TURNN VSS rppd w=1u l=2.7u b=0
xcouplep TURNP QP cap_cmim w=3.6u l=3.6u ; 20 fF
xcouplen TURNN QN cap_cmim w=3.6u l=3.6u
xshuntp QP VSS cap_cmim w=5.2u l=5.2u ; 40 fF, a third of DP's swing at the gates
xshuntn QN VSS cap_cmim w=5.2u l=5.2u
xbiasp EN QP VSS rhigh w=0.5u l=37u b=0 ; 100 kohm, 25 MHz high pass, quad off when EN is low
xbiasn EN QN VSS rhigh w=0.5u l=37u b=0

* sense devices: one M1 finger on each half's own gate and source, so they see vgs at M1's density
xsensep YP GP SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xsensen YN GN SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
* A bleed current through the quad lowers the impedance at Y, whose pole lags the sensed current.
* It also holds Y at VSS when the quad is off.
xbleedp YP VSS VSS rppd w=1u l=26u b=0 ; about 6.8 kohm, 0.1 mA
xbleedn YN VSS VSS rppd w=1u l=26u b=0

* double-balanced quad
xquad1 OUTA QP YP VSS sg13_lv_nmos w=1u l=0.13u
xquad2 OUTB QN YP VSS sg13_lv_nmos w=1u l=0.13u
xquad3 OUTB QP YN VSS sg13_lv_nmos w=1u l=0.13u
xquad4 OUTA QN YN VSS sg13_lv_nmos w=1u l=0.13u

* loads and the 2 ns filter
xloada VDD OUTA VSS rppd w=1u l=7.4u b=0 ; about 2 kohm
xloadb VDD OUTB VSS rppd w=1u l=7.4u b=0
xholda OUTA VSS cap_cmim w=25.8u l=25.8u ; 1 pF
xholdb OUTB VSS cap_cmim w=25.8u l=25.8u
xequalize OUTA EQB OUTB VDD sg13_lv_pmos w=2u l=0.13u

* strongarm comparator, fired by STROBE
xtail tail STROBE VSS VSS sg13_lv_nmos w=4u l=0.13u
xinputa sidea OUTA tail VSS sg13_lv_nmos w=8u l=0.26u ; long and wide for offset
xinputb sideb OUTB tail VSS sg13_lv_nmos w=8u l=0.26u
xlatchna lata latb sidea VSS sg13_lv_nmos w=2u l=0.13u
xlatchnb latb lata sideb VSS sg13_lv_nmos w=2u l=0.13u
xlatchpa lata latb VDD VDD sg13_lv_pmos w=2u l=0.13u
xlatchpb latb lata VDD VDD sg13_lv_pmos w=2u l=0.13u
xreseta lata STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetb latb STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetsa sidea STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetsb sideb STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u

* DEC high when OUTA is above OUTB
xdecp DEC lata VDD VDD sg13_lv_pmos w=1u l=0.13u
xdecn DEC lata VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdummyp dummy latb VDD VDD sg13_lv_pmos w=1u l=0.13u ; equal load on latb
xdummyn dummy latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
