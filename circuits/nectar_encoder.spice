* ==============================================================================
* nectar_encoder.spice        Encoder logic co-simulated in Icarus
* ==============================================================================
* Put the d_cosim model in the deck. signoff replaces $ROOT in the deck and in
* files the deck includes, but not in a cell file that it supplies itself:
*
*   .model nectar_encoder_logic d_cosim simulation="ivlng" delay=200p
*   + sim_args=["$ROOT/build/encoder/nectar_encoder.vvp"]
*
* ivlng takes each vector port most significant bit first. The logic draws no
* supply current here, so VDDD only sets the levels through the vddd parameter.

.subckt nectar_encoder VDDD VSS CLK PD
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11
+ FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 D0 D1 D2 D3 D4 D5 OVR DCLK

* ------------------------------------------------------------------------------
* Input load
* ------------------------------------------------------------------------------
* Wire estimate with one flip-flop input, 10 fF per pin
Cload_clk       CLK       VSS 10f
Cload_pd        PD        VSS 10f
Cload_fine0     FINE0     VSS 10f
Cload_fine1     FINE1     VSS 10f
Cload_fine2     FINE2     VSS 10f
Cload_fine3     FINE3     VSS 10f
Cload_fine4     FINE4     VSS 10f
Cload_fine5     FINE5     VSS 10f
Cload_fine6     FINE6     VSS 10f
Cload_fine7     FINE7     VSS 10f
Cload_fine8     FINE8     VSS 10f
Cload_fine9     FINE9     VSS 10f
Cload_fine10    FINE10    VSS 10f
Cload_fine11    FINE11    VSS 10f
Cload_fine12    FINE12    VSS 10f
Cload_fine13    FINE13    VSS 10f
Cload_fine14    FINE14    VSS 10f
Cload_fine15    FINE15    VSS 10f
Cload_coarse0   COARSE0   VSS 10f
Cload_coarse1   COARSE1   VSS 10f
Cload_coarse2   COARSE2   VSS 10f
Cload_coarse3   COARSE3   VSS 10f
Cload_coarse4   COARSE4   VSS 10f
Cload_coarse5   COARSE5   VSS 10f

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------
Ainput [
+ %vd(CLK VSS) %vd(PD VSS) %vd(FINE15 VSS) %vd(FINE14 VSS) %vd(FINE13 VSS)
+ %vd(FINE12 VSS) %vd(FINE11 VSS) %vd(FINE10 VSS) %vd(FINE9 VSS)
+ %vd(FINE8 VSS) %vd(FINE7 VSS) %vd(FINE6 VSS) %vd(FINE5 VSS) %vd(FINE4 VSS)
+ %vd(FINE3 VSS) %vd(FINE2 VSS) %vd(FINE1 VSS) %vd(FINE0 VSS)
+ %vd(COARSE5 VSS) %vd(COARSE4 VSS) %vd(COARSE3 VSS) %vd(COARSE2 VSS)
+ %vd(COARSE1 VSS) %vd(COARSE0 VSS)
+ ] [
+ clk_logic pd_logic fine15_logic fine14_logic fine13_logic fine12_logic
+ fine11_logic fine10_logic fine9_logic fine8_logic fine7_logic fine6_logic
+ fine5_logic fine4_logic fine3_logic fine2_logic fine1_logic fine0_logic
+ coarse5_logic coarse4_logic coarse3_logic coarse2_logic coarse1_logic
+ coarse0_logic
+ ] nectar_encoder_input

* One threshold at half the supply. A band between in_low and in_high reads as
* unknown, and a clock edge through it gives the logic two edges.
.model nectar_encoder_input adc_bridge
+ in_low     = {0.5*vddd}
+ in_high    = {0.5*vddd}
+ rise_delay = 10p
+ fall_delay = 10p

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
Alogic [
+ clk_logic pd_logic fine15_logic fine14_logic fine13_logic fine12_logic
+ fine11_logic fine10_logic fine9_logic fine8_logic fine7_logic fine6_logic
+ fine5_logic fine4_logic fine3_logic fine2_logic fine1_logic fine0_logic
+ coarse5_logic coarse4_logic coarse3_logic coarse2_logic coarse1_logic
+ coarse0_logic
+ ] [
+ d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic ovr_logic dclk_logic
+ ] nectar_encoder_logic

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------
Aoutput [
+ d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic ovr_logic dclk_logic
+ ] [
+ %vd(D5 VSS) %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS)
+ %vd(OVR VSS) %vd(DCLK VSS)
+ ] nectar_encoder_output

.model nectar_encoder_output dac_bridge
+ out_low     = 0
+ out_high    = {vddd}
+ out_undef   = {0.5*vddd}
+ input_load  = 1f
+ t_rise      = 50p
+ t_fall      = 50p

.ends nectar_encoder
