Front-end aperture on a full-scale 242 MHz sine
* ==============================================================================
* aperture.sp        Front-end and coarse delays on a fast sine
* ==============================================================================
* Every master tracks with its clock held, so its output follows the front end
* and the ring sees the load it has in the converter. The static level of each
* transition is the master's zero crossing in a DC sweep of the same deck.

* ------------------------------------------------------------------------------
* Bench parameters
* ------------------------------------------------------------------------------
.param clock_ohm  = 50
* A 1 Tohm shunt on every node lets gmin stepping find the operating point,
* which the held latches of slaves and converters otherwise defeat.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies, bias and clock
* ------------------------------------------------------------------------------
vcca        VCCA 0 {vdd}
vddd        VDDD 0 {vddd}
* converters held in power-down, so their CMOS latches leave the DC sweep one
* solution, while masters and slaves run as in the converter
vpd         PD   0 {vddd}
vbench      bench 0 10

* bias line from a diode-connected unit tail, about 50 uA through the resistor
r_bias      bench NBIAS 183k
xm_biasdiode NBIAS NBIAS 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* clock held low at the comparator clock levels, so every master tracks
vckp        ckp_src 0 {vdd-1.15}
vckn        ckn_src 0 {vdd-0.85}
r_ckp       ckp_src CKP {clock_ohm}
r_ckn       ckn_src CKN {clock_ohm}

* ------------------------------------------------------------------------------
* References and input
* ------------------------------------------------------------------------------
vrefp       vrefp_s 0 {vdd-0.1}
vrefn       vrefn_s 0 {vdd-0.7}
r_refp      vrefp_s VREFP 2
r_refn      vrefn_s VREFN 2

* differential input vd, a 242.2 MHz sine from rest at its trough, 5 percent
* over full scale so that the range thresholds are crossed with some slope.
* A ramp at full slope from beyond full scale leaves the folders far out of
* their range, and their recovery, which no in-range sine sees, hid the first
* fold at fast_hot.
.param amplitude  = 0.42
.param frequency  = 242.1875e6
vin         vd 0 dc {-amplitude} sin(0 {amplitude} {frequency} 0 0 -90)
binp        inp_s 0 v = {vdd-0.4} + v(vd)/2
binn        inn_s 0 v = {vdd-0.4} - v(vd)/2
r_inp       inp_s INP 25
r_inn       inn_s INN 25
cvcmo       VCMO 0 1p

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
.include $ROOT/circuits/nectar_adc.spice

xfront      VCCA 0 NBIAS INP INN VREFP VREFN VCMO
+           T16 T24 T40 T56 T72 T80
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15
+           nectar_frontend

* ------------------------------------------------------------------------------
* Fine array
* ------------------------------------------------------------------------------
* The slaves hold while the masters track, so each master sees the idle voting
* pairs and averaging wires of the array, and the dummies load the end taps.
* every column on the bench clock, without the spine
xfine       VCCA VDDD 0 NBIAS PD
+ CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP CKP
+ CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN CKN
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ fine_columns
cfine0      FINE0 0 10f
cfine1      FINE1 0 10f
cfine2      FINE2 0 10f
cfine3      FINE3 0 10f
cfine4      FINE4 0 10f
cfine5      FINE5 0 10f
cfine6      FINE6 0 10f
cfine7      FINE7 0 10f
cfine8      FINE8 0 10f
cfine9      FINE9 0 10f
cfine10     FINE10 0 10f
cfine11     FINE11 0 10f
cfine12     FINE12 0 10f
cfine13     FINE13 0 10f
cfine14     FINE14 0 10f
cfine15     FINE15 0 10f

