.subckt trim_unit G S T VDD VSS
* top plate on G: the bottom plate's substrate parasitic lands on the switch node, shorted when on
* 4 x 4 um, about 25 fF: with Ls of 1.6 to 1.8 nH the source follows the gate, so a unit between them moves
* the match about a third as much as a shunt unit would; 2.65 um units gave 5.6 MHz steps on the extracted
* core (Ls 1.8 nH)
xcap G bottom cap_cmim w=4u l=4u ; 25 fF
* switch, two fingers around one shared drain
xswitch bottom gate S VSS sg13_lv_nmos w=9.6u l=0.13u ng=2 ; scaled with the unit (2.3 x) from 4.2 um and 169 ohm, so about 74 ohm and q as before (scaled, not re-simulated)
* hold, pulls the off switch node to VDD, which also thins its drain junction
xhold bottom gate VDD VDD sg13_lv_pmos w=0.15u l=4.5u ; minimum width, long for 215 kohm at ff_cold
* the gate resistor lets both gates follow the switch node when off: off load 3.2 fF instead of 5.3 fF
xgate T gate VSS rhigh w=0.5u l=3.66u b=7 ; 110 kohm, well above the gate node reactance; folded in 8 legs of
* 3.66 um (the PCell's l; 34 um straight, same leff within 0.1 %) to fit the 8.7 x 8.8 um unit
.ends
