Encoder capture margins of the fine array
* ==============================================================================
* capture.sp        Setup and hold of fine outputs at ENCCLK
* ==============================================================================
* The fold position alternates between 7.5 and 23.5 LSB every clock period, so
* every fine output changes every cycle, and slaves 7 and 8 switch on a
* two-to-one vote with a 0.5 LSB master input. The encoder captures on the
* falling edge of ENCCLK, so setup runs from the last output crossing of
* VDDD/2 before an edge to the edge, and hold from the edge to the next one.

* ------------------------------------------------------------------------------
* Bench parameters
* ------------------------------------------------------------------------------
.param tclk        = 2n
.param lsb_gain    = 25m
.param source_ohm  = 300
.param clock_ohm   = 50
.param common_drop = 0.3

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Ramp from zero, because ngspice finds no operating point of the array and
* clock buffer at fast_hot.
vcca        VCCA 0 pwl(0 0 2n {vdd})
vddd        VDDD 0 pwl(0 0 2n {vddd})
vpd         PD   0 0
vbench      bench 0 10

* bias line from forty diode-connected unit tails, about 50 uA each
* The line carries several pF of tail gates. Forty units at forty times the
* current charge it within 2 ns of the start, where one unit takes microseconds.
r_bias      bench NBIAS 4.575k
xm_biasdiode NBIAS NBIAS 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=40
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Clock, 0.4 V differential, 100 ps edges, 50 ohm, common mode VCCA - 0.4 V
* ------------------------------------------------------------------------------
* Rising edges of CLKP - CLKN fall at tclk/2 + n tclk. With 60 ps edges the
* fast_hot run stopped on a timestep too small in the clock receiver 50 ps
* after the second edge, as the static bench's offset runs did.
vclock      clock 0 pulse(-1 1 {tclk/2-50p} 100p 100p {tclk/2-100p} {tclk})
bclkp       clkp_s 0 v = v(VCCA) - 0.4 + 0.1*v(clock)
bclkn       clkn_s 0 v = v(VCCA) - 0.4 - 0.1*v(clock)
r_clkp      clkp_s CLKP {clock_ohm}
r_clkn      clkn_s CLKN {clock_ohm}

* ------------------------------------------------------------------------------
* Fold position x, in LSB
* ------------------------------------------------------------------------------
* Steps 300 ps after each rising clock edge, while the masters hold.
* Step no sooner, because the drawn spine reaches the far columns with a
* 160 ps fall. At 100 ps the clock pairs had not yet switched, and the step,
* which sweeps a tap through its 0.2 V peak in 50 ps, overturned master 7
* regenerating from its 0.5 LSB input.
vfold       fold 0 pulse(7.5 23.5 {tclk/2+300p} 50p 50p {tclk-50p} {2*tclk})

* ------------------------------------------------------------------------------
* Interpolator model
* ------------------------------------------------------------------------------
* S_p = A (x - p) around its zero and folded back 8 LSB away, a triangle of
* period 32 LSB. Each side carries half of S_p about VCCA - 0.3 V through the
* source resistance.
.func phase(x, p) {x - p + 8 - 32*floor((x - p + 8)/32) - 8}
.func tap(x, p)   {lsb_gain*min(phase(x, p), 16 - phase(x, p))}