* ------------------------------------------------------------------------------
* Coarse comparators
* ------------------------------------------------------------------------------
* range at k = 0 and 64, fold centres at k = 8, 24, 40 and 56, clock held as the
* fine masters' so the coarse masters track
xcoarse0    VCCA VDDD 0 NBIAS PD INP INN T16  T80  CKP CKN COARSE0 coarse_comparator
xcoarse1    VCCA VDDD 0 NBIAS PD INP INN T24  T72  CKP CKN COARSE1 coarse_comparator
xcoarse2    VCCA VDDD 0 NBIAS PD INP INN T40  T56  CKP CKN COARSE2 coarse_comparator
xcoarse3    VCCA VDDD 0 NBIAS PD INP INN T56  T40  CKP CKN COARSE3 coarse_comparator
xcoarse4    VCCA VDDD 0 NBIAS PD INP INN T72  T24  CKP CKN COARSE4 coarse_comparator
xcoarse5    VCCA VDDD 0 NBIAS PD INP INN T80  T16  CKP CKN COARSE5 coarse_comparator
ccoarse0    COARSE0 0 10f
ccoarse1    COARSE1 0 10f
ccoarse2    COARSE2 0 10f
ccoarse3    COARSE3 0 10f
ccoarse4    COARSE4 0 10f
ccoarse5    COARSE5 0 10f

* ------------------------------------------------------------------------------
* Static levels, sine and delays
* ------------------------------------------------------------------------------
* Transition k (1 to 63) belongs to master k mod 16, at its DC zero crossing
* nearest -0.4 V + k 12.5 mV. Its delay is the time from the input crossing that
* level to the master crossing zero in the same sense, searched from 50 ps
* before. A transition or coarse level not found voids both figures.
.control
set num_threads=1
save v(vd) v(xfine.MASTER0P) v(xfine.MASTER0N) v(xfine.MASTER1P) v(xfine.MASTER1N) v(xfine.MASTER2P) v(xfine.MASTER2N) v(xfine.MASTER3P) v(xfine.MASTER3N) v(xfine.MASTER4P) v(xfine.MASTER4N) v(xfine.MASTER5P) v(xfine.MASTER5N) v(xfine.MASTER6P) v(xfine.MASTER6N) v(xfine.MASTER7P) v(xfine.MASTER7N) v(xfine.MASTER8P) v(xfine.MASTER8N) v(xfine.MASTER9P) v(xfine.MASTER9N) v(xfine.MASTER10P) v(xfine.MASTER10N) v(xfine.MASTER11P) v(xfine.MASTER11N) v(xfine.MASTER12P) v(xfine.MASTER12N) v(xfine.MASTER13P) v(xfine.MASTER13N) v(xfine.MASTER14P) v(xfine.MASTER14N) v(xfine.MASTER15P) v(xfine.MASTER15N)
save v(xcoarse0.masterp) v(xcoarse0.mastern) v(xcoarse1.masterp) v(xcoarse1.mastern) v(xcoarse2.masterp) v(xcoarse2.mastern) v(xcoarse3.masterp) v(xcoarse3.mastern) v(xcoarse4.masterp) v(xcoarse4.mastern) v(xcoarse5.masterp) v(xcoarse5.mastern)

let level      = vector(65)*0 - 9
let owner      = vector(65)*0 - 1
let sense      = vector(65)*0
let clevel     = vector(6)*0 - 9
let ck         = vector(6)
let ck[0] = 0
let ck[1] = 8
let ck[2] = 24
let ck[3] = 40
let ck[4] = 56
let ck[5] = 64
let delay_up   = vector(65)*0 - 9
let delay_down = vector(65)*0 - 9
let cdelay_up  = vector(6)*0 - 9
let cdelay_down = vector(6)*0 - 9
let found      = 1

