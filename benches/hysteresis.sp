Fine array hysteresis with slow staircases, one group of masters at a time
* ==============================================================================
* hysteresis.sp        Fine comparator switching levels, up and down
* ==============================================================================
* Each master steps through its window while its neighbours stand where the
* converter puts them at its transition, so that only its own slave changes
* with it. A common input to every comparator changed all three of a master's
* slaves together, and at the wrap one of them against the other two, which
* no input of the converter does (design note 43).

* ------------------------------------------------------------------------------
* Bench parameters
* ------------------------------------------------------------------------------
* neighbour is one LSB at the taps' smallest slope, 10.4 mV at fast_hot
.param source_ohm  = 270
.param clock_ohm   = 50
.param common_drop = 0.3
.param neighbour   = 10m

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Ramp from zero, because the operating point of the extracted columns failed
* on singular tail nodes at two of three corners, with the slaves held or not.
vcca        VCCA 0 pwl(0 0 2n {vdd})
vddd        VDDD 0 pwl(0 0 2n {vddd})
vpd         PD   0 0
vbench      bench 0 10

* bias line from forty diode-connected unit tails, about 50 uA each
* Forty units charge the tail gates within the ramp, where one takes microseconds.
r_bias      bench NBIAS 4.575k
xm_biasdiode NBIAS NBIAS 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=40
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Clock, 500 MHz, rising edge of CKP - CKN at 1 ns + k 2 ns
* ------------------------------------------------------------------------------
vckp        ckp_src 0 pulse({vdd-1.15} {vdd-0.85} 0.98n 40p 40p 0.96n 2n)
vckn        ckn_src 0 pulse({vdd-0.85} {vdd-1.15} 0.98n 40p 40p 0.96n 2n)
r_ckp       ckp_src CKP {clock_ohm}
r_ckn       ckn_src CKN {clock_ohm}

* ------------------------------------------------------------------------------
* Input staircase of one group, repeated every 32 ns
* ------------------------------------------------------------------------------
* Sample n at 9 ns + n 2 ns takes the level set 0.1 ns after the edge before.
* In each group of 16 samples, sample 0 sets the stepping masters one LSB low,
* 1 to 8 step from -1.75 to +1.75 mV and 9 to 15 from +1.25 to -1.75 mV, in
* volts at the comparator input. The levels sit 0.25 mV off zero, because a
* master with no input at all regenerates from a balance that the fast_hot
* run's steps cannot follow.
vlevel      level 0 pwl(0 {-neighbour} 7.15n {-neighbour} 9.10n {-neighbour}
+ 9.15n -1.75m 11.10n -1.75m 11.15n -1.25m 13.10n -1.25m 13.15n -0.75m
+ 15.10n -0.75m 15.15n -0.25m 17.10n -0.25m 17.15n 0.25m 19.10n 0.25m
+ 19.15n 0.75m 21.10n 0.75m 21.15n 1.25m 23.10n 1.25m 23.15n 1.75m
+ 25.10n 1.75m 25.15n 1.25m 27.10n 1.25m 27.15n 0.75m 29.10n 0.75m
+ 29.15n 0.25m 31.10n 0.25m 31.15n -0.25m 33.10n -0.25m 33.15n -0.75m
+ 35.10n -0.75m 35.15n -1.25m 37.10n -1.25m 37.15n -1.75m 39.10n -1.75m
+ 39.15n {-neighbour}) r=7.15n

* ------------------------------------------------------------------------------
* Groups of masters
* ------------------------------------------------------------------------------
* Group g holds masters g, g + 5 and g + 10 for g = 0 to 4, and group 5
* master 15 alone. In the even folds the two masters below a stepping master
* in the ring stand one LSB high and the two above it one LSB low, so that its
* neighbours' slaves keep their majority, and the odd folds invert every
* neighbour. The ring wraps with a sign change, which the signs below carry
* across masters 15 and 0. A master that is no one's neighbour stands as the
* masters above. The six groups step in the even folds' pattern over the first
* 192 ns and in the odd folds' over the next.
vwindow0    window0 0 pwl(0 1 39.10n 1 39.15n 0
+ 199.10n 0 199.15n 1 231.10n 1 231.15n 0)
vwindow1    window1 0 pwl(0 0 39.10n 0 39.15n 1 71.10n 1 71.15n 0
+ 231.10n 0 231.15n 1 263.10n 1 263.15n 0)
vwindow2    window2 0 pwl(0 0 71.10n 0 71.15n 1 103.10n 1 103.15n 0
+ 263.10n 0 263.15n 1 295.10n 1 295.15n 0)
vwindow3    window3 0 pwl(0 0 103.10n 0 103.15n 1 135.10n 1 135.15n 0
+ 295.10n 0 295.15n 1 327.10n 1 327.15n 0)
vwindow4    window4 0 pwl(0 0 135.10n 0 135.15n 1 167.10n 1 167.15n 0
+ 327.10n 0 327.15n 1 359.10n 1 359.15n 0)
vwindow5    window5 0 pwl(0 0 167.10n 0 167.15n 1 199.10n 1 199.15n 0
+ 359.10n 0 359.15n 1)
vfold       fold 0 pwl(0 1 199.10n 1 199.15n -1)

