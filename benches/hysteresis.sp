Fine array hysteresis with a slow staircase
* ==============================================================================
* hysteresis.sp        Fine comparator switching levels, up and down
* ==============================================================================
* Every comparator takes the same input, which steps up through a window of
* +-2.75 mV in 0.5 mV steps from 130 mV below and then down through it from
* 130 mV above, one step per clock period. The steps sit 0.25 mV off zero,
* because a master with no input at all regenerates from a balance that the
* fast_hot run's steps cannot follow. Each master thus drives three slaves
* that change state together, so their kicks add and the bench bounds the
* converter, where only one of the three changes.

* ------------------------------------------------------------------------------
* Bench parameters
* ------------------------------------------------------------------------------
.param source_ohm  = 270
.param clock_ohm   = 50
.param common_drop = 0.3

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
* Input staircase, in volts at the comparator input
* ------------------------------------------------------------------------------
* Sample k at 9 ns + k 2 ns takes the level set 0.1 ns after the edge before,
* so that the four periods after the supply ramp settle the bias at -130 mV.
* Sample 0 at -130 mV, 1 to 12 from -2.75 to +2.75 mV, 13 at +130 mV and 14
* to 25 from +2.75 to -2.75 mV.
vlevel      level 0 pwl(0 -130m 9.10n -130m 9.15n -2.75m 11.10n -2.75m
+ 11.15n -2.25m 13.10n -2.25m 13.15n -1.75m 15.10n -1.75m 15.15n -1.25m
+ 17.10n -1.25m 17.15n -0.75m 19.10n -0.75m 19.15n -0.25m 21.10n -0.25m
+ 21.15n 0.25m 23.10n 0.25m 23.15n 0.75m 25.10n 0.75m 25.15n 1.25m
+ 27.10n 1.25m 27.15n 1.75m 29.10n 1.75m 29.15n 2.25m 31.10n 2.25m
+ 31.15n 2.75m 33.10n 2.75m 33.15n 130m 35.10n 130m 35.15n 2.75m 37.10n 2.75m
+ 37.15n 2.25m 39.10n 2.25m 39.15n 1.75m 41.10n 1.75m 41.15n 1.25m
+ 43.10n 1.25m 43.15n 0.75m 45.10n 0.75m 45.15n 0.25m 47.10n 0.25m
+ 47.15n -0.25m 49.10n -0.25m 49.15n -0.75m 51.10n -0.75m 51.15n -1.25m
+ 53.10n -1.25m 53.15n -1.75m 55.10n -1.75m 55.15n -2.25m 57.10n -2.25m
+ 57.15n -2.75m)

* each side carries half of the level about VCCA - 0.3 V through the ring's
* source resistance
bsp         tp 0 v = {vdd - common_drop} + 0.5*v(level)
bsn         tn 0 v = {vdd - common_drop} - 0.5*v(level)
r_sp0       tp SP0 {source_ohm}
r_sn0       tn SN0 {source_ohm}
r_sp1       tp SP1 {source_ohm}
r_sn1       tn SN1 {source_ohm}
r_sp2       tp SP2 {source_ohm}
r_sn2       tn SN2 {source_ohm}
r_sp3       tp SP3 {source_ohm}
r_sn3       tn SN3 {source_ohm}
r_sp4       tp SP4 {source_ohm}
r_sn4       tn SN4 {source_ohm}
r_sp5       tp SP5 {source_ohm}
r_sn5       tn SN5 {source_ohm}
r_sp6       tp SP6 {source_ohm}
r_sn6       tn SN6 {source_ohm}
r_sp7       tp SP7 {source_ohm}
r_sn7       tn SN7 {source_ohm}
r_sp8       tp SP8 {source_ohm}
r_sn8       tn SN8 {source_ohm}
r_sp9       tp SP9 {source_ohm}
r_sn9       tn SN9 {source_ohm}
r_sp10      tp SP10 {source_ohm}
r_sn10      tn SN10 {source_ohm}
r_sp11      tp SP11 {source_ohm}
r_sn11      tn SN11 {source_ohm}
r_sp12      tp SP12 {source_ohm}
r_sn12      tn SN12 {source_ohm}
r_sp13      tp SP13 {source_ohm}
r_sn13      tn SN13 {source_ohm}
r_sp14      tp SP14 {source_ohm}
r_sn14      tn SN14 {source_ohm}
r_sp15      tp SP15 {source_ohm}
r_sn15      tn SN15 {source_ohm}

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
* Sample k is read on the master outputs at 9.7 ns + k 2 ns, 700 ps after its
* latch edge, where the master has regenerated and still holds it. A master's
* decision does not depend on its neighbours, where a slave's follows the
* majority of three. A switching level lies halfway between the last level
* before the decision changes and the first level after it.
.control
set num_threads=1
save v(xdut.master0p) v(xdut.master0n) v(xdut.master1p) v(xdut.master1n) v(xdut.master2p) v(xdut.master2n) v(xdut.master3p) v(xdut.master3n)
save v(xdut.master4p) v(xdut.master4n) v(xdut.master5p) v(xdut.master5n) v(xdut.master6p) v(xdut.master6n) v(xdut.master7p) v(xdut.master7n)
save v(xdut.master8p) v(xdut.master8n) v(xdut.master9p) v(xdut.master9n) v(xdut.master10p) v(xdut.master10n) v(xdut.master11p) v(xdut.master11n)
save v(xdut.master12p) v(xdut.master12n) v(xdut.master13p) v(xdut.master13n) v(xdut.master14p) v(xdut.master14n) v(xdut.master15p) v(xdut.master15n)
* Cap the step at 20 ps. With the 50 ps default the extracted columns at
* typical stopped at 40.09 ns on a timestep too small in a converter follower.
tran 50p 59.8n 0 20p uic

let stop = time[length(time) - 1]
if stop lt 59.75n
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
let worst = 0
let switched = 0
foreach out master0 master1 master2 master3 master4 master5 master6 master7 master8 master9 master10 master11 master12 master13 master14 master15
  let w = 0
  let w = $out

  * a whole vector, decided low at sample 0 and high at sample 13
  let preset = 0
  let i = floor((9.7n - time[0])/step + 0.5)
  let j = floor((35.7n - time[0])/step + 0.5)
  if length(w) eq length(time)
    if (w[i] lt -30m) and (w[j] gt 30m)
      let preset = 1
    end
  end

  * rising window, samples 1 to 12
  let level_up = 0
  let found = 0
  let k = 1
  while k le 12
    let i = floor((9.7n + 2n*k - time[0])/step + 0.5)
    if (found eq 0) and (w[i] gt 0)
      let found = k
      let level_up = -3 + 0.5*(k - 1)
    end
    let k = k + 1
  end
  let found_up = found

  * falling window, samples 14 to 25
  let level_down = 0
  let found = 0
  let k = 14
  while k le 25
    let i = floor((9.7n + 2n*k - time[0])/step + 0.5)
    if (found eq 0) and (w[i] lt 0)
      let found = k
      let level_down = 3 - 0.5*(k - 14)
    end
    let k = k + 1
  end
  let found_down = found

  if (preset eq 1) and (found_up ge 2) and (found_down ge 15)
    let switched = switched + 1
    let width = abs(level_up - level_down)
    if width gt worst
      let worst = width
    end
    echo $out switches at $&level_up mV going up and $&level_down mV going down
  else
    echo $out does not switch inside a window
  end
end

if switched lt 16
  echo hysteresis: a master did not switch inside a window, no figure
  quit 1
end
echo hysteresis_mv = $&worst
.endc
.end