bsp0        tp0 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 0)
bsn0        tn0 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 0)
r_sp0       tp0 SP0 {source_ohm}
r_sn0       tn0 SN0 {source_ohm}
bsp1        tp1 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 1)
bsn1        tn1 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 1)
r_sp1       tp1 SP1 {source_ohm}
r_sn1       tn1 SN1 {source_ohm}
bsp2        tp2 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 2)
bsn2        tn2 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 2)
r_sp2       tp2 SP2 {source_ohm}
r_sn2       tn2 SN2 {source_ohm}
bsp3        tp3 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 3)
bsn3        tn3 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 3)
r_sp3       tp3 SP3 {source_ohm}
r_sn3       tn3 SN3 {source_ohm}
bsp4        tp4 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 4)
bsn4        tn4 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 4)
r_sp4       tp4 SP4 {source_ohm}
r_sn4       tn4 SN4 {source_ohm}
bsp5        tp5 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 5)
bsn5        tn5 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 5)
r_sp5       tp5 SP5 {source_ohm}
r_sn5       tn5 SN5 {source_ohm}
bsp6        tp6 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 6)
bsn6        tn6 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 6)
r_sp6       tp6 SP6 {source_ohm}
r_sn6       tn6 SN6 {source_ohm}
bsp7        tp7 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 7)
bsn7        tn7 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 7)
r_sp7       tp7 SP7 {source_ohm}
r_sn7       tn7 SN7 {source_ohm}
bsp8        tp8 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 8)
bsn8        tn8 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 8)
r_sp8       tp8 SP8 {source_ohm}
r_sn8       tn8 SN8 {source_ohm}
bsp9        tp9 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 9)
bsn9        tn9 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 9)
r_sp9       tp9 SP9 {source_ohm}
r_sn9       tn9 SN9 {source_ohm}
bsp10       tp10 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 10)
bsn10       tn10 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 10)
r_sp10      tp10 SP10 {source_ohm}
r_sn10      tn10 SN10 {source_ohm}
bsp11       tp11 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 11)
bsn11       tn11 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 11)
r_sp11      tp11 SP11 {source_ohm}
r_sn11      tn11 SN11 {source_ohm}
bsp12       tp12 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 12)
bsn12       tn12 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 12)
r_sp12      tp12 SP12 {source_ohm}
r_sn12      tn12 SN12 {source_ohm}
bsp13       tp13 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 13)
bsn13       tn13 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 13)
r_sp13      tp13 SP13 {source_ohm}
r_sn13      tn13 SN13 {source_ohm}
bsp14       tp14 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 14)
bsn14       tn14 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 14)
r_sp14      tp14 SP14 {source_ohm}
r_sn14      tn14 SN14 {source_ohm}
bsp15       tp15 0 v = v(VCCA) - common_drop + 0.5*tap(v(fold), 15)
bsn15       tn15 0 v = v(VCCA) - common_drop - 0.5*tap(v(fold), 15)
r_sp15      tp15 SP15 {source_ohm}
r_sn15      tn15 SN15 {source_ohm}

* ------------------------------------------------------------------------------
* Clock buffer, array and encoder loads
* ------------------------------------------------------------------------------
.include $ROOT/circuits/fine_array.spice

xclock      VCCA VDDD 0 NBIAS PD CLKP CLKN CKFP CKFN CKCP CKCN ENCCLK clock_buffer
xdut        VCCA VDDD 0 NBIAS PD CKFP CKFN
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ fine_array
xload0      VDDD 0 FINE0 fine_output_load
xload1      VDDD 0 FINE1 fine_output_load
xload2      VDDD 0 FINE2 fine_output_load
xload3      VDDD 0 FINE3 fine_output_load
xload4      VDDD 0 FINE4 fine_output_load
xload5      VDDD 0 FINE5 fine_output_load
xload6      VDDD 0 FINE6 fine_output_load
xload7      VDDD 0 FINE7 fine_output_load
xload8      VDDD 0 FINE8 fine_output_load
xload9      VDDD 0 FINE9 fine_output_load
xload10     VDDD 0 FINE10 fine_output_load
xload11     VDDD 0 FINE11 fine_output_load
xload12     VDDD 0 FINE12 fine_output_load
xload13     VDDD 0 FINE13 fine_output_load
xload14     VDDD 0 FINE14 fine_output_load
xload15     VDDD 0 FINE15 fine_output_load
xloadclock  VDDD 0 ENCCLK fine_output_load

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------
* ENCCLK falls one converter delay after the clock falls at 2m ns, so capture
* edge m is searched from 2m - 0.5 ns to 2m + 1.5 ns, for m = 5 to 9. Every
* output crosses once per period from 8 ns on, so each is searched one period
* before and one period after every edge. A measure that finds nothing leaves
* its figure unprinted.
.control
set num_threads=1
save v(VDDD) v(ENCCLK) v(CKFP) v(CKFN) v(xdut.xcolumns.x8_slavep) v(xdut.xcolumns.x8_slaven)
save v(xdut.CKP17) v(xdut.CKN17)
save v(FINE0) v(FINE1) v(FINE2) v(FINE3) v(FINE4) v(FINE5) v(FINE6) v(FINE7)
save v(FINE8) v(FINE9) v(FINE10) v(FINE11) v(FINE12) v(FINE13) v(FINE14) v(FINE15)
tran 20p 21n uic

let stop = time[length(time) - 1]
if stop lt 20.9n
  echo capture: transient stopped early, no figures
  quit 1
end

let half   = v(VDDD)[length(time) - 1]/2
let period = 2n

* encoder clock swing after start-up
let clock_low  = -1
let clock_high = -1
meas tran clock_low  min v(ENCCLK) from=8n
meas tran clock_high max v(ENCCLK) from=8n

