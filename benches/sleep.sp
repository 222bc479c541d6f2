* ==============================================================================
* sleep.sp        Whole converter in power-down, clock stopped
* ==============================================================================
* The clock sources sit at their static levels, so the clock is stopped with
* CLKP low. The bench reference feeds only the ladder and is not counted.
.param clkstop=1 tclk=2n tpd=1u pd0={vddd}

vsine vd 0 0
bvinp vinp_s 0 v = {vdd-0.4} + v(vd)/2
bvinn vinn_s 0 v = {vdd-0.4} - v(vd)/2

.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
save i(vcca) i(vddd)
tran 1n 200n
meas tran icca avg i(vcca) from=150n to=200n
meas tran iddd avg i(vddd) from=150n to=200n
let icca_ua = -icca*1e6
let iddd_ua = -iddd*1e6
echo "icca_ua = $&icca_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
