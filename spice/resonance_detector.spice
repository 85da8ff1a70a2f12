.subckt resonance_detector GP GN SP SN LOIP LOIN LOQP LOQN EN CHOP EQB STROBE DEC VDD VSS

* control inputs, two inverters each; the buffered nets are chopd and eqbd, since spice reads chop as CHOP
xenp1 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn1 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xenp2 on enb VDD VDD sg13_lv_pmos w=2u l=0.13u
xenn2 on enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xchp1 chopb CHOP VDD VDD sg13_lv_pmos w=1u l=0.13u
xchn1 chopb CHOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xchp2 chopd chopb VDD VDD sg13_lv_pmos w=1u l=0.13u
xchn2 chopd chopb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xeqp1 eq EQB VDD VDD sg13_lv_pmos w=1u l=0.13u
xeqn1 eq EQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xeqp2 eqbd eq VDD VDD sg13_lv_pmos w=1u l=0.13u
xeqn2 eqbd eq VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xstp1 strobeb STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
xstn1 strobeb STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xstp2 fire strobeb VDD VDD sg13_lv_pmos w=2u l=0.13u
xstn2 fire strobeb VSS VSS sg13_lv_nmos w=1u l=0.13u

* one drive node for each lo polarity feeds both its injection mim and its quad gate, so no gate lies
* between the point where the two paths part and their capacitors
xdriveip LOIP on dip VDD VSS lo_drive
xdrivein LOIN on din VDD VSS lo_drive
xdriveqp LOQP on dqp VDD VSS lo_drive
xdriveqn LOQN on dqn VDD VSS lo_drive

* injection: lo i and a share of inverted lo q summed on each plate; the ratio sets the test signal's phase
xcinjectip dip platep cap_cmim w=8.95u l=8.95u ; 120 fF into the source, in series with the loop
xcinjectqn dqn platep cap_cmim w=4.8u l=4.8u ; 34.6 fF, set on the extracted core with Ls 1.35 nH, about 3 fF a code of balance at tt
xcinjectin din platen cap_cmim w=8.95u l=8.95u
xcinjectqp dqp platen cap_cmim w=4.8u l=4.8u

* lo q's drives get lo i's load, so that the four edges move alike over the corners
xloadqp dqp VSS cap_cmim w=8.25u l=8.25u ; 102 fF, set beside a 17.7 fF share; with 34.6 fF the q drive carries 17 fF more than i
xloadqn dqn VSS cap_cmim w=8.25u l=8.25u
xgateqp1 VSS dqp VSS VSS sg13_lv_nmos w=2u l=0.13u
xgateqp2 VSS dqp VSS VSS sg13_lv_nmos w=2u l=0.13u
xgateqn1 VSS dqn VSS VSS sg13_lv_nmos w=2u l=0.13u
xgateqn2 VSS dqn VSS VSS sg13_lv_nmos w=2u l=0.13u

* chop by routing: each plate lands on sp in half a and on sn in half b, so the drive and the quad's load
* are the same in both halves. 40 um lags 1.8 to 3.0 ps over the corners (ac, injection path alone); wider
* switches lag less but their junctions tune the source node towards the third harmonic. All four are off
* while en is low, with the plates held at vss.
xswitchpa platep swa SP VSS sg13_lv_nmos w=40u l=0.13u ng=4
xswitchpb platep swb SN VSS sg13_lv_nmos w=40u l=0.13u ng=4
xswitchna platen swa SN VSS sg13_lv_nmos w=40u l=0.13u ng=4
xswitchnb platen swb SP VSS sg13_lv_nmos w=40u l=0.13u ng=4
xclampp platep enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclampn platen enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* switch gates: a while chop is low, b while it is high, both low while off
xnorap1 nora1 chopd VDD VDD sg13_lv_pmos w=2u l=0.13u
xnorap2 nora enb nora1 VDD sg13_lv_pmos w=2u l=0.13u
xnoran1 nora chopd VSS VSS sg13_lv_nmos w=1u l=0.13u
xnoran2 nora enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xnorbp1 norb1 chopb VDD VDD sg13_lv_pmos w=2u l=0.13u
xnorbp2 norb enb norb1 VDD sg13_lv_pmos w=2u l=0.13u
xnorbn1 norb chopb VSS VSS sg13_lv_nmos w=1u l=0.13u
xnorbn2 norb enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xswap1 swab nora VDD VDD sg13_lv_pmos w=2u l=0.13u
xswan1 swab nora VSS VSS sg13_lv_nmos w=1u l=0.13u
xswap2 swa swab VDD VDD sg13_lv_pmos w=8u l=0.13u
xswan2 swa swab VSS VSS sg13_lv_nmos w=4u l=0.13u
xswbp1 swbb norb VDD VDD sg13_lv_pmos w=2u l=0.13u
xswbn1 swbb norb VSS VSS sg13_lv_nmos w=1u l=0.13u
xswbp2 swb swbb VDD VDD sg13_lv_pmos w=8u l=0.13u
xswbn2 swb swbb VSS VSS sg13_lv_nmos w=4u l=0.13u

* demodulation by the same drive nodes through 40 fF, never chopped
xcdemodp dip MP cap_cmim w=5.2u l=5.2u ; 40 fF
xcdemodn din MN cap_cmim w=5.2u l=5.2u
xshuntp MP VSS cap_cmim w=5.2u l=5.2u ; 40 fF, half the swing
xshuntn MN VSS cap_cmim w=5.2u l=5.2u
* quad gates at 0.86 vdd while on, where the quad commutates faster at the cold slow corners than at 0.75 vdd,
* and at vss while off
xbiasp on MP VSS rhigh w=0.5u l=37u b=0 ; 100 kohm
xbiasn on MN VSS rhigh w=0.5u l=37u b=0
xbiaslowp MP VSS VSS rhigh w=0.5u l=36.43u b=5 ; 600 kohm, six legs
xbiaslown MN VSS VSS rhigh w=0.5u l=36.43u b=5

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

* comparator with its cds capacitors and hold
xcomparator GA GB eqbd fire enb DEC VDD VSS detector_comparator
.ends

