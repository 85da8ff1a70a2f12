* off-chip parts around the bistune core: package, coils, pads, mixer load, trim drivers
* nodes: lgin (source side of Lg), rfin src out; vdd is the board supply, vdd_die and vss_die the die's;
* the deck brings the source, the supply (vdd to 0) and the reference current (vdd_die to iref),
* and sets .param code

.param w0='2*3.14159265*2.44e9'
.param lg=10.8n ls=1.4n ld=10n lbond=1n

xdut rfin src out vdd_die vss_die iref t0 t1 t2 t3 bistune

* package: one bond wire on the supply and two on the ground, Q 20; the ground wires run side by side
* from two pads (coupling 0.3), since with one the ground wire reached the gate and the real part of the
* input fell to 27 to 37 ohm
lbondvdd vdd bondvdd {lbond}
rbondvdd bondvdd vdd_die {w0*lbond/20}
lbondvss vss_die bondvss {lbond}
rbondvss bondvss 0 {w0*lbond/20}
lbondvss2 vss_die bondvss2 {lbond}
rbondvss2 bondvss2 0 {w0*lbond/20}
kbondvss lbondvss lbondvss2 0.3

* lg, off-chip, Q 30
llg lgin lgq {lg}
rlg lgq rfin {w0*lg/30}

* ls, bond wire to the board ground, Q 20
lls src lsq {ls}
rls lsq 0 {w0*ls/20}

* ld, load coil on the die beside the core, Q 8
lld vdd_die ldq {ld}
rld ldq out {w0*ld/8}

* pads (the kit's bondpad has no model) and the mixer input, on the die
cpadrf rfin vss_die 50f
cpadsrc src vss_die 50f
cmixer out vss_die 100f

* reference current's parallel resistance
riref vdd_die iref 1meg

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
