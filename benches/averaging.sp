Fine array averaging with one offset master
* ==============================================================================
* averaging.sp        Fine array with one master offset at the wrap
* ==============================================================================
* The fold position x steps up through the fold with master 0 offset by
* offset_lsb, then steps down again with no offset. Each step lasts one clock
* period, and the outputs are read 1.3 ns after its sampling edge, while the
* slaves hold, where the encoder captures them.

* ------------------------------------------------------------------------------
* Bench parameters
* ------------------------------------------------------------------------------
.param lsb_gain    = 25m
.param offset_lsb  = 4
.param source_ohm  = 300
.param clock_ohm   = 50
.param common_drop = 0.3
* A 1 Tohm shunt on every node lets gmin stepping find the operating point at
* fast_passive_slow, where it otherwise falls back to a transient one.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcca        VCCA 0 {vdd}
vddd        VDDD 0 {vddd}
vpd         PD   0 0
vbench      bench 0 10

* bias line from a diode-connected unit tail, about 50 uA through the resistor
r_bias      bench NBIAS 183k
xm_biasdiode NBIAS NBIAS 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Clock, 500 MHz, rising edge of CKP - CKN at 1 ns + k 2 ns
* ------------------------------------------------------------------------------
vckp        ckp_src 0 pulse({vdd-1.15} {vdd-0.85} 0.98n 40p 40p 0.96n 2n)
vckn        ckn_src 0 pulse({vdd-0.85} {vdd-1.15} 0.98n 40p 40p 0.96n 2n)
r_ckp       ckp_src CKP {clock_ohm}
r_ckn       ckn_src CKN {clock_ohm}

* ------------------------------------------------------------------------------
* Fold position x, in LSB
* ------------------------------------------------------------------------------
* up with offset, then down without
vfold       fold 0 pwl(0 -4.5 2.000n -4.5 2.025n -3.5 4.000n -3.5 4.025n -2.5 6.000n -2.5 6.025n -1.5
+ 8.000n -1.5 8.025n -0.5 10.000n -0.5 10.025n 0.5 12.000n 0.5 12.025n 1.5 14.000n 1.5 14.025n 2.5
+ 16.000n 2.5 16.025n 3.5 18.000n 3.5 18.025n 4.5 20.000n 4.5 20.025n 5.5 22.000n 5.5 22.025n 6.5
+ 24.000n 6.5 24.025n 7.5 26.000n 7.5 26.025n 8.5 28.000n 8.5 28.025n 9.5 30.000n 9.5 30.025n 10.5
+ 32.000n 10.5 32.025n 11.5 34.000n 11.5 34.025n 12.5 36.000n 12.5 36.025n 13.5 38.000n 13.5 38.025n 14.5
+ 40.000n 14.5 40.025n 15.5 42.000n 15.5 42.025n 16.5 44.000n 16.5 44.025n 17.5 46.000n 17.5 46.025n 17.5
+ 48.000n 17.5 48.025n 16.5 50.000n 16.5 50.025n 15.5 52.000n 15.5 52.025n 14.5 54.000n 14.5 54.025n 13.5
+ 56.000n 13.5 56.025n 12.5 58.000n 12.5 58.025n 11.5 60.000n 11.5 60.025n 10.5 62.000n 10.5 62.025n 9.5
+ 64.000n 9.5 64.025n 8.5 66.000n 8.5 66.025n 7.5 68.000n 7.5 68.025n 6.5 70.000n 6.5 70.025n 5.5
+ 72.000n 5.5 72.025n 4.5 74.000n 4.5 74.025n 3.5 76.000n 3.5 76.025n 2.5 78.000n 2.5 78.025n 1.5
+ 80.000n 1.5 80.025n 0.5 82.000n 0.5 82.025n -0.5 84.000n -0.5 84.025n -1.5 86.000n -1.5 86.025n -2.5
+ 88.000n -2.5 88.025n -3.5 90.000n -3.5 90.025n -4.5
+ )

