* ==============================================================================
* function.sp        Whole converter, ramp of 64 samples at 500 MS/s
* ==============================================================================
.param clkstop=0 tclk=2n tpd=1n pdstart=0
.param tramp=30n span=128n

* input ramp from -1.25 FS to +1.25 FS, common mode VCCA - 0.4 V
vramp vd 0 pwl(0 -0.5 {tramp} -0.5 {tramp+span} 0.5)
bvinp vinp_s 0 v = (v(vcca) - 0.4 + v(vd)/2)*v(vcca)/{vdd}
bvinn vinn_s 0 v = (v(vcca) - 0.4 - v(vd)/2)*v(vcca)/{vdd}

.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
save v(clkp) v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
tran 50p 170n uic
wrdata converter_run.txt v(clkp)-v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.endc
.end
