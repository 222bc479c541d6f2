* ==============================================================================
* converter_fixture.inc        Supplies, references, clock and loads
* ==============================================================================
* Each whole-converter deck sets tclk, clkstop (1 holds CLKP low), pdstart (1
* holds PD high until tpd), tpd (power-down release) and its input
* sources vinp_s and vinn_s (following v(vcca)), then includes this file.
* Its transient runs with uic.

.include $ROOT/circuits/nectar_encoder.spice

* encoder logic, compiled by make encoder
* Keep the output delay above the 100 ps time unit plus the largest step.
* With 10 ps, an output due before the present time made the shim shorten the
* step and drop comparator changes that came in the clock edge's time unit.
.model nectar_encoder_logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/encoder/nectar_encoder.vvp"]
.include $ROOT/circuits/nectar_adc.spice
.include $ROOT/circuits/fine_array.spice

* supplies, ramped from zero
* Every run starts from zero with uic and ramps the supplies in 5 ns. The
* whole converter has no operating point that ngspice finds: its latches and
* the reference's zero-current state defeat gmin and source stepping.
vcca  vcca  0 pwl(0 0 5n {vdd})
vddd  vddd  0 pwl(0 0 5n {vddd})

* bench reference, 2 ohm output, following VCCA
brefp vrefp_s 0 v = v(vcca) - 0.1*v(vcca)/{vdd}
brefn vrefn_s 0 v = v(vcca) - 0.7*v(vcca)/{vdd}
rrefp vrefp_s vrefp 2
rrefn vrefn_s vrefn 2

* clock, 0.4 V differential, 50 ohm source, 100 ps edges, common mode VCCA - 0.4 V
* Rising edges of CLKP - CLKN fall at tclk/2 + n tclk. The edges are those of
* the static and capture benches, where 60 ps edges stopped runs with a
* timestep too small in the clock receiver.
vclock clock 0 pulse(-1 {1-2*clkstop} {tclk/2-50p} 100p 100p {tclk/2-100p} {tclk})
bclkp clkp_s 0 v = (v(vcca) - 0.4 + 0.1*v(clock))*v(vcca)/{vdd}
bclkn clkn_s 0 v = (v(vcca) - 0.4 - 0.1*v(clock))*v(vcca)/{vdd}
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* input, 25 ohm per side
rinp  vinp_s inp 25
rinn  vinn_s inn 25

* power-down, VDDD driver with 200 ps edges
* PD rises just after time 0 because ivlng hands over the first levels before
* the logic waits on edges, and a PD already high would leave D unknown.
vpd   pdwave 0 pwl(0 0 50p 0 100p {pdstart} {tpd} {pdstart} {tpd+200p} 0)
bpd   pd_s 0 v = {vddd}*v(pdwave)
rpd   pd_s pd 100

* converter
xadc  vcca vddd 0 inp inn vrefp vrefn vcmo clkp clkn pd
+     d0 d1 d2 d3 d4 d5 ovr dclk nectar_adc

* output loads, one standard-cell input and its wire each
cd0   d0   0 10f
cd1   d1   0 10f
cd2   d2   0 10f
cd3   d3   0 10f
cd4   d4   0 10f
cd5   d5   0 10f
covr  ovr  0 10f
cdclk dclk 0 10f
cvcmo vcmo 0 1p
