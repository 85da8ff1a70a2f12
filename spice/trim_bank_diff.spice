.subckt trim_bank_diff G S T0 T1 T2 T3 VDD VSS
* bit 0, one unit
xbit0unit0 G S T0 VDD VSS trim_unit_diff ; lsb
* bit 1, two units
xbit1unit0 G S T1 VDD VSS trim_unit_diff ; repeated for separate mismatch draws
xbit1unit1 G S T1 VDD VSS trim_unit_diff
* bit 2, four units
xbit2unit0 G S T2 VDD VSS trim_unit_diff
xbit2unit1 G S T2 VDD VSS trim_unit_diff
xbit2unit2 G S T2 VDD VSS trim_unit_diff
xbit2unit3 G S T2 VDD VSS trim_unit_diff
* bit 3, eight units
xbit3unit0 G S T3 VDD VSS trim_unit_diff ; msb
xbit3unit1 G S T3 VDD VSS trim_unit_diff
xbit3unit2 G S T3 VDD VSS trim_unit_diff
xbit3unit3 G S T3 VDD VSS trim_unit_diff
xbit3unit4 G S T3 VDD VSS trim_unit_diff
xbit3unit5 G S T3 VDD VSS trim_unit_diff
xbit3unit6 G S T3 VDD VSS trim_unit_diff
xbit3unit7 G S T3 VDD VSS trim_unit_diff
.ends