* static levels
dc vin -0.5 0.5 2m
let master0  = v(xfine.MASTER0P) - v(xfine.MASTER0N)
let master1  = v(xfine.MASTER1P) - v(xfine.MASTER1N)
let master2  = v(xfine.MASTER2P) - v(xfine.MASTER2N)
let master3  = v(xfine.MASTER3P) - v(xfine.MASTER3N)
let master4  = v(xfine.MASTER4P) - v(xfine.MASTER4N)
let master5  = v(xfine.MASTER5P) - v(xfine.MASTER5N)
let master6  = v(xfine.MASTER6P) - v(xfine.MASTER6N)
let master7  = v(xfine.MASTER7P) - v(xfine.MASTER7N)
let master8  = v(xfine.MASTER8P) - v(xfine.MASTER8N)
let master9  = v(xfine.MASTER9P) - v(xfine.MASTER9N)
let master10 = v(xfine.MASTER10P) - v(xfine.MASTER10N)
let master11 = v(xfine.MASTER11P) - v(xfine.MASTER11N)
let master12 = v(xfine.MASTER12P) - v(xfine.MASTER12N)
let master13 = v(xfine.MASTER13P) - v(xfine.MASTER13N)
let master14 = v(xfine.MASTER14P) - v(xfine.MASTER14N)
let master15 = v(xfine.MASTER15P) - v(xfine.MASTER15N)
let coarse0  = v(xcoarse0.masterp) - v(xcoarse0.mastern)
let coarse1  = v(xcoarse1.masterp) - v(xcoarse1.mastern)
let coarse2  = v(xcoarse2.masterp) - v(xcoarse2.mastern)
let coarse3  = v(xcoarse3.masterp) - v(xcoarse3.mastern)
let coarse4  = v(xcoarse4.masterp) - v(xcoarse4.mastern)
let coarse5  = v(xcoarse5.masterp) - v(xcoarse5.mastern)
let k = 1
while k < 64
  let p = k - 16*floor(k/16)
  let d = master$&p
  let lo = -0.5 + k*12.5m
  let hi = -0.3 + k*12.5m
  let x = -9
  meas dc x when d=0 cross=1 from=$&lo to=$&hi
  let level[$&k] = x
  let owner[$&k] = p
  let sense[$&k] = 1 - 2*(floor(k/16) - 2*floor(k/32))
  let k = k + 1
end
let c = 0
while c < 6
  let d = coarse$&c
  let lo = -0.5 + ck[c]*12.5m
  let hi = -0.3 + ck[c]*12.5m
  let x = -9
  meas dc x when d=0 cross=1 from=$&lo to=$&hi
  let clevel[$&c] = x
  let c = c + 1
end

* sine, rising half and falling half
tran 1p 4.5n 0 3p
let master0  = v(xfine.MASTER0P) - v(xfine.MASTER0N)
let master1  = v(xfine.MASTER1P) - v(xfine.MASTER1N)
let master2  = v(xfine.MASTER2P) - v(xfine.MASTER2N)
let master3  = v(xfine.MASTER3P) - v(xfine.MASTER3N)
let master4  = v(xfine.MASTER4P) - v(xfine.MASTER4N)
let master5  = v(xfine.MASTER5P) - v(xfine.MASTER5N)
let master6  = v(xfine.MASTER6P) - v(xfine.MASTER6N)
let master7  = v(xfine.MASTER7P) - v(xfine.MASTER7N)
let master8  = v(xfine.MASTER8P) - v(xfine.MASTER8N)
let master9  = v(xfine.MASTER9P) - v(xfine.MASTER9N)
let master10 = v(xfine.MASTER10P) - v(xfine.MASTER10N)
let master11 = v(xfine.MASTER11P) - v(xfine.MASTER11N)
let master12 = v(xfine.MASTER12P) - v(xfine.MASTER12N)
let master13 = v(xfine.MASTER13P) - v(xfine.MASTER13N)
let master14 = v(xfine.MASTER14P) - v(xfine.MASTER14N)
let master15 = v(xfine.MASTER15P) - v(xfine.MASTER15N)
let coarse0  = v(xcoarse0.masterp) - v(xcoarse0.mastern)
let coarse1  = v(xcoarse1.masterp) - v(xcoarse1.mastern)
let coarse2  = v(xcoarse2.masterp) - v(xcoarse2.mastern)
let coarse3  = v(xcoarse3.masterp) - v(xcoarse3.mastern)
let coarse4  = v(xcoarse4.masterp) - v(xcoarse4.mastern)
let coarse5  = v(xcoarse5.masterp) - v(xcoarse5.mastern)
let tmid = 2.0645n
let k = 1
while k < 64
  if level[k] lt -1
    let found = 0
  else
    let p = owner[k]
    let d = master$&p
    let vl = level[k]
    let tin = -1
    let tout = -1
    meas tran tin when v(vd)=$&vl rise=1
    let tfrom = tin - 50p
    if sense[k] gt 0
      meas tran tout when d=0 rise=1 td=$&tfrom
    else
      meas tran tout when d=0 fall=1 td=$&tfrom
    end
    if (tin gt 0) and (tout gt 0)
      let delay_up[$&k] = tout - tin
    end
    let tin = -1
    let tout = -1
    meas tran tin when v(vd)=$&vl fall=1 td=$&tmid
    let tfrom = tin - 50p
    if sense[k] gt 0
      meas tran tout when d=0 fall=1 td=$&tfrom
    else
      meas tran tout when d=0 rise=1 td=$&tfrom
    end
    if (tin gt 0) and (tout gt 0)
      let delay_down[$&k] = tout - tin
    end
    if (delay_up[k] lt -1) or (delay_down[k] lt -1)
      let found = 0
    end
  end
  let k = k + 1
