.subckt lo_drive LO EN D VDD VSS

* gated by en, so the gated node and D do not switch while off; lo next to the output, as its delay does not
* depend on en
xgatep gated LO VDD VDD sg13_lv_pmos w=2u l=0.13u
xgateenp gated EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xgaten gated LO stack VSS sg13_lv_nmos w=3u l=0.13u
xgateenn stack EN VSS VSS sg13_lv_nmos w=3u l=0.13u
* the stack's middle held low while off, since it floats with the lo pins low; the device is weak and long
* because it conducts against the gate's pull-up whenever lo is high
xoffp off EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xoffn off EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xstackoff stack off VSS VSS sg13_lv_nmos w=0.15u l=10u

* driver for the injection mim, the quad's coupling mim and the plate, about 180 fF. It is kept weak, so
* that its slow edges leave little third harmonic in the injection and in the quad's commutation: the source
* node resonates not far above 7.3 GHz, where a third harmonic moved the balance by several codes.
xdrivep D gated VDD VDD sg13_lv_pmos w=6u l=0.13u
xdriven D gated VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends
