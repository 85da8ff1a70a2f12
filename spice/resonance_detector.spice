.subckt resonance_detector GP GN SP SN LOIP LOIN LOQP LOQN EN CHOP EQB STROBE DEC VDD VSS

* control inputs, two inverters each
xenp1 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn1 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xenp2 on enb VDD VDD sg13_lv_pmos w=2u l=0.13u
xenn2 on enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xchp1 chopb CHOP VDD VDD sg13_lv_pmos w=1u l=0.13u
xchn1 chopb CHOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xchp2 chop chopb VDD VDD sg13_lv_pmos w=1u l=0.13u
xchn2 chop chopb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xeqp1 eq EQB VDD VDD sg13_lv_pmos w=1u l=0.13u
xeqn1 eq EQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xeqp2 eqb eq VDD VDD sg13_lv_pmos w=1u l=0.13u
xeqn2 eqb eq VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xstp1 strobeb STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
xstn1 strobeb STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xstp2 fire strobeb VDD VDD sg13_lv_pmos w=2u l=0.13u
xstn2 fire strobeb VSS VSS sg13_lv_nmos w=1u l=0.13u

* lo inputs, one inverter each with three equal loads
xlip1 ibar LOIP VDD VDD sg13_lv_pmos w=2u l=0.13u
xlin1 ibar LOIP VSS VSS sg13_lv_nmos w=1u l=0.13u
xlip2 ipos LOIN VDD VDD sg13_lv_pmos w=2u l=0.13u
xlin2 ipos LOIN VSS VSS sg13_lv_nmos w=1u l=0.13u
xlqp1 qbar LOQP VDD VDD sg13_lv_pmos w=2u l=0.13u
xlqn1 qbar LOQP VSS VSS sg13_lv_nmos w=1u l=0.13u
xlqp2 qpos LOQN VDD VDD sg13_lv_pmos w=2u l=0.13u
xlqn2 qpos LOQN VSS VSS sg13_lv_nmos w=1u l=0.13u

* injection: lo i and lo q summed by the ratio of their mims sets the test signal's phase, and chop swaps
* the polarity of both
xinjectip ipos ibar chop chopb on injectip VDD VSS lo_path
xinjectqp qbar qpos chop chopb on injectqp VDD VSS lo_path
xinjectin ibar ipos chop chopb on injectin VDD VSS lo_path
xinjectqn qpos qbar chop chopb on injectqn VDD VSS lo_path
xcinjectip injectip SP cap_cmim w=7.3u l=7.3u ; 80 fF into the source, in series with the loop
xcinjectqp injectqp SP cap_cmim w=2.19u l=2.19u ; 7.2 fF, about 1.5 fF a code of balance
xcinjectin injectin SN cap_cmim w=7.3u l=7.3u
xcinjectqn injectqn SN cap_cmim w=2.19u l=2.19u

* demodulation by lo i alone, never chopped; the quad switches hard, so its phase cannot be turned by a
* ratio, and the test signal is turned instead by the small share of inverted lo q
xdemodp ipos VSS VSS VDD on demodp VDD VSS lo_path
xdemodn ibar VSS VSS VDD on demodn VDD VSS lo_path
xcdemodp demodp MP cap_cmim w=5.2u l=5.2u ; 40 fF
xcdemodn demodn MN cap_cmim w=5.2u l=5.2u
xshuntp MP VSS cap_cmim w=5.2u l=5.2u ; 40 fF, half the swing
xshuntn MN VSS cap_cmim w=5.2u l=5.2u
* The demodulation drives see about the injection's load, so both paths are equally fast at every corner.
xdummyp demodp VSS cap_cmim w=6.32u l=6.32u ; 60 fF
xdummyn demodn VSS cap_cmim w=6.32u l=6.32u
* lo q's inverters get the third load that lo i's have
xloadqp qpos VSS VSS VDD VSS unusedqp VDD VSS lo_path
xloadqn qbar VSS VSS VDD VSS unusedqn VDD VSS lo_path
* quad gates at 0.9 V while on, at vss while off
xbiasp on MP VSS rhigh w=0.5u l=37u b=0 ; 100 kohm
xbiasn on MN VSS rhigh w=0.5u l=37u b=0
xbiaslowp MP VSS VSS rhigh w=0.5u l=111u b=0 ; 300 kohm
xbiaslown MN VSS VSS rhigh w=0.5u l=111u b=0

