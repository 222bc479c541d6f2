* ==============================================================================
* sine.sp        Whole converter, 31 cycles in 64 samples at 500 MS/s
* ==============================================================================
* 31 / 64 x 500 MHz = 242.1875 MHz at 0.4 V differential amplitude (full scale)
.param clkstop=0 tclk=2n tpd=1n pd0=0
.param fin={31/(64*tclk)} amp=0.4

* input, common mode VCCA - 0.4 V
vsine vd 0 sin(0 {amp} {fin})
bvinp vinp_s 0 v = {vdd-0.4} + v(vd)/2
bvinn vinn_s 0 v = {vdd-0.4} - v(vd)/2

.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
save v(clkp) v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) i(vcca) i(vddd)
tran 50p 160n
wrdata converter_run.txt v(clkp)-v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) i(vcca) i(vddd)
.endc
.end