* ------------------------------------------------------------------------------
* Interpolator model
* ------------------------------------------------------------------------------
* S_p = A (x - p) around its zero and folded back 8 LSB away, a triangle of
* period 32 LSB with peaks of 8 A. Each side carries half of S_p about
* VCCA - 0.3 V through the source resistance.
.func phase(x, p) {x - p + 8 - 32*floor((x - p + 8)/32) - 8}
.func tap(x, p)   {lsb_gain*min(phase(x, p), 16 - phase(x, p))}

bsp0        tp0 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 0)
bsn0        tn0 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 0)

* master 0 offset in series with its input, on for the first sweep only
voffsetp    tp0 op0 pwl(0 {-offset_lsb*lsb_gain/2} 45.95n {-offset_lsb*lsb_gain/2} 46n 0)
voffsetn    tn0 on0 pwl(0 {offset_lsb*lsb_gain/2}  45.95n {offset_lsb*lsb_gain/2}  46n 0)
r_sp0       op0 SP0 {source_ohm}
r_sn0       on0 SN0 {source_ohm}

bsp1        tp1 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 1)
bsn1        tn1 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 1)
r_sp1       tp1 SP1 {source_ohm}
r_sn1       tn1 SN1 {source_ohm}
bsp2        tp2 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 2)
bsn2        tn2 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 2)
r_sp2       tp2 SP2 {source_ohm}
r_sn2       tn2 SN2 {source_ohm}
bsp3        tp3 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 3)
bsn3        tn3 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 3)
r_sp3       tp3 SP3 {source_ohm}
r_sn3       tn3 SN3 {source_ohm}
bsp4        tp4 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 4)
bsn4        tn4 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 4)
r_sp4       tp4 SP4 {source_ohm}
r_sn4       tn4 SN4 {source_ohm}
bsp5        tp5 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 5)
bsn5        tn5 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 5)
r_sp5       tp5 SP5 {source_ohm}
r_sn5       tn5 SN5 {source_ohm}
bsp6        tp6 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 6)
bsn6        tn6 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 6)
r_sp6       tp6 SP6 {source_ohm}
r_sn6       tn6 SN6 {source_ohm}
bsp7        tp7 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 7)
bsn7        tn7 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 7)
r_sp7       tp7 SP7 {source_ohm}
r_sn7       tn7 SN7 {source_ohm}
bsp8        tp8 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 8)
bsn8        tn8 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 8)
r_sp8       tp8 SP8 {source_ohm}
r_sn8       tn8 SN8 {source_ohm}
bsp9        tp9 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 9)
bsn9        tn9 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 9)
r_sp9       tp9 SP9 {source_ohm}
r_sn9       tn9 SN9 {source_ohm}
bsp10       tp10 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 10)
bsn10       tn10 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 10)
r_sp10      tp10 SP10 {source_ohm}
r_sn10      tn10 SN10 {source_ohm}
bsp11       tp11 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 11)
bsn11       tn11 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 11)
r_sp11      tp11 SP11 {source_ohm}
r_sn11      tn11 SN11 {source_ohm}
bsp12       tp12 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 12)
bsn12       tn12 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 12)
r_sp12      tp12 SP12 {source_ohm}
r_sn12      tn12 SN12 {source_ohm}
bsp13       tp13 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 13)
bsn13       tn13 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 13)
r_sp13      tp13 SP13 {source_ohm}
r_sn13      tn13 SN13 {source_ohm}
bsp14       tp14 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 14)
bsn14       tn14 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 14)
r_sp14      tp14 SP14 {source_ohm}
r_sn14      tn14 SN14 {source_ohm}
bsp15       tp15 0 v = {vdd - common_drop} + 0.5*tap(v(fold), 15)
bsn15       tn15 0 v = {vdd - common_drop} - 0.5*tap(v(fold), 15)
r_sp15      tp15 SP15 {source_ohm}
r_sn15      tn15 SN15 {source_ohm}

* ------------------------------------------------------------------------------
* Array and register loads
* ------------------------------------------------------------------------------
* every column on the bench clock, without the spine
xdut        VCCA VDDD 0 NBIAS PD
+ CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP
+ CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ fine_columns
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

