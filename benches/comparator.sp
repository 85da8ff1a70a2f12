detector_comparator offset: bisection of the GA-GB step between hold and strobe at which DEC flips
.param step1=0 step2=0

vsup vdd 0 {vdd}
xdut ga gb eqb fire enb dec vdd 0 detector_comparator

* the gain stage's outputs: 13 kohm from 0.8 V, with its drains' capacitance; each decision's step comes
* 1 ns after its hold ends, and the second decision holds at 0.8 V again
vsourcea sourcea 0 pwl(0 0.8 94.75n 0.8 94.85n {0.8 + step1 / 2} 126.5n {0.8 + step1 / 2} 126.6n 0.8
+ 157.25n 0.8 157.35n {0.8 + step2 / 2})
vsourceb sourceb 0 pwl(0 0.8 94.75n 0.8 94.85n {0.8 - step1 / 2} 126.5n {0.8 - step1 / 2} 126.6n 0.8
+ 157.25n 0.8 157.35n {0.8 - step2 / 2})
rloada sourcea ga 13k
rloadb sourceb gb 13k
cdraina ga 0 50f
cdrainb gb 0 50f

* clk at 32 MHz and 45 % duty: a decision is a hold cycle and a compare cycle, and fire rises at clk's
* falling edge in the second. The first hold lasts three cycles, as after the search's wait, so that the
* cds nodes have settled from the enable.
venb enb 0 pulse({vdd} 0 1n 100p 100p 1 2)
veqb eqb 0 pulse(0 {vdd} 93.75n 100p 100p 31.15n 62.5n)
vfire fire 0 pulse(0 {vdd} 107.8125n 100p 100p 17.0875n 62.5n)

.option method=gear reltol=1e-4
.save v(ga) v(gb) v(dec) i(vsup)

.control
set noinit

* bisection over +-32 mv, one decision a run, read 3 ns after fire rises
set low = -0.032
set high = 0.032
let count = 0
while count < 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam step1 = $middle
  reset
  tran 100p 110.9n
  meas tran decided find v(dec) at=110.8125n
  if decided > 0.5
    set high = $middle
  else
    set low = $middle
  end
  let count = count + 1
  destroy all
end

* back to back at the threshold less 2 mV and then more 1 mV: the offset as the GA-GB change between
* hold and strobe, both decisions, the delay from fire, the current while on and off
let threshold = ($low + $high) / 2
let first = threshold - 2m
let second = threshold + 1m
set first = "$&first"
set second = "$&second"
alterparam step1 = $first
alterparam step2 = $second
reset
tran 100p 189n
meas tran idd_off find i(vsup) at=0.5n
meas tran idd_cycle avg i(vsup) from=125n to=187.5n
meas tran held_a find v(ga) at=93.75n
meas tran held_b find v(gb) at=93.75n
meas tran strobe_a find v(ga) at=107.8n
meas tran strobe_b find v(gb) at=107.8n
meas tran dec_first find v(dec) at=150n
meas tran dec_second find v(dec) at=188.9n
meas tran dec_time when v(dec)=0.57 rise=1 td=170n
let offset_mv = (strobe_a - strobe_b - held_a + held_b) / first * threshold * 1e3
let idd_on_ua = -idd_cycle * 1e6
let idd_off_na = -idd_off * 1e9
let dec_delay_ns = (dec_time - 170.3125n) * 1e9
let decisions_right = 0
if dec_first < 0.5
  let decisions_right = decisions_right + 1
end
if dec_second > 0.5
  let decisions_right = decisions_right + 1
end
print offset_mv
print idd_on_ua
print idd_off_na
print dec_delay_ns
print decisions_right
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
