* ==============================================================================
* sine750.sp        Whole converter, 31 cycles in 64 samples at 750 MS/s
* ==============================================================================
* 31 / 64 x 750 MHz = 363.28 MHz at 0.4 V differential amplitude (full scale)
.param clkstop=0 tclk=1.3333333n tpd=1n pdstart=0
.param fin={31/(64*tclk)} amp=0.4

* input, common mode VCCA - 0.4 V
vsine vd 0 sin(0 {amp} {fin})
bvinp vinp_s 0 v = (v(vcca) - 0.4 + v(vd)/2)*v(vcca)/{vdd}
bvinn vinn_s 0 v = (v(vcca) - 0.4 - v(vd)/2)*v(vcca)/{vdd}

.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
save v(clkp) v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) i(vcca) i(vddd) v(xadc.encclk) v(xadc.fine0) v(xadc.fine1) v(xadc.fine2) v(xadc.fine3) v(xadc.fine4) v(xadc.fine5) v(xadc.fine6) v(xadc.fine7) v(xadc.fine8) v(xadc.fine9) v(xadc.fine10) v(xadc.fine11) v(xadc.fine12) v(xadc.fine13) v(xadc.fine14) v(xadc.fine15) v(xadc.coarse0) v(xadc.coarse1) v(xadc.coarse2) v(xadc.coarse3) v(xadc.coarse4) v(xadc.coarse5)
tran 40p 126n uic
wrdata converter_run.txt v(clkp)-v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) i(vcca) i(vddd) v(xadc.encclk) v(xadc.fine0) v(xadc.fine1) v(xadc.fine2) v(xadc.fine3) v(xadc.fine4) v(xadc.fine5) v(xadc.fine6) v(xadc.fine7) v(xadc.fine8) v(xadc.fine9) v(xadc.fine10) v(xadc.fine11) v(xadc.fine12) v(xadc.fine13) v(xadc.fine14) v(xadc.fine15) v(xadc.coarse0) v(xadc.coarse1) v(xadc.coarse2) v(xadc.coarse3) v(xadc.coarse4) v(xadc.coarse5)
.endc
.end