* ------------------------------------------------------------------------------
* Held slave states at the start
* ------------------------------------------------------------------------------
* Start every slave from the state of the first position while the operating
* point is found. A slave left to hold from a balanced operating point sits on
* an unstable equilibrium, which KLU meets as a singular matrix and which the
* 50 ps step at fast_hot turns into a growing alternation until the run stops
* with a timestep too small. Guessed with nodesets instead, the states left
* the run with the averaging_wrap fault at fast_hot to stop at 0.66 ns, so they
* are clamped with .ic, and the 1 Tohm shunt lets the clamped operating point
* converge at fast_passive_slow.
.param held_high = {vdd}
.param held_low  = {vdd - 0.375}
.ic v(xdut.x0.slavep)={held_low} v(xdut.x0.slaven)={held_high}
.ic v(xdut.x1.slavep)={held_low} v(xdut.x1.slaven)={held_high}
.ic v(xdut.x2.slavep)={held_low} v(xdut.x2.slaven)={held_high}
.ic v(xdut.x3.slavep)={held_low} v(xdut.x3.slaven)={held_high}
.ic v(xdut.x4.slavep)={held_low} v(xdut.x4.slaven)={held_high}
.ic v(xdut.x5.slavep)={held_low} v(xdut.x5.slaven)={held_high}
.ic v(xdut.x6.slavep)={held_low} v(xdut.x6.slaven)={held_high}
.ic v(xdut.x7.slavep)={held_low} v(xdut.x7.slaven)={held_high}
.ic v(xdut.x8.slavep)={held_low} v(xdut.x8.slaven)={held_high}
.ic v(xdut.x9.slavep)={held_low} v(xdut.x9.slaven)={held_high}
.ic v(xdut.x10.slavep)={held_low} v(xdut.x10.slaven)={held_high}
.ic v(xdut.x11.slavep)={held_low} v(xdut.x11.slaven)={held_high}
.ic v(xdut.x12.slavep)={held_high} v(xdut.x12.slaven)={held_low}
.ic v(xdut.x13.slavep)={held_high} v(xdut.x13.slaven)={held_low}
.ic v(xdut.x14.slavep)={held_high} v(xdut.x14.slaven)={held_low}
.ic v(xdut.x15.slavep)={held_high} v(xdut.x15.slaven)={held_low}

* dummy slaves at their unbiased rest level
* Clamp both outputs of each dummy slave at VCCA, where its unloaded rppd
* loads hold them. Left free, the operating point at fast_hot failed on the
* thermal nodes of the extracted dummies' npn13G2, which carry no current.
.ic v(xdut.xdummylow.slavep)={vdd} v(xdut.xdummylow.slaven)={vdd}
.ic v(xdut.xdummyhigh.slavep)={vdd} v(xdut.xdummyhigh.slaven)={vdd}

* ------------------------------------------------------------------------------
* Run and count
* ------------------------------------------------------------------------------
* Position i is sampled at 2 ns i + 1 ns and read at 2 ns i + 2.3 ns, while
* the slaves hold it. Masters are read from their latched CML outputs 0.9 ns
* after the sampling edge. A FINE level between 30 % and 70 % of VDDD counts
* as undecided.
*
* Cap the step at 20 ps. The extracted npn13G2 keep the model's thermal node
* (selft = 1), and with steps of 50 ps the run stopped with a timestep too
* small 66 ps after a rising clock edge, on a voting device that a slave
* turning transparent leaves with almost no current (design note 32).
.control
set num_threads=1
save v(VDDD) v(CKP) v(CKN)
save v(FINE0) v(FINE1) v(FINE2) v(FINE3) v(FINE4) v(FINE5) v(FINE6) v(FINE7) v(FINE8) v(FINE9) v(FINE10) v(FINE11) v(FINE12) v(FINE13) v(FINE14) v(FINE15)
save v(xdut.MASTER0P) v(xdut.MASTER0N) v(xdut.MASTER1P) v(xdut.MASTER1N) v(xdut.MASTER2P) v(xdut.MASTER2N) v(xdut.MASTER3P) v(xdut.MASTER3N) v(xdut.MASTER4P) v(xdut.MASTER4N) v(xdut.MASTER5P) v(xdut.MASTER5N) v(xdut.MASTER6P) v(xdut.MASTER6N) v(xdut.MASTER7P) v(xdut.MASTER7N)
save v(xdut.MASTER8P) v(xdut.MASTER8N) v(xdut.MASTER9P) v(xdut.MASTER9N) v(xdut.MASTER10P) v(xdut.MASTER10N) v(xdut.MASTER11P) v(xdut.MASTER11N) v(xdut.MASTER12P) v(xdut.MASTER12N) v(xdut.MASTER13P) v(xdut.MASTER13N) v(xdut.MASTER14P) v(xdut.MASTER14N) v(xdut.MASTER15P) v(xdut.MASTER15N)
tran 50p 93n 0 20p

