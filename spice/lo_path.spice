.subckt lo_path A B SEL SELB EN D VDD VSS

* a while sel is low, b while sel is high, both held low by en
* The lo input sits at the top of each stack, next to the output, so that its delay does not depend on
* which branch is selected.
xpa1 na A VDD VDD sg13_lv_pmos w=1u l=0.13u
xpa2 na EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xpa3 na SELB VDD VDD sg13_lv_pmos w=1u l=0.13u
xna1 na A sa1 VSS sg13_lv_nmos w=1.5u l=0.13u
xna2 sa1 EN sa2 VSS sg13_lv_nmos w=1.5u l=0.13u
xna3 sa2 SELB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xpb1 nb B VDD VDD sg13_lv_pmos w=1u l=0.13u
xpb2 nb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xpb3 nb SEL VDD VDD sg13_lv_pmos w=1u l=0.13u
xnb1 nb B sb1 VSS sg13_lv_nmos w=1.5u l=0.13u
xnb2 sb1 EN sb2 VSS sg13_lv_nmos w=1.5u l=0.13u
xnb3 sb2 SEL VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* merge
xpm1 merged na VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xpm2 merged nb VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnm1 merged na sm VSS sg13_lv_nmos w=1.5u l=0.13u
xnm2 sm nb VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* driver, sized for about 60 fF
xpd1 drive merged VDD VDD sg13_lv_pmos w=2u l=0.13u
xnd1 drive merged VSS VSS sg13_lv_nmos w=1u l=0.13u
xpd2 D drive VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xnd2 D drive VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends
