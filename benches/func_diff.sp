bistune_diff function: power-up from 0 V, settling, then a -40 dBm differential tone at 2.44 GHz at mid-code
.include board_diff.spice
.include pins_diff.spice
.param code=8

* supply and reference current ramp up together
vsup vdd 0 pwl(0 0 100n {vdd})
iiref vdd_die iref pwl(0 0 100n 200u)

* -40 dBm available from the 100 ohm balanced source: differential emf amplitude sqrt(8 * 100 * 1e-7),
* split into two antiphase halves of 50 ohm
.param emf=8.9443m
.param tone_start=3u
vtone emf 0 dc 0 sin(0 {emf} 2.44e9 {tone_start})
esourcep emfp 0 emf 0 0.5
esourcen emfn 0 emf 0 -0.5
rsourcep emfp lgp 50
rsourcen emfn lgn 50

.option method=trap reltol=1e-5
.tran 10p 3.07u 0 2n

.control
run
meas tran idd_avg avg i(vsup) from=2.8u to=3.0u
let idd_ma = -idd_avg * 1e3
print idd_ma
wrdata func_wave v(outp)-v(outn) v(emf)
.endc
.end
