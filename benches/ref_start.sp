* ==============================================================================
* ref_start.sp        Bias reference start-up, wake and unit current
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
* Both supplies ramp from 0 in 10 ns with PD low. PD rises at 300 ns and is
* released at 600 ns with the supplies up.
vcc   vcca_s 0 pwl(0 0 10n {vdd})
rcc   vcca_s vcca 0.5
vdd   vddd_s 0 pwl(0 0 10n {vddd})
rdd   vddd_s vddd 0.5
vpd   pd_s   0 pwl(0 0 300n 0 300.1n {vddd} 600n {vddd} 600.1n 0)
rpd   pd_s   pd 100

* ---- block -------------------------------------------------------------------
xdut  vcca vddd 0 pd nbias bias_reference

* ---- load --------------------------------------------------------------------
* 1100 unit tails of the converter and one unit read on its own
vld   ld   0 1.0
xload ld   nbias 0 0 sg13_hv_nmos w=10u l=0.5u m=1100 as=3p ad=3p ps=20.6u pd=20.6u
vlu   lu   0 1.0
xunit lu   nbias 0 0 sg13_hv_nmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
cnb   nbias 0 2p                                      ; wire estimate, bias line

.control
set num_threads=1
save i(vcc) i(vld) i(vlu) v(nbias) v(xdut.xcore.eq) v(xdut.xcore.qc) v(xdut.xcore.vb) v(xdut.xcore.boost) v(xdut.pgate)
tran 0.1n 900n 0 0.1n

* ---- waveforms for the datasheet plot ----------------------------------------
wrdata ref_start_run.txt v(nbias) v(xdut.xcore.eq) i(vld)

* ---- final values ------------------------------------------------------------
let iref_end1  = -1e30
let iload_end1 = -1e30
let iunit_end1 = -1e30
let iref_end2  = -1e30
let iload_end2 = -1e30
let icc_pd     = -1e30
let vce_end1   = -1e30
let vbc_end1   = -1e30
meas tran iref_end1  avg v(xdut.xcore.eq) from=250n to=300n
meas tran iload_end1 avg i(vld)            from=250n to=300n
meas tran iunit_end1 avg i(vlu)            from=250n to=300n
meas tran iref_end2  avg v(xdut.xcore.eq) from=850n to=900n
meas tran iload_end2 avg i(vld)            from=850n to=900n
meas tran icc_pd     avg i(vcc)            from=500n to=600n
let q2_vce = v(xdut.xcore.qc) - v(xdut.xcore.eq)
let q2_vbc = v(xdut.xcore.vb) - v(xdut.xcore.qc)
meas tran vce_end1   avg q2_vce             from=250n to=300n
meas tran vbc_end1   avg q2_vbc             from=250n to=300n

let found = 1
if iref_end1 < -1e29
  let found = 0
end
if iload_end1 < -1e29
  let found = 0
end
if iunit_end1 < -1e29
  let found = 0
end
if iref_end2 < -1e29
  let found = 0
end
if iload_end2 < -1e29
  let found = 0
end
if icc_pd < -1e29
  let found = 0
end
if vce_end1 < -1e29
  let found = 0
end
if vbc_end1 < -1e29
  let found = 0
end
if found = 0
  echo "error: a final value was not measured"
  quit 1
end

* ---- settling ----------------------------------------------------------------
* The last sample outside 1 percent of the final value ends each window.
let eref1  = abs(v(xdut.xcore.eq) / iref_end1 - 1)
let eload1 = abs(i(vld) / iload_end1 - 1)
let eref2  = abs(v(xdut.xcore.eq) / iref_end2 - 1)
let eload2 = abs(i(vld) / iload_end2 - 1)
let win1   = (time lt 300n)
let win2   = (time gt 600n)
let late1  = time * win1 * ((eref1 gt 0.01) + (eload1 gt 0.01) gt 0)
let late2  = time * win2 * ((eref2 gt 0.01) + (eload2 gt 0.01) gt 0)
let settle_ramp = vecmax(late1) * 1e9
let settle_wake = (vecmax(late2) - 600.05n) * 1e9
if settle_wake < 0
  let settle_wake = 0
end

* Settling must end well inside each window for its final value to hold.
if settle_ramp > 200
  echo "error: no settling after the supply ramp"
  quit 1
end
if settle_wake > 200
  echo "error: no settling after PD release"
  quit 1
end

let settle_ns     = settle_ramp
if settle_wake > settle_ns
  let settle_ns   = settle_wake
end
let unit_ua       = -iunit_end1 * 1e6
let load_ma       = -iload_end1 * 1e3
let pd_ua         = -icc_pd * 1e6
let settle_ramp_ns = settle_ramp
let settle_wake_ns = settle_wake
let q2_vce_v      = vce_end1
let q2_vbc_v      = vbc_end1
print settle_ns settle_ramp_ns settle_wake_ns unit_ua load_ma pd_ua q2_vce_v q2_vbc_v
.endc
.end
