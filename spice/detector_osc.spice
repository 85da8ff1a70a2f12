.subckt detector_osc SP SN EN VSS

* Switched in between the sources, the capacitors turn the source from inductive to about -j30 ohm a half,
* so M1's own gm gives about -100 ohm in series with the loop and the loop oscillates near 2.8 GHz.
xdegenp SP MIDP cap_cmim w=58u l=58u ; 5.0 pF
xdegenn SN MIDN cap_cmim w=58u l=58u

* switch at the differential midpoint, so each half sees half its resistance
* Its on-resistance is magnified about 1.5 times into the real part of the source, and gm times that
* real part appears as reactance that moves with gm; 200 um keeps it near 1.3 ohm a half.
xswitch MIDP EN MIDN VSS sg13_lv_nmos w=200u l=0.13u ng=50
xholdp MIDP VSS VSS rppd w=0.5u l=40u b=0 ; about 20 kohm, holds the plates at VSS
xholdn MIDN VSS VSS rppd w=0.5u l=40u b=0
.ends
