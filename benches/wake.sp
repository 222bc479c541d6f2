* ==============================================================================
* wake.sp        Whole converter, power-down release with a moving input
* ==============================================================================
* PD is released at 10 ns with the clock running, 5 ns after the supplies
* have ramped up. The input is a 20 MHz sine of 0.9 full scale, so every code
* moves between samples. The run ends 60 ns after the release, and the post
* gives no figure if the codes are still wrong in its last four samples.
.param clkstop=0 tclk=2n tpd=10n pdstart=1

vsine vd 0 sin(0 0.36 20meg)
bvinp vinp_s 0 v = (v(vcca) - 0.4 + v(vd)/2)*v(vcca)/{vdd}
bvinn vinn_s 0 v = (v(vcca) - 0.4 - v(vd)/2)*v(vcca)/{vdd}

.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
save v(clkp) v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
tran 50p 70n uic
wrdata converter_run.txt v(clkp)-v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.endc
.end