let stop = time[length(time) - 1]
if stop lt 92.9n
  echo averaging: transient stopped early, no figures
  quit 1
end

* delay after the rising edge, comparator 8 on a 0.5 LSB input and a two-to-one vote
let half = v(VDDD)[0]/2
let clock = v(CKP) - v(CKN)
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig clock val=0 rise=1 td=26.5n  targ v(FINE8) val=$&half rise=1 td=26.5n
meas tran delay_fall trig clock val=0 rise=1 td=66.5n targ v(FINE8) val=$&half fall=1 td=66.5n
if (delay_rise le 0) or (delay_fall le 0)
  echo averaging: a delay measure failed, no figures
  quit 1
end
let delay = 1e12*delay_rise
if delay_fall gt delay_rise
  let delay = 1e12*delay_fall
end
set delay_text = "$&delay"

* outputs and masters on a uniform grid
linearize v(VDDD) v(FINE0) v(FINE1) v(FINE2) v(FINE3) v(FINE4) v(FINE5) v(FINE6) v(FINE7)
+ v(FINE8) v(FINE9) v(FINE10) v(FINE11) v(FINE12) v(FINE13) v(FINE14) v(FINE15)
+ v(xdut.MASTER0P) v(xdut.MASTER0N) v(xdut.MASTER1P) v(xdut.MASTER1N) v(xdut.MASTER2P) v(xdut.MASTER2N) v(xdut.MASTER3P) v(xdut.MASTER3N) v(xdut.MASTER4P) v(xdut.MASTER4N) v(xdut.MASTER5P) v(xdut.MASTER5N) v(xdut.MASTER6P) v(xdut.MASTER6N) v(xdut.MASTER7P) v(xdut.MASTER7N)
+ v(xdut.MASTER8P) v(xdut.MASTER8N) v(xdut.MASTER9P) v(xdut.MASTER9N) v(xdut.MASTER10P) v(xdut.MASTER10N) v(xdut.MASTER11P) v(xdut.MASTER11N) v(xdut.MASTER12P) v(xdut.MASTER12N) v(xdut.MASTER13P) v(xdut.MASTER13N) v(xdut.MASTER14P) v(xdut.MASTER14N) v(xdut.MASTER15P) v(xdut.MASTER15N)
let step = time[1] - time[0]
if time[length(time) - 1] lt 92.9n
  echo averaging: grid too short, no figures
  quit 1
end

