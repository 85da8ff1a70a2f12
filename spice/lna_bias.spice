.subckt lna_bias IREF G VCAS VDD VSS

* replica of m1 at n = 30, cascoded so that its vds follows that of m1
xm3a mid IREF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m1 finger, 2 of m1's 60 give n = 30
xm3b mid IREF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m1 finger, 2 of m1's 60 give n = 30
xm3c IREF VCAS mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m2 finger, replica cascode at m2 density
xm3d IREF VCAS mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m2 finger, replica cascode at m2 density
* An ideal reference current with vdd at 0 V would drive IREF far above the rails; this clamp holds it.
xm3e IREF IREF VDD VSS sg13_lv_nmos w=0.5u l=1u ng=1 ; clamp, small and long for low leakage, off in use
xcb IREF VSS cap_cmim w=36u l=36u ; 1.95 pF, 33 ohm at 2.44 GHz, rf ground at rb's far end

* gate feed
xrb IREF G VSS rppd w=0.5u l=30u b=3 ; 62 kohm, 55 kohm at ss_hot, gate shunt noise 800/r small

* cascode gate, vth tracking
xr1 VDD VCAS VSS rppd w=1u l=5u b=0 ; 1.36 kohm, branch current near 0.1 mA
xm4 VCAS VCAS src VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 ; m2 finger at m2 density, body effect as m2
xr2 src VSS VSS rppd w=1u l=12.5u b=0 ; 3.28 kohm, 0.33 V drop sets m1 vds, 0.23 V at ss_cold
xcc1 VCAS VSS cap_cmim w=60u l=60u ; 5.4 pF, cascode gate rf ground, next to m2
xcc2 VCAS VSS cap_cmim w=60u l=60u ; 5.4 pF, three give 4 ohm at 2.44 GHz
xcc3 VCAS VSS cap_cmim w=60u l=60u ; 5.4 pF, three give 4 ohm at 2.44 GHz
.ends
