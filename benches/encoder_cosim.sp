NECTAR encoder co-simulation through d_cosim and Icarus
* ==============================================================================
* encoder_cosim.sp        Encoder subcircuit co-simulated in ngspice
* ==============================================================================
* Ten samples with real edges, a power-down release between clock edges, and
* the code read on each side of every DCLK rise.

* ------------------------------------------------------------------------------
* Encoder
* ------------------------------------------------------------------------------
.model nectar_encoder_logic d_cosim simulation="ivlng"
+ delay=200p sim_args=["$ROOT/build/encoder/nectar_encoder.vvp"]

.include $ROOT/circuits/nectar_encoder.spice

Xencoder VDDD 0 CLK PD
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11
+ FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 D0 D1 D2 D3 D4 D5 OVR DCLK
+ nectar_encoder

* ------------------------------------------------------------------------------
* Supply, clock and power-down
* ------------------------------------------------------------------------------
Vvddd      VDDD 0 {vddd}

* Encoder clock, 500 MHz, first rise at 1 ns
Vclk       clk_source 0 PULSE(0 {vddd} 1n 50p 50p 950p 2n)
Rclk       clk_source CLK 100

* Power-down asserted just after time 0, because ivlng hands the logic its
* first input levels before the Verilog processes wait on their edges. A level
* already high at time 0 leaves the registers unknown until the first falling
* clock edge. Release falls between clock edges.
Vpd        pd_source 0 PWL(0 0 50p 0 100p {vddd} 4.30n {vddd} 4.35n 0)
Rpd        pd_source PD 1k

