* ==============================================================================
* cml_converter.spice        CML to CMOS converter into VDDD
* ==============================================================================
* OUT is high when INP is above INN. A two-to-one vote leaves only a third of
* the slave swing, so an npn buffer restores 0.4 V before the pmos pair. The
* coarse comparators and the encoder clock use this cell. The fine array takes
* fine_converter, the same CML part with a level sized for its drawn wiring.
*
* PD is not used inside. NBIAS is 0 V in power-down, so every tail and the
* bleed stop, LEVEL decays to a few hundred mV on its diode, the level nmos
* carries only the diode's leakage, the pull-up holds HOLD at VDDD and OUT sits
* low. While OUT is high the pull-up is ratioed against the level nmos and draws
* 40 to 75 uA from VDDD.

* ------------------------------------------------------------------------------
* CML part: buffer, followers and HV PMOS pair into the level diode
* ------------------------------------------------------------------------------
.subckt cml_level VCCA VSS NBIAS INP INN LEVEL

* buffer, 150 uA x 2.7 kohm = 0.4 V, follower Vce stays at Vbe + 0.4 V
xr_bufferp  VCCA bufferp VSS    rppd w=1u l=10.2u
xr_buffern  VCCA buffern VSS    rppd w=1u l=10.2u
xq_bufferp  buffern INP buffer VSS npn13G2 selft=0
xq_buffern  bufferp INN buffer VSS npn13G2 selft=0
xm_buffer   buffer NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=3
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* emitter followers, 100 uA each into the pair gates
xq_followp  VCCA bufferp gatep VSS npn13G2 selft=0
xq_followm  VCCA buffern gaten VSS npn13G2 selft=0
xm_sinkp    gatep NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=2
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_sinkn    gaten NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=2
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pmos tail, one unit mirrored three times
* Make it wide rather than shift the gates further down, because a shift
* resistor on the follower slowed the pair gates by 40 ps. The tail keeps
* 0.10 V at slow_cold and 74 mV with ss MOS, wcs npn13G2 and bcs resistors,
* where it falls into triode and delivers about 100 uA. The level mirror
* still sinks more than the pull-up with that current.
xm_biasref  pbias NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_biasdiode pbias pbias VCCA VCCA sg13_hv_pmos w=40u l=0.5u ng=1
+ as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_tail     common pbias VCCA VCCA sg13_hv_pmos w=40u l=0.5u ng=1 m=3
+ as=13.6p ad=13.6p ps=80.68u pd=80.68u

* steering pair, fully steered by 0.4 V, two fingers on a shared drain
* halve the capacitance of LEVEL
xm_pairp    VSS gatep common VCCA sg13_hv_pmos w=16u l=0.45u ng=2
+ as=5.44p ad=2.72p ps=32.68u pd=16.68u
xm_pairn    LEVEL gaten common VCCA sg13_hv_pmos w=16u l=0.45u ng=2
+ as=5.44p ad=2.72p ps=32.68u pd=16.68u

* level diode, mirrored one to one by the level nmos
* Mirror the pair current rather than drop it across a resistor. A 9.6 kohm
* level resistor reached only 0.89 V with ss MOS and bcs resistors, below the
* level nmos threshold, while a diode follows that threshold at every corner.
xm_leveldiode LEVEL LEVEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleed, 10 uA, above the 1 to 8 uA that the off pair device leaks
* Pull LEVEL to VSS while the pair is steered away. Without it LEVEL rests on
* the diode at 0.6 to 0.75 V, the level nmos passes that leakage from VDDD,
* and the diode's slow decay delays the falling output by 30 to 55 ps.
xm_bleed    LEVEL NBIAS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cml_level

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
.subckt cml_converter VCCA VDDD VSS NBIAS PD INP INN OUT
xlevel      VCCA VSS NBIAS INP INN level cml_level

* VDDD level, hv nmos because LEVEL hangs from VCCA, 90 to 145 uA against a
* pull-up of at most 75 uA (fast_hot)
xm_down     hold level VSS VSS  sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_up       hold VSS VDDD VDDD  sg13_lv_pmos w=0.5u l=0.25u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output, one register input and 10 fF of wire
xm_outp     OUT hold VDDD VDDD  sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_outn     OUT hold VSS VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cml_converter