end
let c = 0
while c < 6
  let d = coarse$&c
  let vl = clevel[c]
  let tin = -1
  let tout = -1
  meas tran tin when v(vd)=$&vl rise=1
  let tfrom = tin - 50p
  meas tran tout when d=0 rise=1 td=$&tfrom
  if (vl gt -1) and (tin gt 0) and (tout gt 0)
    let cdelay_up[$&c] = tout - tin
  end
  let tin = -1
  let tout = -1
  meas tran tin when v(vd)=$&vl fall=1 td=$&tmid
  let tfrom = tin - 50p
  meas tran tout when d=0 fall=1 td=$&tfrom
  if (vl gt -1) and (tin gt 0) and (tout gt 0)
    let cdelay_down[$&c] = tout - tin
  end
  if (cdelay_up[c] lt -1) or (cdelay_down[c] lt -1)
    let found = 0
  end
  let c = c + 1
end

* median by rank, 31 of the 63 delays below it
let median_up = -9
let median_down = -9
let i = 1
while i < 64
  let below_up = 0
  let below_down = 0
  let j = 1
  while j < 64
    if (delay_up[j] lt delay_up[i]) or ((delay_up[j] eq delay_up[i]) and (j lt i))
      let below_up = below_up + 1
    end
    if (delay_down[j] lt delay_down[i]) or ((delay_down[j] eq delay_down[i]) and (j lt i))
      let below_down = below_down + 1
    end
    let j = j + 1
  end
  if below_up eq 31
    let median_up = delay_up[i]
  end
  if below_down eq 31
    let median_down = delay_down[i]
  end
  let i = i + 1
end

* code error at the sine's slope through each level, in LSB
let sine_hz = 242.1875e6
let amplitude = 0.4
let error_lsb = 0
let k = 1
while k < 64
  let vl = level[k]
  let lsb_per_s = 2*pi*sine_hz*sqrt(amplitude^2 - vl^2)/12.5m
  let e = abs(delay_up[k] - median_up)*lsb_per_s
  if e gt error_lsb
    let error_lsb = e
  end
  let e = abs(delay_down[k] - median_down)*lsb_per_s
  if e gt error_lsb
    let error_lsb = e
  end
  let k = k + 1
end
let skew = 0
let c = 0
while c < 6
  let e = abs(cdelay_up[c] - median_up)
  if e gt skew
    let skew = e
  end
  let e = abs(cdelay_down[c] - median_down)
  if e gt skew
    let skew = e
  end
  let c = c + 1
end

* report
if found eq 0
  echo aperture: a transition or coarse level was not found, no figures
  quit 1
end
let k = 1
while k < 64
  let up_ps = 1e12*delay_up[k]
  let down_ps = 1e12*delay_down[k]
  let lv_mv = 1e3*level[k]
  let p = owner[k]
  echo transition $&k master $&p level_mv $&lv_mv delay_up_ps $&up_ps delay_down_ps $&down_ps
  let k = k + 1
end
let c = 0
while c < 6
  let up_ps = 1e12*cdelay_up[c]
  let down_ps = 1e12*cdelay_down[c]
  let lv_mv = 1e3*clevel[c]
  let kc = ck[c]
  echo coarse k $&kc level_mv $&lv_mv delay_up_ps $&up_ps delay_down_ps $&down_ps
  let c = c + 1
end
let median_up_ps = 1e12*median_up
let median_down_ps = 1e12*median_down
let skew_ps = 1e12*skew
echo median_delay_up_ps = $&median_up_ps
echo median_delay_down_ps = $&median_down_ps
echo code_error_lsb = $&error_lsb
echo coarse_skew_ps = $&skew_ps
.endc
.end