* sense devices, one m1 finger on each half's own gate and source
xsensep YP GP SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xsensen YN GN SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* double-balanced quad
xquad1 MA MP YP VSS sg13_lv_nmos w=2u l=0.13u
xquad2 MB MN YP VSS sg13_lv_nmos w=2u l=0.13u
xquad3 MB MP YN VSS sg13_lv_nmos w=2u l=0.13u
xquad4 MA MN YN VSS sg13_lv_nmos w=2u l=0.13u

* mixer loads and filter
xloada VDD MA VSS rppd w=1u l=15.4u b=0 ; about 4 kohm
xloadb VDD MB VSS rppd w=1u l=15.4u b=0
xfilta MA VSS cap_cmim w=18.3u l=18.3u ; 0.5 pF
xfiltb MB VSS cap_cmim w=18.3u l=18.3u

* two gain stages ahead of the cds capacitors, so that their offsets are taken out with the mixer's
xfirsta FA MA ftail VSS sg13_lv_nmos w=20u l=0.2u ng=4
xfirstb FB MB ftail VSS sg13_lv_nmos w=20u l=0.2u ng=4
xfirston ftail on fres VSS sg13_lv_nmos w=4u l=0.13u
xfirstres fres VSS VSS rppd w=1u l=22u b=0 ; about 5.7 kohm, 60 uA
xfloada VDD FA VSS rppd w=0.5u l=25u b=0 ; about 13 kohm, outputs near 0.8 V
xfloadb VDD FB VSS rppd w=0.5u l=25u b=0
xseconda GA FA gtail VSS sg13_lv_nmos w=20u l=0.2u ng=4
xsecondb GB FB gtail VSS sg13_lv_nmos w=20u l=0.2u ng=4
xsecondon gtail on gres VSS sg13_lv_nmos w=4u l=0.13u
xsecondres gres VSS VSS rppd w=1u l=26u b=0 ; about 6.7 kohm, 60 uA
xgloada VDD GA VSS rppd w=0.5u l=25u b=0 ; about 13 kohm
xgloadb VDD GB VSS rppd w=0.5u l=25u b=0

* correlated double sampling: the comparator's inputs are held at vdd while eqb is low
xcdsa GA INA cap_cmim w=14.1u l=14.1u ; 0.3 pF
xcdsb GB INB cap_cmim w=14.1u l=14.1u
xholda INA eqb VDD VDD sg13_lv_pmos w=1u l=0.13u
xholdb INB eqb VDD VDD sg13_lv_pmos w=1u l=0.13u
xequal INA eqb INB VDD sg13_lv_pmos w=1u l=0.13u

* strongarm comparator, fired by strobe
xtail ctail fire VSS VSS sg13_lv_nmos w=4u l=0.13u
xinputa sidea INA ctail VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; large for offset
xinputb sideb INB ctail VSS sg13_lv_nmos w=16u l=0.5u ng=4
xlatchna lata latb sidea VSS sg13_lv_nmos w=2u l=0.13u
xlatchnb latb lata sideb VSS sg13_lv_nmos w=2u l=0.13u
xlatchpa lata latb VDD VDD sg13_lv_pmos w=2u l=0.13u
xlatchpb latb lata VDD VDD sg13_lv_pmos w=2u l=0.13u
xreseta lata fire VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetb latb fire VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetsa sidea fire VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetsb sideb fire VDD VDD sg13_lv_pmos w=1u l=0.13u

* equal inverters on both outputs, so that neither output's load depends on the latch's state; a nand latch
* on lata and latb loaded them by its state and gave the comparator a hysteresis of several millivolts
xwona wona lata VDD VDD sg13_lv_pmos w=1u l=0.13u
xwonan wona lata VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xwonb wonb latb VDD VDD sg13_lv_pmos w=1u l=0.13u
xwonbn wonb latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* nor latch holds the decision while the comparator resets
xsrp1 srs1 wonb VDD VDD sg13_lv_pmos w=2u l=0.13u
xsrp2 held heldb srs1 VDD sg13_lv_pmos w=2u l=0.13u
xsrn1 held wonb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrn2 held heldb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrp3 srs2 wona VDD VDD sg13_lv_pmos w=2u l=0.13u
xsrp4 heldb held srs2 VDD sg13_lv_pmos w=2u l=0.13u
xsrn3 heldb wona VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrn4 heldb held VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* held low while off: a latch left to itself at the operating point sits half way and stalls the solver
xsrclear held enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* dec high when ina was above inb
xdecp1 decb held VDD VDD sg13_lv_pmos w=1u l=0.13u
xdecn1 decb held VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdecp2 DEC decb VDD VDD sg13_lv_pmos w=2u l=0.13u
xdecn2 DEC decb VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
