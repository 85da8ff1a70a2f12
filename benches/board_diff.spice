* off-chip parts around the bistune_diff core: package, coils, pads, mixer loads, trim drivers
* nodes: lgp and lgn (source side of each Lg), rfinp rfinn srcp srcn outp outn; vdd is the board supply,
* vdd_die and vss_die the die's; the deck brings the balanced source (two 50 ohm halves in antiphase), the
* supply (vdd to 0), the reference current (vdd_die to iref) and the drivers of the trim and search pins
* (pins_diff.spice for static pins)

.param w0='2*3.14159265*2.44e9'
* lg and ls centre the match on the extracted core, code 8 at tt with 50 ohm a side; the differential mode
* sees each source wire as ls (1 - kls), 0.95 nH
.param lg=11.55n ls=1.35n ld=10n lbond=1n kls=0.3

xdut rfinp rfinn srcp srcn outp outn vdd_die vss_die iref t0 t1 t2 t3 loip loin loqp loqn en chop eqb strobe dec
+ bistune_diff

* package: one bond wire each on the supply and the ground, Q 20, no coupling
lbondvdd vdd bondvdd {lbond}
rbondvdd bondvdd vdd_die {w0*lbond/20}
lbondvss vss_die bondvss {lbond}
rbondvss bondvss 0 {w0*lbond/20}

* lg per side, off-chip, Q 30
llgp lgp lgqp {lg}
rlgp lgqp rfinp {w0*lg/30}
llgn lgn lgqn {lg}
rlgn lgqn rfinn {w0*lg/30}

* ls per side, bond wires to the board ground side by side, Q 20
llsp srcp lsqp {ls}
rlsp lsqp 0 {w0*ls/20}
llsn srcn lsqn {ls}
rlsn lsqn 0 {w0*ls/20}
kls llsp llsn {kls}

* ld per side, load coils on the die beside the core, Q 8
lldp vdd_die ldqp {ld}
rldp ldqp outp {w0*ld/8}
lldn vdd_die ldqn {ld}
rldn ldqn outn {w0*ld/8}

* pads (the kit's bondpad has no model) and the mixer inputs, on the die
cpadrfp rfinp vss_die 50f
cpadrfn rfinn vss_die 50f
cpadsrcp srcp vss_die 50f
cpadsrcn srcn vss_die 50f
cmixerp outp vss_die 100f
cmixern outn vss_die 100f

* reference current's parallel resistance
riref vdd_die iref 1meg
