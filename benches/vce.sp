* ==============================================================================
* vce.sp        Collector-emitter voltage of every npn13G2
* ==============================================================================
* One run stops at eight points and lists every bipolar device: the input at
* -1.25 FS, 0 and +1.25 FS with CLKP high and low, then power-down with the
* input at both extremes. The bias settles before the first point.
.param clkstop=0 tclk=2n tpd=1u pdstart=0

vstep vd 0 pwl(0 -0.5 50n -0.5 50.2n 0 60n 0 60.2n 0.5 75n 0.5 75.2n -0.5)
bvinp vinp_s 0 v = (v(vcca) - 0.4 + v(vd)/2)*v(vcca)/{vdd}
bvinn vinn_s 0 v = (v(vcca) - 0.4 - v(vd)/2)*v(vcca)/{vdd}

.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
save v(dclk)
alter @vpd[pwl] = [ 0 0 68n 0 68.2n 1 ]
stop when time = 45.5n
stop when time = 46.5n
stop when time = 55.5n
stop when time = 56.5n
stop when time = 65.5n
stop when time = 66.5n
stop when time = 73.5n
tran 50p 83.5n uic
show q > vce_point_1.txt
resume
show q > vce_point_2.txt
resume
show q > vce_point_3.txt
resume
show q > vce_point_4.txt
resume
show q > vce_point_5.txt
resume
show q > vce_point_6.txt
resume
show q > vce_point_7.txt
resume
show q > vce_point_8.txt
.endc
.end
