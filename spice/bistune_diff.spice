.subckt bistune_diff RFINP RFINN SRCP SRCN OUTP OUTN VDD VSS IREF T0 T1 T2 T3 LOIP LOIN LOQP LOQN EN CHOP EQB STROBE
+ DEC

* halves, both banks on one code
xstagep GP SRCP OUTP VCAS VSS lna_half
xstagen GN SRCN OUTN VCAS VSS lna_half
xbankp GP SRCP T0 T1 T2 T3 VDD VSS trim_bank_diff
xbankn GN SRCN T0 T1 T2 T3 VDD VSS trim_bank_diff
xbias IREF GP GN VCAS VDD VSS lna_bias_diff

* start-up search's detector, off while EN is low
xdetector GP GN SRCP SRCN LOIP LOIN LOQP LOQN EN CHOP EQB STROBE DEC VDD VSS resonance_detector

* dc blocks, bottom plates on the pad side, 3.32 pF as in bistune
xcdcp GP RFINP cap_cmim w=47u l=47u
xcdcn GN RFINN cap_cmim w=47u l=47u

* de-q resistors across the load coils, about 70 ohm each: bistune's 82 ohm gave 19.1 dB at ff_cold, above
* the plan's 15 to 18 dB
xrqp OUTP VDD VSS rppd w=4.7u l=1u b=0
xrqn OUTN VDD VSS rppd w=4.7u l=1u b=0

* supply decap, damped as in bistune but three times larger: the common mode still crosses the supply and
* ground bond wires, and drawn, the gates' and pads' capacitance to the die's ground took mu of the common
* mode to 0.74 at 0.63 GHz with 40 pF and 7 ohm
xcdec0 VDD dmid cap_cmim w=70u l=70u ; 7.35 pF each, top plate on VDD
xcdec1 VDD dmid cap_cmim w=70u l=70u
xcdec2 VDD dmid cap_cmim w=70u l=70u
xcdec3 VDD dmid cap_cmim w=70u l=70u
xcdec4 VDD dmid cap_cmim w=70u l=70u
xcdec5 VDD dmid cap_cmim w=70u l=70u
xcdec6 VDD dmid cap_cmim w=70u l=70u
xcdec7 VDD dmid cap_cmim w=70u l=70u
xcdec8 VDD dmid cap_cmim w=70u l=70u
xcdec9 VDD dmid cap_cmim w=70u l=70u
xcdec10 VDD dmid cap_cmim w=70u l=70u
xcdec11 VDD dmid cap_cmim w=70u l=70u
xcdec12 VDD dmid cap_cmim w=70u l=70u
xcdec13 VDD dmid cap_cmim w=70u l=70u
xcdec14 VDD dmid cap_cmim w=70u l=70u
xcdec15 VDD dmid cap_cmim w=70u l=70u
xrdec dmid VSS VSS rppd w=80u l=1u b=0 ; about 4.2 ohm, sqrt(2 nH / 118 pF)
.ends bistune_diff
