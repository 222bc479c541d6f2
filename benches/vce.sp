* ==============================================================================
* vce.sp        Collector-emitter voltage of every npn13G2
* ==============================================================================
* Each point is a short transient from the operating point, read at its end:
* the input at -1.25 FS, 0 and +1.25 FS, with CLKP high (5.5 ns) and low
* (6.5 ns), then the same in power-down.
.param clkstop=0 tclk=2n tpd=1n pd0=0

vsine vd 0 0
bvinp vinp_s 0 v = {vdd-0.4} + v(vd)/2
bvinn vinn_s 0 v = {vdd-0.4} - v(vd)/2

.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
save v(dclk)
let point = 0
foreach input -0.5 0 0.5
  alter vsine dc = $input
  foreach stop 5.5n 6.5n
    tran 50p $stop
    let point = point + 1
    show q > vce_point_{$&point}.txt
  end
end
alter @vpd[pwl] = [ 0 1.5 1 1.5 ]
foreach input -0.5 0.5
  alter vsine dc = $input
  tran 50p 5.5n
  let point = point + 1
  show q > vce_point_{$&point}.txt
end
.endc
.end
