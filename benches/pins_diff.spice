* static pins of the bistune_diff board: the trim code from .param code, the start-up search idle

* trim drivers on the die: static CMOS outputs at 0 or vdd, through 1 kohm
.param bit0='code-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)'
et0 t0drv vss_die vdd_die vss_die {bit0}
et1 t1drv vss_die vdd_die vss_die {bit1}
et2 t2drv vss_die vdd_die vss_die {bit2}
et3 t3drv vss_die vdd_die vss_die {bit3}
rt0 t0drv t0 1k
rt1 t1drv t1 1k
rt2 t2drv t2 1k
rt3 t3drv t3 1k

* the radio's lo and the search logic's outputs held low, so the detector is off
eidle idle vss_die vss_die vss_die 0
rloip idle loip 50
rloin idle loin 50
rloqp idle loqp 50
rloqn idle loqn 50
ren idle en 1k
rchop idle chop 1k
reqb idle eqb 1k
rstrobe idle strobe 1k
* dec drives one logic input
cdec dec vss_die 5f