binput0     input0 0 v = v(level)*v(window0) + {neighbour}*v(fold)*(v(window1) + v(window2) - v(window3) + v(window4) + v(window5))
binput1     input1 0 v = v(level)*v(window1) + {neighbour}*v(fold)*(-v(window0) + v(window2) + v(window3) - v(window4) + v(window5))
binput2     input2 0 v = v(level)*v(window2) + {neighbour}*v(fold)*(-v(window0) - v(window1) + v(window3) + v(window4) - v(window5))
binput3     input3 0 v = v(level)*v(window3) + {neighbour}*v(fold)*(v(window0) - v(window1) - v(window2) + v(window4) - v(window5))
binput4     input4 0 v = v(level)*v(window4) + {neighbour}*v(fold)*(v(window0) + v(window1) - v(window2) - v(window3) - v(window5))
binput5     input5 0 v = v(level)*v(window0) + {neighbour}*v(fold)*(v(window1) + v(window2) - v(window3) - v(window4) - v(window5))
binput6     input6 0 v = v(level)*v(window1) + {neighbour}*v(fold)*(-v(window0) + v(window2) + v(window3) - v(window4) - v(window5))
binput7     input7 0 v = v(level)*v(window2) + {neighbour}*v(fold)*(-v(window0) - v(window1) + v(window3) + v(window4) - v(window5))
binput8     input8 0 v = v(level)*v(window3) + {neighbour}*v(fold)*(v(window0) - v(window1) - v(window2) + v(window4) - v(window5))
binput9     input9 0 v = v(level)*v(window4) + {neighbour}*v(fold)*(v(window0) + v(window1) - v(window2) - v(window3) - v(window5))
binput10    input10 0 v = v(level)*v(window0) + {neighbour}*v(fold)*(v(window1) + v(window2) - v(window3) - v(window4) - v(window5))
binput11    input11 0 v = v(level)*v(window1) + {neighbour}*v(fold)*(-v(window0) + v(window2) + v(window3) - v(window4) - v(window5))
binput12    input12 0 v = v(level)*v(window2) + {neighbour}*v(fold)*(-v(window0) - v(window1) + v(window3) + v(window4) - v(window5))
binput13    input13 0 v = v(level)*v(window3) + {neighbour}*v(fold)*(-v(window0) - v(window1) - v(window2) + v(window4) + v(window5))
binput14    input14 0 v = v(level)*v(window4) + {neighbour}*v(fold)*(-v(window0) - v(window1) - v(window2) - v(window3) + v(window5))
binput15    input15 0 v = v(level)*v(window5) + {neighbour}*v(fold)*(-v(window0) - v(window1) - v(window2) - v(window3) - v(window4))

