.subckt bistune RFIN SRC OUT VDD VSS IREF T0 T1 T2 T3

* signal path and trim
xstage G SRC OUT VCAS VSS lna_stage
xbank G SRC T0 T1 T2 T3 VDD VSS trim_bank
xbias IREF G VCAS VDD VSS lna_bias

* dc block, bottom plate on the pad side; 3.32 pF, 10 times the 326 fF of Ct
xcdc G RFIN cap_cmim w=47u l=47u

* de-q resistor across the load coil, about 82 ohm: gain 17.0 dB at tt on the extracted core, 4 um wide for its dc share
xrq OUT VDD VSS rppd w=4u l=1u b=0

* supply decap, damped: the output current that returns to the die's ground crosses the ground bond wire
* and the die ground moves with it; 40 pF lets it return through the supply wire too (source near 37 ohm
* instead of 31 at code 8 on the extracted core, in a what-if at Ls 1.8 nH), and about 7 ohm in series damps
* its resonance with the bond wires near 0.5 GHz (mu 1.64 to 1.68 there over the locked corners, extracted);
* it also holds mu without a stopper at the cascode gate, whose noise was a tenth of the output's
xcdec0 VDD dmid cap_cmim w=58u l=58u ; 5 pF each, top plate on VDD
xcdec1 VDD dmid cap_cmim w=58u l=58u
xcdec2 VDD dmid cap_cmim w=58u l=58u
xcdec3 VDD dmid cap_cmim w=58u l=58u
xcdec4 VDD dmid cap_cmim w=58u l=58u
xcdec5 VDD dmid cap_cmim w=58u l=58u
xcdec6 VDD dmid cap_cmim w=58u l=58u
xcdec7 VDD dmid cap_cmim w=58u l=58u
xrdec dmid VSS VSS rppd w=48u l=1u b=0 ; about 7 ohm, near sqrt(2 nH / 40 pF)
.ends bistune