* ------------------------------------------------------------------------------
* Comparator outputs
* ------------------------------------------------------------------------------
* Each bit follows the ideal comparator at levels (LSB above transition 0)
* 7.5 until 9 ns, then one per clock cycle from 9.15 ns: 0.5, 15.5, 16.5,
* 45.5, 63.5, 72, -5, 37.5, 21.5 and 50.5. Sources of 200 ohm stand for the
* comparator output stage.
Vfine0     fine0_source 0 PWL(0 {vddd} 13.15n {vddd} 13.20n 0
+                             15.15n 0 15.20n {vddd} 17.15n {vddd} 17.20n 0
+                             19.15n 0 19.20n {vddd} 21.15n {vddd} 21.20n 0
+                             23.15n 0 23.20n {vddd} 25.15n {vddd} 25.20n 0)
Rfine0     fine0_source FINE0 200
Vfine1     fine1_source 0 PWL(0 {vddd} 9.15n {vddd} 9.20n 0
+                             11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             19.15n 0 19.20n {vddd} 21.15n {vddd} 21.20n 0
+                             23.15n 0 23.20n {vddd} 25.15n {vddd} 25.20n 0)
Rfine1     fine1_source FINE1 200
Vfine2     fine2_source 0 PWL(0 {vddd} 9.15n {vddd} 9.20n 0
+                             11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             19.15n 0 19.20n {vddd} 21.15n {vddd} 21.20n 0
+                             23.15n 0 23.20n {vddd} 25.15n {vddd} 25.20n 0)
Rfine2     fine2_source FINE2 200
Vfine3     fine3_source 0 PWL(0 {vddd} 9.15n {vddd} 9.20n 0
+                             11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             19.15n 0 19.20n {vddd} 21.15n {vddd} 21.20n 0
+                             23.15n 0 23.20n {vddd} 25.15n {vddd} 25.20n 0
+                             27.15n 0 27.20n {vddd})
Rfine3     fine3_source FINE3 200
Vfine4     fine4_source 0 PWL(0 {vddd} 9.15n {vddd} 9.20n 0
+                             11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             19.15n 0 19.20n {vddd} 21.15n {vddd} 21.20n 0
+                             23.15n 0 23.20n {vddd} 25.15n {vddd} 25.20n 0
+                             27.15n 0 27.20n {vddd})
Rfine4     fine4_source FINE4 200
Vfine5     fine5_source 0 PWL(0 {vddd} 9.15n {vddd} 9.20n 0
+                             11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             19.15n 0 19.20n {vddd} 21.15n {vddd} 21.20n 0
+                             23.15n 0 23.20n {vddd} 25.15n {vddd} 25.20n 0
+                             27.15n 0 27.20n {vddd})
Rfine5     fine5_source FINE5 200
Vfine6     fine6_source 0 PWL(0 {vddd} 9.15n {vddd} 9.20n 0
+                             11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             19.15n 0 19.20n {vddd} 21.15n {vddd} 21.20n 0
+                             25.15n 0 25.20n {vddd})
Rfine6     fine6_source FINE6 200
Vfine7     fine7_source 0 PWL(0 {vddd} 9.15n {vddd} 9.20n 0
+                             11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             19.15n 0 19.20n {vddd} 21.15n {vddd} 21.20n 0
+                             25.15n 0 25.20n {vddd})
Rfine7     fine7_source FINE7 200
Vfine8     fine8_source 0 PWL(0 0 11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             25.15n 0 25.20n {vddd})
Rfine8     fine8_source FINE8 200
Vfine9     fine9_source 0 PWL(0 0 11.15n 0 11.20n {vddd} 17.15n {vddd} 17.20n 0
+                             25.15n 0 25.20n {vddd})
Rfine9     fine9_source FINE9 200
Vfine10    fine10_source 0 PWL(0 0 11.15n 0 11.20n {vddd}
+                              17.15n {vddd} 17.20n 0 25.15n 0 25.20n {vddd})
Rfine10    fine10_source FINE10 200
Vfine11    fine11_source 0 PWL(0 0 11.15n 0 11.20n {vddd}
+                              17.15n {vddd} 17.20n 0 25.15n 0 25.20n {vddd})
Rfine11    fine11_source FINE11 200
Vfine12    fine12_source 0 PWL(0 0 11.15n 0 11.20n {vddd}
+                              17.15n {vddd} 17.20n 0 25.15n 0 25.20n {vddd})
Rfine12    fine12_source FINE12 200
Vfine13    fine13_source 0 PWL(0 0 11.15n 0 11.20n {vddd}
+                              17.15n {vddd} 17.20n 0 25.15n 0 25.20n {vddd})
Rfine13    fine13_source FINE13 200
Vfine14    fine14_source 0 PWL(0 0 11.15n 0 11.20n {vddd}
+                              15.15n {vddd} 15.20n 0 25.15n 0 25.20n {vddd})
Rfine14    fine14_source FINE14 200
Vfine15    fine15_source 0 PWL(0 0 11.15n 0 11.20n {vddd}
+                              15.15n {vddd} 15.20n 0 25.15n 0 25.20n {vddd})
Rfine15    fine15_source FINE15 200
Vcoarse0   coarse0_source 0 PWL(0 {vddd} 21.15n {vddd} 21.20n 0
+                               23.15n 0 23.20n {vddd})
Rcoarse0   coarse0_source COARSE0 200
Vcoarse1   coarse1_source 0 PWL(0 0 11.15n 0 11.20n {vddd}
+                               21.15n {vddd} 21.20n 0 23.15n 0 23.20n {vddd})
Rcoarse1   coarse1_source COARSE1 200
Vcoarse2   coarse2_source 0 PWL(0 0 15.15n 0 15.20n {vddd}
+                               21.15n {vddd} 21.20n 0 23.15n 0 23.20n {vddd}
+                               25.15n {vddd} 25.20n 0 27.15n 0 27.20n {vddd})
Rcoarse2   coarse2_source COARSE2 200
Vcoarse3   coarse3_source 0 PWL(0 0 15.15n 0 15.20n {vddd}
+                               21.15n {vddd} 21.20n 0 27.15n 0 27.20n {vddd})
Rcoarse3   coarse3_source COARSE3 200
Vcoarse4   coarse4_source 0 PWL(0 0 17.15n 0 17.20n {vddd}
+                               21.15n {vddd} 21.20n 0)
Rcoarse4   coarse4_source COARSE4 200
Vcoarse5   coarse5_source 0 PWL(0 0 19.15n 0 19.20n {vddd}
+                               21.15n {vddd} 21.20n 0)
Rcoarse5   coarse5_source COARSE5 200

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
* Wire estimate with one receiving flip-flop, 20 fF per output
Cd0        D0   0 20f
Cd1        D1   0 20f
Cd2        D2   0 20f
Cd3        D3   0 20f
Cd4        D4   0 20f
Cd5        D5   0 20f
Covr       OVR  0 20f
Cdclk      DCLK 0 20f