* each side carries half of the input about VCCA - 0.3 V through the ring's
* source resistance
bsp0        tp0 0 v = {vdd - common_drop} + 0.5*v(input0)
bsn0        tn0 0 v = {vdd - common_drop} - 0.5*v(input0)
bsp1        tp1 0 v = {vdd - common_drop} + 0.5*v(input1)
bsn1        tn1 0 v = {vdd - common_drop} - 0.5*v(input1)
bsp2        tp2 0 v = {vdd - common_drop} + 0.5*v(input2)
bsn2        tn2 0 v = {vdd - common_drop} - 0.5*v(input2)
bsp3        tp3 0 v = {vdd - common_drop} + 0.5*v(input3)
bsn3        tn3 0 v = {vdd - common_drop} - 0.5*v(input3)
bsp4        tp4 0 v = {vdd - common_drop} + 0.5*v(input4)
bsn4        tn4 0 v = {vdd - common_drop} - 0.5*v(input4)
bsp5        tp5 0 v = {vdd - common_drop} + 0.5*v(input5)
bsn5        tn5 0 v = {vdd - common_drop} - 0.5*v(input5)
bsp6        tp6 0 v = {vdd - common_drop} + 0.5*v(input6)
bsn6        tn6 0 v = {vdd - common_drop} - 0.5*v(input6)
bsp7        tp7 0 v = {vdd - common_drop} + 0.5*v(input7)
bsn7        tn7 0 v = {vdd - common_drop} - 0.5*v(input7)
bsp8        tp8 0 v = {vdd - common_drop} + 0.5*v(input8)
bsn8        tn8 0 v = {vdd - common_drop} - 0.5*v(input8)
bsp9        tp9 0 v = {vdd - common_drop} + 0.5*v(input9)
bsn9        tn9 0 v = {vdd - common_drop} - 0.5*v(input9)
bsp10       tp10 0 v = {vdd - common_drop} + 0.5*v(input10)
bsn10       tn10 0 v = {vdd - common_drop} - 0.5*v(input10)
bsp11       tp11 0 v = {vdd - common_drop} + 0.5*v(input11)
bsn11       tn11 0 v = {vdd - common_drop} - 0.5*v(input11)
bsp12       tp12 0 v = {vdd - common_drop} + 0.5*v(input12)
bsn12       tn12 0 v = {vdd - common_drop} - 0.5*v(input12)
bsp13       tp13 0 v = {vdd - common_drop} + 0.5*v(input13)
bsn13       tn13 0 v = {vdd - common_drop} - 0.5*v(input13)
bsp14       tp14 0 v = {vdd - common_drop} + 0.5*v(input14)
bsn14       tn14 0 v = {vdd - common_drop} - 0.5*v(input14)
bsp15       tp15 0 v = {vdd - common_drop} + 0.5*v(input15)
bsn15       tn15 0 v = {vdd - common_drop} - 0.5*v(input15)
r_sp0       tp0 SP0 {source_ohm}
r_sn0       tn0 SN0 {source_ohm}
r_sp1       tp1 SP1 {source_ohm}
r_sn1       tn1 SN1 {source_ohm}
r_sp2       tp2 SP2 {source_ohm}
r_sn2       tn2 SN2 {source_ohm}
r_sp3       tp3 SP3 {source_ohm}
r_sn3       tn3 SN3 {source_ohm}
r_sp4       tp4 SP4 {source_ohm}
r_sn4       tn4 SN4 {source_ohm}
r_sp5       tp5 SP5 {source_ohm}
r_sn5       tn5 SN5 {source_ohm}
r_sp6       tp6 SP6 {source_ohm}
r_sn6       tn6 SN6 {source_ohm}
r_sp7       tp7 SP7 {source_ohm}
r_sn7       tn7 SN7 {source_ohm}
r_sp8       tp8 SP8 {source_ohm}
r_sn8       tn8 SN8 {source_ohm}
r_sp9       tp9 SP9 {source_ohm}
r_sn9       tn9 SN9 {source_ohm}
r_sp10      tp10 SP10 {source_ohm}
r_sn10      tn10 SN10 {source_ohm}
r_sp11      tp11 SP11 {source_ohm}
r_sn11      tn11 SN11 {source_ohm}
r_sp12      tp12 SP12 {source_ohm}
r_sn12      tn12 SN12 {source_ohm}
r_sp13      tp13 SP13 {source_ohm}
r_sn13      tn13 SN13 {source_ohm}
r_sp14      tp14 SP14 {source_ohm}
r_sn14      tn14 SN14 {source_ohm}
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
xload0     VDDD 0 FINE0 fine_output_load
xload1     VDDD 0 FINE1 fine_output_load
xload2     VDDD 0 FINE2 fine_output_load
xload3     VDDD 0 FINE3 fine_output_load
xload4     VDDD 0 FINE4 fine_output_load
xload5     VDDD 0 FINE5 fine_output_load
xload6     VDDD 0 FINE6 fine_output_load
xload7     VDDD 0 FINE7 fine_output_load
xload8     VDDD 0 FINE8 fine_output_load
xload9     VDDD 0 FINE9 fine_output_load
xload10    VDDD 0 FINE10 fine_output_load
xload11    VDDD 0 FINE11 fine_output_load
xload12    VDDD 0 FINE12 fine_output_load
xload13    VDDD 0 FINE13 fine_output_load
xload14    VDDD 0 FINE14 fine_output_load
xload15    VDDD 0 FINE15 fine_output_load

