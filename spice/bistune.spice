.subckt bistune RFIN SRC OUT VDD VSS IREF T0 T1 T2 T3

* signal path and trim
xstage G SRC OUT VCAS VSS lna_stage
xbank G SRC T0 T1 T2 T3 VDD VSS trim_bank
xbias IREF G VCAS VDD VSS lna_bias

* dc block, bottom plate on the pad side; 3.32 pF, 10 times the 326 fF of Ct
xcdc G RFIN cap_cmim w=47u l=47u

* de-q resistor across the load coil, about 82 ohm: gain near 18.5 dB at tt, 4 um wide for its dc share
xrq OUT VDD VSS rppd w=4u l=1u b=0

* wire estimates until drawn
cwireg G VSS 15f
cwiresrc SRC VSS 20f
cwireout OUT VSS 15f
.ends bistune
