bistune input impedance at the pad at 2.44 GHz, mid-code, and the Lg that resonates it

.include board.spice
.param code=8
vsup vdd 0 {vdd}
iiref vdd_die iref 200u

* 1 A into the pad; the board input is left open (1 Gohm keeps it at dc)
iprobe 0 rfin dc 0 ac 1
ropen lgin 0 1g

.control
ac lin 1 2.44e9 2.44e9
let pad_real_ohm = real(v(rfin))
let pad_imag_ohm = imag(v(rfin))
let lg_resonant_nh = -pad_imag_ohm / (2 * 3.14159265 * 2.44e9) * 1e9
print pad_real_ohm pad_imag_ohm lg_resonant_nh
.endc
.end