* ------------------------------------------------------------------------------
* Run and read
* ------------------------------------------------------------------------------
* Sample n is read on the master outputs at 9.7 ns + n 2 ns, 700 ps after its
* latch edge, where the master has regenerated and still holds it. A switching
* level lies halfway between the last level before the decision changes and
* the first level after it.
.control
set num_threads=1
save v(xdut.master0p) v(xdut.master0n) v(xdut.master1p) v(xdut.master1n) v(xdut.master2p) v(xdut.master2n) v(xdut.master3p) v(xdut.master3n)
save v(xdut.master4p) v(xdut.master4n) v(xdut.master5p) v(xdut.master5n) v(xdut.master6p) v(xdut.master6n) v(xdut.master7p) v(xdut.master7n)
save v(xdut.master8p) v(xdut.master8n) v(xdut.master9p) v(xdut.master9n) v(xdut.master10p) v(xdut.master10n) v(xdut.master11p) v(xdut.master11n)
save v(xdut.master12p) v(xdut.master12n) v(xdut.master13p) v(xdut.master13n) v(xdut.master14p) v(xdut.master14n) v(xdut.master15p) v(xdut.master15n)
* Cap the step at 20 ps. With the 50 ps default the extracted columns at
* typical stopped at 40.09 ns on a timestep too small in a converter follower.
tran 50p 391.8n 0 20p uic

let stop = time[length(time) - 1]
if stop lt 391.75n
  echo hysteresis: transient stopped early, no figures
  quit 1
end

* master decisions on a uniform grid
let master0 = v(xdut.master0p) - v(xdut.master0n)
let master1 = v(xdut.master1p) - v(xdut.master1n)
let master2 = v(xdut.master2p) - v(xdut.master2n)
let master3 = v(xdut.master3p) - v(xdut.master3n)
let master4 = v(xdut.master4p) - v(xdut.master4n)
let master5 = v(xdut.master5p) - v(xdut.master5n)
let master6 = v(xdut.master6p) - v(xdut.master6n)
let master7 = v(xdut.master7p) - v(xdut.master7n)
let master8 = v(xdut.master8p) - v(xdut.master8n)
let master9 = v(xdut.master9p) - v(xdut.master9n)
let master10 = v(xdut.master10p) - v(xdut.master10n)
let master11 = v(xdut.master11p) - v(xdut.master11n)
let master12 = v(xdut.master12p) - v(xdut.master12n)
let master13 = v(xdut.master13p) - v(xdut.master13n)
let master14 = v(xdut.master14p) - v(xdut.master14n)
let master15 = v(xdut.master15p) - v(xdut.master15n)
linearize master0 master1 master2 master3 master4 master5 master6 master7 master8 master9 master10 master11 master12 master13 master14 master15
let step = time[1] - time[0]

* Count the masters that switch, because a missing vector makes every test
* below false without stopping the run, where a count of failures stays 0.
compose groups values 0 1 2 3 4 0 1 2 3 4 0 1 2 3 4 5
let worst = 0
let switched = 0
let fold = 0
while fold le 1
  let p = 0
  foreach out master0 master1 master2 master3 master4 master5 master6 master7 master8 master9 master10 master11 master12 master13 master14 master15
    let w = 0
    let w = $out
    let first = 16*groups[p] + 96*fold

    * a whole vector, decided low at sample 0 and high at sample 8
    let preset = 0
    let i = floor((9.7n + 2n*first - time[0])/step + 0.5)
    let j = floor((9.7n + 2n*(first + 8) - time[0])/step + 0.5)
    if length(w) eq length(time)
      if (w[i] lt -30m) and (w[j] gt 30m)
        let preset = 1
      end
    end

    * rising window, samples 1 to 8
    let level_up = 0
    let found = 0
    let k = 1
    while k le 8
      let i = floor((9.7n + 2n*(first + k) - time[0])/step + 0.5)
      if (found eq 0) and (w[i] gt 0)
        let found = k
        let level_up = -2 + 0.5*(k - 1)
      end
      let k = k + 1
    end
    let found_up = found

    * falling window, samples 9 to 15
    let level_down = 0
    let found = 0
    let k = 9
    while k le 15
      let i = floor((9.7n + 2n*(first + k) - time[0])/step + 0.5)
      if (found eq 0) and (w[i] lt 0)
        let found = k
        let level_down = 1.5 - 0.5*(k - 9)
      end
      let k = k + 1
    end
    let found_down = found

    set parity = even
    if fold eq 1
      set parity = odd
    end
    if (preset eq 1) and (found_up ge 2) and (found_down ge 9)
      let switched = switched + 1
      let width = abs(level_up - level_down)
      if width gt worst
        let worst = width
      end
      echo $out switches at $&level_up mV going up and $&level_down mV going down in $parity folds
    else
      echo $out does not switch inside a window in $parity folds
    end
    let p = p + 1
  end
  let fold = fold + 1
end

if switched lt 32
  echo hysteresis: a master did not switch inside a window, no figure
  quit 1
end
echo hysteresis_mv = $&worst
.endc
.end
