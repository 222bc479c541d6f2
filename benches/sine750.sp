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
save v(xadc.xanalog.xfine.ckp1) v(xadc.xanalog.xfine.ckn1) v(xadc.xanalog.xfine.ckp2) v(xadc.xanalog.xfine.ckn2) v(xadc.xanalog.xfine.ckp3) v(xadc.xanalog.xfine.ckn3) v(xadc.xanalog.xfine.ckp4) v(xadc.xanalog.xfine.ckn4) v(xadc.xanalog.xfine.ckp5) v(xadc.xanalog.xfine.ckn5) v(xadc.xanalog.xfine.ckp6) v(xadc.xanalog.xfine.ckn6) v(xadc.xanalog.xfine.ckp7) v(xadc.xanalog.xfine.ckn7) v(xadc.xanalog.xfine.ckp8) v(xadc.xanalog.xfine.ckn8) v(xadc.xanalog.xfine.ckp9) v(xadc.xanalog.xfine.ckn9) v(xadc.xanalog.xfine.ckp10) v(xadc.xanalog.xfine.ckn10) v(xadc.xanalog.xfine.ckp11) v(xadc.xanalog.xfine.ckn11) v(xadc.xanalog.xfine.ckp12) v(xadc.xanalog.xfine.ckn12) v(xadc.xanalog.xfine.ckp13) v(xadc.xanalog.xfine.ckn13) v(xadc.xanalog.xfine.ckp14) v(xadc.xanalog.xfine.ckn14) v(xadc.xanalog.xfine.ckp15) v(xadc.xanalog.xfine.ckn15) v(xadc.xanalog.xfine.ckp16) v(xadc.xanalog.xfine.ckn16)
tran 40p 126n uic
wrdata converter_run.txt v(clkp)-v(clkn) v(vd) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) i(vcca) i(vddd) v(xadc.encclk) v(xadc.fine0) v(xadc.fine1) v(xadc.fine2) v(xadc.fine3) v(xadc.fine4) v(xadc.fine5) v(xadc.fine6) v(xadc.fine7) v(xadc.fine8) v(xadc.fine9) v(xadc.fine10) v(xadc.fine11) v(xadc.fine12) v(xadc.fine13) v(xadc.fine14) v(xadc.fine15) v(xadc.coarse0) v(xadc.coarse1) v(xadc.coarse2) v(xadc.coarse3) v(xadc.coarse4) v(xadc.coarse5)

* clock skew along the spine, comparator columns 1 to 16, one edge in the record
* A failed meas keeps the value it had, so each arrival starts negative.
let first   = 1
let last    = 0
let missing = 0
foreach column 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let clock   = v(xadc.xanalog.xfine.ckp$column) - v(xadc.xanalog.xfine.ckn$column)
  let arrival = -1
  meas tran arrival when clock=0 rise=1 td=100n
  if arrival < 0
    let missing = missing + 1
  else
    if arrival < first
      let first = arrival
    end
    if arrival > last
      let last = arrival
    end
  end
end
if missing > 0
  echo spine: a column clock edge was not found, no figure
else
  let skew = (last - first)*1e12
  echo spine_skew_ps = $&skew
end
.endc
.end
