* off-chip parts around the bistune core: coils, pads, mixer load, trim drivers
* nodes: lgin (source side of Lg), rfin src out vdd iref t0..t3; the deck brings the source,
* the supply and the reference current, and sets .param code

.param w0='2*3.14159265*2.44e9'
.param lg=9.08n ls=0.7n ld=10n

* lg, off-chip, Q 30
llg lgin lgq {lg}
rlg lgq rfin {w0*lg/30}

* ls, bond wire, Q 20
lls src lsq {ls}
rls lsq 0 {w0*ls/20}

* ld, load coil, Q 8
lld vdd ldq {ld}
rld ldq out {w0*ld/8}

* pads (the kit's bondpad has no model) and the mixer input
cpadrf rfin 0 50f
cpadsrc src 0 50f
cmixer out 0 100f

* reference current's parallel resistance
riref vdd iref 1meg

* trim drivers: static CMOS outputs at 0 or vdd, through 1 kohm
.param bit0='code-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)'
et0 t0drv 0 vdd 0 {bit0}
et1 t1drv 0 vdd 0 {bit1}
et2 t2drv 0 vdd 0 {bit2}
et3 t3drv 0 vdd 0 {bit3}
rt0 t0drv t0 1k
rt1 t1drv t1 1k
rt2 t2drv t2 1k
rt3 t3drv t3 1k