let half = v(VDDD)[0]/2
let worst_offset = 1
let worst_clean  = 1
let worst_master = 1
let undecided    = 0
let i = 0
while i lt 46
  let k = floor((2n*i + 2.3n - time[0])/step + 0.5)
  let j = floor((2n*i + 1.9n - time[0])/step + 0.5)

  let s0 = v(FINE0)[k] gt half
  let s1 = v(FINE1)[k] gt half
  let s2 = v(FINE2)[k] gt half
  let s3 = v(FINE3)[k] gt half
  let s4 = v(FINE4)[k] gt half
  let s5 = v(FINE5)[k] gt half
  let s6 = v(FINE6)[k] gt half
  let s7 = v(FINE7)[k] gt half
  let s8 = v(FINE8)[k] gt half
  let s9 = v(FINE9)[k] gt half
  let s10 = v(FINE10)[k] gt half
  let s11 = v(FINE11)[k] gt half
  let s12 = v(FINE12)[k] gt half
  let s13 = v(FINE13)[k] gt half
  let s14 = v(FINE14)[k] gt half
  let s15 = v(FINE15)[k] gt half
  let m0 = v(xdut.MASTER0P)[j] gt v(xdut.MASTER0N)[j]
  let m1 = v(xdut.MASTER1P)[j] gt v(xdut.MASTER1N)[j]
  let m2 = v(xdut.MASTER2P)[j] gt v(xdut.MASTER2N)[j]
  let m3 = v(xdut.MASTER3P)[j] gt v(xdut.MASTER3N)[j]
  let m4 = v(xdut.MASTER4P)[j] gt v(xdut.MASTER4N)[j]
  let m5 = v(xdut.MASTER5P)[j] gt v(xdut.MASTER5N)[j]
  let m6 = v(xdut.MASTER6P)[j] gt v(xdut.MASTER6N)[j]
  let m7 = v(xdut.MASTER7P)[j] gt v(xdut.MASTER7N)[j]
  let m8 = v(xdut.MASTER8P)[j] gt v(xdut.MASTER8N)[j]
  let m9 = v(xdut.MASTER9P)[j] gt v(xdut.MASTER9N)[j]
  let m10 = v(xdut.MASTER10P)[j] gt v(xdut.MASTER10N)[j]
  let m11 = v(xdut.MASTER11P)[j] gt v(xdut.MASTER11N)[j]
  let m12 = v(xdut.MASTER12P)[j] gt v(xdut.MASTER12N)[j]
  let m13 = v(xdut.MASTER13P)[j] gt v(xdut.MASTER13N)[j]
  let m14 = v(xdut.MASTER14P)[j] gt v(xdut.MASTER14N)[j]
  let m15 = v(xdut.MASTER15P)[j] gt v(xdut.MASTER15N)[j]
  let undecided = undecided + ((v(FINE0)[k] gt 0.6*half) and (v(FINE0)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE1)[k] gt 0.6*half) and (v(FINE1)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE2)[k] gt 0.6*half) and (v(FINE2)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE3)[k] gt 0.6*half) and (v(FINE3)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE4)[k] gt 0.6*half) and (v(FINE4)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE5)[k] gt 0.6*half) and (v(FINE5)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE6)[k] gt 0.6*half) and (v(FINE6)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE7)[k] gt 0.6*half) and (v(FINE7)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE8)[k] gt 0.6*half) and (v(FINE8)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE9)[k] gt 0.6*half) and (v(FINE9)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE10)[k] gt 0.6*half) and (v(FINE10)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE11)[k] gt 0.6*half) and (v(FINE11)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE12)[k] gt 0.6*half) and (v(FINE12)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE13)[k] gt 0.6*half) and (v(FINE13)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE14)[k] gt 0.6*half) and (v(FINE14)[k] lt 1.4*half))
  let undecided = undecided + ((v(FINE15)[k] gt 0.6*half) and (v(FINE15)[k] lt 1.4*half))

  * cyclic code with the inverted wrap
  let ns = (s0 eq s15) + (s1 ne s0) + (s2 ne s1) + (s3 ne s2)
+ + (s4 ne s3) + (s5 ne s4) + (s6 ne s5) + (s7 ne s6)
+ + (s8 ne s7) + (s9 ne s8) + (s10 ne s9) + (s11 ne s10)
+ + (s12 ne s11) + (s13 ne s12) + (s14 ne s13) + (s15 ne s14)
  let nm = (m0 eq m15) + (m1 ne m0) + (m2 ne m1) + (m3 ne m2)
+ + (m4 ne m3) + (m5 ne m4) + (m6 ne m5) + (m7 ne m6)
+ + (m8 ne m7) + (m9 ne m8) + (m10 ne m9) + (m11 ne m10)
+ + (m12 ne m11) + (m13 ne m12) + (m14 ne m13) + (m15 ne m14)

  if i lt 23
    if abs(ns - 1) gt abs(worst_offset - 1)
      let worst_offset = ns
    end
    if abs(nm - 1) gt abs(worst_master - 1)
      let worst_master = nm
    end
  else
    if abs(ns - 1) gt abs(worst_clean - 1)
      let worst_clean = ns
    end
  end
  let i = i + 1
end

echo slave_transitions = $&worst_offset
echo slave_transitions_clean = $&worst_clean
echo master_transitions = $&worst_master
echo undecided_reads = $&undecided
echo delay_ps = $delay_text
.endc
.end
