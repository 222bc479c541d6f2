* ==============================================================================
* sleep.sp        Whole converter in power-down, clock stopped
* ==============================================================================
* The clock sources sit at their static levels, so the clock is stopped with
* CLKP low. The bench reference feeds only the ladder and is not counted.
* Every comparator output and the encoder clock must sit at a rail, or the
* standard-cell inputs that they drive would draw current from VDDD.
.param clkstop=1 tclk=2n tpd=1u pdstart=1

* The input follows VCCA up the supply ramp as in the other converter decks.
* Held at its final level from time zero, it drove the input devices' base
* collector junctions into the unpowered folders, and the run stopped at the
* end of the ramp.
vsine vd 0 0
bvinp vinp_s 0 v = (v(vcca) - 0.4 + v(vd)/2)*v(vcca)/{vdd}
bvinn vinn_s 0 v = (v(vcca) - 0.4 - v(vd)/2)*v(vcca)/{vdd}

.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
save i(vcca) i(vddd) v(vddd) v(xadc.fine0) v(xadc.fine1) v(xadc.fine2) v(xadc.fine3) v(xadc.fine4) v(xadc.fine5) v(xadc.fine6) v(xadc.fine7) v(xadc.fine8) v(xadc.fine9) v(xadc.fine10) v(xadc.fine11) v(xadc.fine12) v(xadc.fine13) v(xadc.fine14) v(xadc.fine15) v(xadc.coarse0) v(xadc.coarse1) v(xadc.coarse2) v(xadc.coarse3) v(xadc.coarse4) v(xadc.coarse5) v(xadc.encclk)
tran 1n 200n
meas tran icca avg i(vcca) from=150n to=200n
meas tran iddd avg i(vddd) from=150n to=200n
let icca_ua = -icca*1e6
let iddd_ua = -iddd*1e6
echo "icca_ua = $&icca_ua"
echo "iddd_ua = $&iddd_ua"
* distance of every converter output from its nearer rail
let last = length(time) - 1
let worst = 0
let rail = v(vddd)[last]
let level = v(xadc.fine0)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine1)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine2)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine3)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine4)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine5)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine6)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine7)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine8)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine9)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine10)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine11)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine12)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine13)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine14)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.fine15)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.coarse0)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.coarse1)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.coarse2)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.coarse3)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.coarse4)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.coarse5)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let level = v(xadc.encclk)[last]
let distance = (level lt rail/2)*abs(level) + (level ge rail/2)*abs(rail - level)
let worst = (distance gt worst)*distance + (distance le worst)*worst
let output_float_mv = worst*1e3
echo "output_float_mv = $&output_float_mv"
.endc
.end
