.subckt detector_comparator GA GB EQB FIRE ENB DEC VDD VSS

* controls
xenp on ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn on ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xeqp eq EQB VDD VDD sg13_lv_pmos w=1u l=0.13u
xeqn eq EQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xfirep fireb FIRE VDD VDD sg13_lv_pmos w=1u l=0.13u
xfiren fireb FIRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* release: high only while on with eqb high, so the hold stays closed while off
xrelp1 rels1 eq VDD VDD sg13_lv_pmos w=2u l=0.13u
xrelp2 release ENB rels1 VDD sg13_lv_pmos w=2u l=0.13u
xreln1 release eq VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xreln2 release ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xholdp hold release VDD VDD sg13_lv_pmos w=1u l=0.13u
xholdn hold release VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* strobe: fire gated by enable, sized for the latch's tail and resets
xstrp1 strs1 fireb VDD VDD sg13_lv_pmos w=4u l=0.13u
xstrp2 strobe ENB strs1 VDD sg13_lv_pmos w=4u l=0.13u
xstrn1 strobe fireb VSS VSS sg13_lv_nmos w=1u l=0.13u
xstrn2 strobe ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* cds capacitors
xcdsa GA INA cap_cmim w=10u l=10u ; 0.15 pF, 0.24 mV rms of kT/C across the pair; with 13 kohm it settles by the strobe
xcdsb GB INB cap_cmim w=10u l=10u

* The preamplifier is auto-zeroed. During the hold each input device is tied drain to gate, so the cds
* capacitors store its offset and the pair sits at about 0.6 V, where it has gain. That gain divides the
* latch's offset, and the preamplifier keeps the latch's kick off the floating cds nodes.
xzeroan INA hold PA VSS sg13_lv_nmos w=0.5u l=0.13u
xzeroap INA release PA VDD sg13_lv_pmos w=1u l=0.13u
xzerobn INB hold PB VSS sg13_lv_nmos w=0.5u l=0.13u
xzerobp INB release PB VDD sg13_lv_pmos w=1u l=0.13u

* preamplifier
xpreampa PA INA ptail VSS sg13_lv_nmos w=16u l=0.26u ng=4 ; short for gm, its offset is stored
xpreampb PB INB ptail VSS sg13_lv_nmos w=16u l=0.26u ng=4
xloada VDD PA VSS rhigh w=2u l=20.85u b=1 ; about 30 kohm in two legs, wide against the width draw
xloadb VDD PB VSS rhigh w=2u l=20.85u b=1
xpreon ptail on pres VSS sg13_lv_nmos w=2u l=0.13u
xpreres pres VSS VSS rppd w=1u l=20u b=0 ; about 5 kohm, 40 uA at tt

* strongarm latch; the preamplifier inverts, so side a takes PB
xtail ctail strobe VSS VSS sg13_lv_nmos w=8u l=0.13u
xinputa sidea PB ctail VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; 1.4 mV of vt, divided by the preamplifier
xinputb sideb PA ctail VSS sg13_lv_nmos w=16u l=0.5u ng=4
xlatchna lata latb sidea VSS sg13_lv_nmos w=4u l=0.5u ; long against the length draw
xlatchnb latb lata sideb VSS sg13_lv_nmos w=4u l=0.5u
xlatchpa lata latb VDD VDD sg13_lv_pmos w=4u l=0.5u
xlatchpb latb lata VDD VDD sg13_lv_pmos w=4u l=0.5u
xreseta lata strobe VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetb latb strobe VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetsa sidea strobe VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetsb sideb strobe VDD VDD sg13_lv_pmos w=1u l=0.13u

* equal inverters keep the latch's load independent of the held state
xwona wona lata VDD VDD sg13_lv_pmos w=1u l=0.13u
xwonan wona lata VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xwonb wonb latb VDD VDD sg13_lv_pmos w=1u l=0.13u
xwonbn wonb latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* nor latch holds the decision through the reset
xsrp1 srs1 wonb VDD VDD sg13_lv_pmos w=2u l=0.13u
xsrp2 held heldb srs1 VDD sg13_lv_pmos w=2u l=0.13u
xsrn1 held wonb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrn2 held heldb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrp3 srs2 wona VDD VDD sg13_lv_pmos w=2u l=0.13u
xsrp4 heldb held srs2 VDD sg13_lv_pmos w=2u l=0.13u
xsrn3 heldb wona VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrn4 heldb held VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* cleared while off, else it sits half way at the operating point
xsrclear held ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* dec high when ina was above inb
xdecp1 decb held VDD VDD sg13_lv_pmos w=1u l=0.13u
xdecn1 decb held VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdecp2 DEC decb VDD VDD sg13_lv_pmos w=2u l=0.13u
xdecn2 DEC decb VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
