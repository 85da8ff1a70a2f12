.subckt lna_bias_diff IREF GP GN VCAS VDD VSS

* one replica for both halves: 2 fingers against a half's 52 give n = 26, 5.2 mA a half
xm3a mid IREF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m1 finger
xm3b mid IREF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m1 finger
xm3c IREF VCAS mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m2 finger, replica cascode at m2 density
xm3d IREF VCAS mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m2 finger, replica cascode at m2 density
* An ideal reference current with vdd at 0 V would drive IREF far above the rails; this clamp holds it.
xm3e IREF IREF VDD VSS sg13_lv_nmos w=0.5u l=1u ng=1 ; clamp, small and long for low leakage, off in use
xcb IREF VSS cap_cmim w=36u l=36u ; 1.95 pF, rf ground at the far end of both gate feeds

* gate feeds, one a half
xrbp IREF GP VSS rppd w=0.5u l=30u b=3 ; 62 kohm, as in lna_bias
xrbn IREF GN VSS rppd w=0.5u l=30u b=3 ; 62 kohm

* cascode gate, shared, vth tracking as in lna_bias
xr1 VDD VCAS VSS rppd w=1u l=5u b=0 ; 1.36 kohm, branch current near 0.1 mA
xm4 VCAS VCAS src VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m2 finger at m2 density, body effect as m2
xr2 src VSS VSS rppd w=1u l=12.5u b=0 ; 3.28 kohm, 0.33 V drop sets m1 vds
xcc1 VCAS VSS cap_cmim w=60u l=60u ; 5.4 pF, cascode gate rf ground, between the halves' m2
xcc2 VCAS VSS cap_cmim w=60u l=60u ; 5.4 pF
xcc3 VCAS VSS cap_cmim w=60u l=60u ; 5.4 pF
.ends
