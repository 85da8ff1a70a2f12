.subckt trim_unit G S T VDD VSS
* top plate on G: the bottom plate's substrate parasitic lands on the switch node, shorted when on
* 2.85 x 2.85 um, 12.6 fF: each code adds about 12 fF to Ct (306 fF at code 8) and moves the match 11 to
* 15 MHz on the extracted core; 25 fF units had put 200 fF of bank beside Cgs at mid-code
xcap G bottom cap_cmim w=2.85u l=2.85u ; 12.6 fF
* switch, two fingers around one shared drain
xswitch bottom gate S VSS sg13_lv_nmos w=4.8u l=0.13u ng=2 ; halved with the unit from the 9.6 um switch of the 25 fF unit, so the same q
* hold, pulls the off switch node to VDD, which also thins its drain junction
xhold bottom gate VDD VDD sg13_lv_pmos w=0.15u l=4.5u ; minimum width, long for 215 kohm at ff_cold
* the gate resistor lets both gates follow the switch node when off: off load 3.2 fF instead of 5.3 fF
xgate T gate VSS rhigh w=0.5u l=3.66u b=7 ; 110 kohm, well above the gate node reactance; folded in 8 legs of
* 3.66 um (the PCell's l; 34 um straight, same leff within 0.1 %) to fit the 8.7 x 8.8 um unit
.ends