* delays of FINE8, which switches on a two-to-one vote, from the clock and
* from its slave output, named as in the extraction of the columns
let clock       = v(CKFP) - v(CKFN)
let slave       = v(xdut.xcolumns.x8_slavep) - v(xdut.xcolumns.x8_slaven)
let fine_rise   = -1
let fine_fall   = -1
let edge_before_rise  = -1
let edge_before_fall  = -1
let slave_rise  = -1
let slave_fall  = -1
meas tran fine_rise when v(FINE8)=$&half rise=1 from=8n
meas tran fine_fall when v(FINE8)=$&half fall=1 from=8n
let rise_from = fine_rise - period
let fall_from = fine_fall - period
meas tran edge_before_rise when clock=0 rise=last from=$&rise_from to=$&fine_rise
meas tran edge_before_fall when clock=0 rise=last from=$&fall_from to=$&fine_fall
meas tran slave_rise when slave=0 rise=last from=$&rise_from to=$&fine_rise
meas tran slave_fall when slave=0 fall=last from=$&fall_from to=$&fine_fall

* spine fall at column 17, the far end, from 80 to 20 percent of its swing
* The slower side counts. CKN falls at the latch edge and CKP one half
* period later.
let spine_fall = -1
let fall_found = 0
foreach side CKP17 CKN17
  let far_high  = -1
  let far_low   = -1
  let fall_from = -1
  let fall_to   = -1
  meas tran far_high max v(xdut.$side) from=8n
  meas tran far_low  min v(xdut.$side) from=8n
  let upper = far_low + 0.8*(far_high - far_low)
  let lower = far_low + 0.2*(far_high - far_low)
  meas tran fall_from when v(xdut.$side)=$&upper fall=1 from=10n
  meas tran fall_to   when v(xdut.$side)=$&lower fall=1 from=$&fall_from
  if (far_high gt far_low + 0.1) and (fall_from gt 0) and (fall_to gt fall_from)
    let fall_found = fall_found + 1
    if fall_to - fall_from gt spine_fall
      let spine_fall = fall_to - fall_from
    end
  end
end

let setup  = 1
let hold   = 1
let edges  = 0
let setups = 0
let holds  = 0
let m = 5
while m le 9
  let window_start = 2n*m - 0.5n
  let window_end   = 2n*m + 1.5n
  let edge = -1
  meas tran edge when v(ENCCLK)=$&half fall=1 from=$&window_start to=$&window_end
  if edge gt 0
    let edges  = edges + 1
    let before = edge - period
    let after  = edge + period
    let i = 0
    while i lt 16
      let cross_before = -1
      let cross_after  = -1
      meas tran cross_before when v(FINE$&i)=$&half cross=last from=$&before to=$&edge
      meas tran cross_after  when v(FINE$&i)=$&half cross=1 from=$&edge to=$&after
      if cross_before gt 0
        let setups = setups + 1
        if edge - cross_before lt setup
          let setup = edge - cross_before
        end
      end
      if cross_after gt 0
        let holds = holds + 1
        if cross_after - edge lt hold
          let hold = cross_after - edge
        end
      end
      let i = i + 1
    end
  end
  let m = m + 1
end

if (fine_rise gt 0) and (edge_before_rise gt 0)
  let clock_to_rise_ps = 1e12*(fine_rise - edge_before_rise)
  echo clock_to_rise_ps = $&clock_to_rise_ps
end
if (fine_fall gt 0) and (edge_before_fall gt 0)
  let clock_to_fall_ps = 1e12*(fine_fall - edge_before_fall)
  echo clock_to_fall_ps = $&clock_to_fall_ps
end
if (fine_rise gt 0) and (slave_rise gt 0)
  let converter_rise_ps = 1e12*(fine_rise - slave_rise)
  echo converter_rise_ps = $&converter_rise_ps
end
if (fine_fall gt 0) and (slave_fall gt 0)
  let converter_fall_ps = 1e12*(fine_fall - slave_fall)
  echo converter_fall_ps = $&converter_fall_ps
end
if fall_found eq 2
  let spine_fall_ps = 1e12*spine_fall
  echo spine_fall_ps = $&spine_fall_ps
end
echo encclk_low_v = $&clock_low
echo encclk_high_v = $&clock_high
echo capture_edges = $&edges
if (edges gt 0) and (setups gt 0)
  let setup_ps = 1e12*setup
  echo setup_ps = $&setup_ps
end
if (edges gt 0) and (holds gt 0)
  let hold_ps = 1e12*hold
  echo hold_ps = $&hold_ps
end
.endc
.end