.csparam logic_supply = {vddd}

* ------------------------------------------------------------------------------
* Run and checks
* ------------------------------------------------------------------------------
* Sample n is applied after the clock rise at 9 + 2n ns and must stand at the
* DCLK rise 4 + n, which is three cycles later. Each figure is printed only when
* every measurement was found.
.control
set num_threads=1
save v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(OVR) v(DCLK)
tran 20p 36n

let half  = logic_supply / 2
let code  = (v(D0) gt half) + 2 * (v(D1) gt half) + 4 * (v(D2) gt half)
+           + 8 * (v(D3) gt half) + 16 * (v(D4) gt half) + 32 * (v(D5) gt half)
let range = v(OVR) gt half
let undefined = (abs(v(D0) - half) lt 0.4 * logic_supply)
+             + (abs(v(D1) - half) lt 0.4 * logic_supply)
+             + (abs(v(D2) - half) lt 0.4 * logic_supply)
+             + (abs(v(D3) - half) lt 0.4 * logic_supply)
+             + (abs(v(D4) - half) lt 0.4 * logic_supply)
+             + (abs(v(D5) - half) lt 0.4 * logic_supply)
+             + (abs(v(OVR) - half) lt 0.4 * logic_supply)
let outputs = v(D0) + v(D1) + v(D2) + v(D3) + v(D4) + v(D5) + v(OVR) + v(DCLK)

compose expected_code values 0 15 16 45 63 63 0 37 21 50
compose expected_ovr  values 0  0  0  0  0  1 1  0  0  0

let failures = 0
let missing  = 0

* Power-down: every output low
let powerdown_max = -1
meas tran powerdown_max max outputs from=0.5n to=4.3n
if powerdown_max lt 0
  let missing = missing + 1
else
  if powerdown_max gt 0.1 * logic_supply
    echo "power-down: an output is high"
    let failures = failures + 1
  end
end

* Samples at each DCLK rise
let n = 0
let first_edge = -1
while n < 10
  let rise_index = n + 4
  let edge = -1
  meas tran edge when v(DCLK)=$&half rise=$&rise_index
  if edge lt 0
    let missing = missing + 1
  else
    if n eq 0
      let first_edge = edge
    end
    let t_before = edge - 300p
    let t_after  = edge + 300p
    let code_before  = -1
    let code_after   = -1
    let range_before = -1
    let range_after  = -1
    let undefined_at = -1
    meas tran code_before  find code  at=$&t_before
    meas tran code_after   find code  at=$&t_after
    meas tran range_before find range at=$&t_before
    meas tran range_after  find range at=$&t_after
    meas tran undefined_at find undefined at=$&t_before
    if code_before lt 0 or code_after lt 0 or range_before lt 0 or range_after lt 0 or undefined_at lt 0
      let missing = missing + 1
    else
      let wanted = expected_code[n]
      let wanted_ovr = expected_ovr[n]
      if abs(code_before - wanted) gt 0.5 or abs(code_after - wanted) gt 0.5 or abs(range_before - wanted_ovr) gt 0.5 or abs(range_after - wanted_ovr) gt 0.5 or undefined_at gt 0.5
        echo "sample $&n: code $&code_before then $&code_after, ovr $&range_before, expected $&wanted ovr $&wanted_ovr"
        let failures = failures + 1
      end
    end
  end
  let n = n + 1
end

if missing eq 0
  let latency = (first_edge - 9n) / 2n
  echo "latency_cycles = $&latency"
  echo "failures = $&failures"
else
  echo "$&missing measurements not found, no figure printed"
end
.endc

.end
