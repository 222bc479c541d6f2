* ==============================================================================
* ref_loop.sp        Bias reference self-bias loop gain
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
vcc   vcca 0 {vdd}
vdd   vddd 0 {vddd}
vpd   pd_s 0 0
rpd   pd_s pd 100

* ---- block with its loop opened ----------------------------------------------
* The inductor holds the operating point and opens the loop at the gate of the
* mirror device that feeds Q1. The test signal enters through the capacitor.
xdut  vcca vddd 0 pd nbias pgate mgate bias_reference_loop
lbrk  pgate mgate 1e6
cinj  mgate inj   1
vinj  inj   0 dc 0 ac 1

* The sign-off tool loads the cell file only for a deck that instantiates the
* listed cell, so a second copy sits here in power-down, carrying no current.
vpdh  pdh  0 {vddd}
xidle vcca vddd 0 pdh nidle bias_reference

* ---- load --------------------------------------------------------------------
vld   ld   0 1.0
xload ld   nbias 0 0 sg13_hv_nmos w=10u l=0.5u m=1100 as=3p ad=3p ps=20.6u pd=20.6u
cnb   nbias 0 2p                                      ; wire estimate, bias line

.control
set num_threads=1
save v(pgate) v(mgate) v(xdut.eq)
op
let core_mv = v(xdut.eq) * 1000
if core_mv < 20
  echo "error: the operating point has no core current"
  quit 1
end
print core_mv

ac dec 40 1k 20g
let loop    = v(pgate) / v(mgate)
let loopdb  = db(loop)
let phase   = cph(loop) * 180 / pi
let peak_db = vecmax(loopdb)
let dc_db   = loopdb[0]
let dc_deg  = phase[0]

* The loop is regenerative, so its phase at low frequency must be near zero.
if abs(dc_deg) > 10
  echo "error: the loop is not regenerative at low frequency"
  quit 1
end

let gain_margin_db = -peak_db
let loop_dc_db     = dc_db
print gain_margin_db loop_dc_db
.endc
.end
