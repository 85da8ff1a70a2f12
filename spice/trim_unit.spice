.subckt trim_unit G S T VDD VSS
* top plate on G: the bottom plate's substrate parasitic lands on the switch node, shorted when on
xcap G bottom cap_cmim w=2.65u l=2.65u ; 11 fF, about 1.6 % of the 0.5 pF gate capacitance
* switch, two fingers around one shared drain
xswitch bottom gate S VSS sg13_lv_nmos w=4.2u l=0.13u ng=2 ; 169 ohm at 1.14 V, q 35 (33 at ss)
* hold, pulls the off switch node to VDD, which also thins its drain junction
xhold bottom gate VDD VDD sg13_lv_pmos w=0.15u l=4.5u ; minimum width, long for 215 kohm at ff_cold
* the gate resistor lets both gates follow the switch node when off: off load 3.2 fF instead of 5.3 fF
xgate T gate VSS rhigh w=0.5u l=34u b=0 ; 110 kohm, well above the gate node reactance
.ends
