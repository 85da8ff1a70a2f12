.subckt trim_unit_diff G S T VDD VSS
* the unit of bistune_diff's banks: a half's Ct is smaller and its Ls lower than in bistune, so the 12.6 fF
* unit of trim_unit stepped 21 to 36 MHz; 2.2 um, 7.6 fF, for steps in the plan's 13 to 22 MHz
xcap G bottom cap_cmim w=2.2u l=2.2u ; 7.6 fF
* switch, two fingers around one shared drain
xswitch bottom gate S VSS sg13_lv_nmos w=2.9u l=0.13u ng=2 ; scaled with the unit from trim_unit's 4.8 um, so the same q
* hold and gate resistor as in trim_unit
xhold bottom gate VDD VDD sg13_lv_pmos w=0.15u l=4.5u ; minimum width, long for 215 kohm at ff_cold
xgate T gate VSS rhigh w=0.5u l=3.66u b=7 ; 110 kohm
.ends
