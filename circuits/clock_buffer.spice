* ==============================================================================
* clock_buffer.spice        Clock receiver, CML buffers and encoder clock
* ==============================================================================
* Every npn13G2 carries selft=0, which removes its thermal node.

* ------------------------------------------------------------------------------
* CML buffer with emitter-follower outputs
* ------------------------------------------------------------------------------
* Outputs sit at VCCA - 0.85 V (high) and VCCA - 1.15 V (low), the clock level
* of the comparators' lower pairs.
.subckt clock_cml VCCA VSS NBIAS INP INN OUTP OUTN

* pair
xq1  CN INP E VSS npn13G2 Nx=1 selft=0   ; 1 mA, near the fT peak of Nx=1
xq2  CP INN E VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xmt  E NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=20 as=3p ad=3p ps=20.6u pd=20.6u   ; 20 units, 1 mA

* loads
xrp  VCCA CP VSS rsil w=2u l=80u   ; 300 ohm, 0.3 V swing switches the next pair fully at 125 C
xrn  VCCA CN VSS rsil w=2u l=80u   ; matched to xrp

* emitter followers
xqfp VCCA CP OUTP VSS npn13G2 Nx=2 selft=0                                           ; 2 mA peak into the spine
xqfn VCCA CN OUTN VSS npn13G2 Nx=2 selft=0                                           ; matched to xqfp
xmfp OUTP NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=30 as=3p ad=3p ps=20.6u pd=20.6u   ; 30 units, 1.5 mA sets the falling slew
xmfn OUTN NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=30 as=3p ad=3p ps=20.6u pd=20.6u   ; 30 units, 1.5 mA

.ends clock_cml

* ------------------------------------------------------------------------------
* CML stage without followers
* ------------------------------------------------------------------------------
.subckt clock_stage VCCA VSS NBIAS INP INN OUTP OUTN
xq1  OUTN INP E VSS npn13G2 Nx=1 selft=0                                             ; 1 mA
xq2  OUTP INN E VSS npn13G2 Nx=1 selft=0                                             ; matched to xq1
xmt  E NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=20 as=3p ad=3p ps=20.6u pd=20.6u   ; 20 units, 1 mA
xrp  VCCA OUTP VSS rsil w=2u l=80u                                                    ; 300 ohm, 0.3 V swing
xrn  VCCA OUTN VSS rsil w=2u l=80u                                                    ; matched to xrp
.ends clock_stage

* ------------------------------------------------------------------------------
* Encoder clock converter
* ------------------------------------------------------------------------------
* The comparators' own converter, so the encoder clock is delayed as much as
* the data it captures.
.subckt clock_converter VCCA VDDD VSS NBIAS PD INP INN OUT

* buffer, 100 uA x 4 kohm = 0.4 V
xr_bufferp  VCCA bufferp VSS    rppd w=1u l=15.3u
xr_buffern  VCCA buffern VSS    rppd w=1u l=15.3u
xq_bufferp  buffern INP buffer VSS npn13G2 selft=0
xq_buffern  bufferp INN buffer VSS npn13G2 selft=0
xm_buffer   buffer NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=2
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* emitter followers, 1.5 kohm adds 0.15 V of shift for the pmos tail
xq_followp  VCCA bufferp emitp VSS npn13G2 selft=0
xq_followm  VCCA buffern emitn VSS npn13G2 selft=0
xr_shiftp   emitp gatep VSS     rppd w=0.5u l=2.6u
xr_shiftn   emitn gaten VSS     rppd w=0.5u l=2.6u
xm_sinkp    gatep NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=2
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_sinkn    gaten NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=2
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pmos tail, one unit mirrored twice, wide for a low Vds
xm_biasref  pbias NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_biasdiode pbias pbias VCCA VCCA sg13_hv_pmos w=20u l=0.5u ng=1
+ as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_ptail    common pbias VCCA VCCA sg13_hv_pmos w=20u l=0.5u ng=1 m=2
+ as=6.8p ad=6.8p ps=40.68u pd=40.68u

* steering pair, wide for a low Vgs, fully steered by 0.4 V
xm_pairp    sinka gatep common VCCA sg13_hv_pmos w=16u l=0.45u ng=1
+ as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_pairn    sinkb gaten common VCCA sg13_hv_pmos w=16u l=0.45u ng=1
+ as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ground-referenced mirrors, 1:2 into the VDDD level
xm_diodea   sinka sinka VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm_mirrora  holdy sinka VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_diodeb   sinkb sinkb VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm_mirrorb  holdx sinkb VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u

* VDDD level, cross-coupled pull-ups weaker than the 200 uA mirror output
xm_pullx    holdx holdy VDDD VDDD sg13_lv_pmos w=1.4u l=0.3u ng=1
+ as=0.48p ad=0.48p ps=3.48u pd=3.48u
xm_pully    holdy holdx VDDD VDDD sg13_lv_pmos w=1.4u l=0.3u ng=1
+ as=0.48p ad=0.48p ps=3.48u pd=3.48u

* power-down clamp, stronger than the pull-up it may meet
xm_clamp    holdx PD VSS VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output NOR of holdx and PD
xm_norp1    norx PD VDDD VDDD   sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_norp2    OUT holdx norx VDDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_norn1    OUT holdx VSS VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_norn2    OUT PD VSS VSS      sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends clock_converter

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
.subckt clock_buffer VCCA VDDD VSS NBIAS PD CLKP CLKN
+ CKFP CKFN CKCP CKCN ENCCLK

* receiver
xrec VCCA VSS NBIAS CLKP CLKN RP RN clock_stage
cwr1 RP VSS 30f   ; wire estimate, three buffers
cwr2 RN VSS 30f   ; wire estimate, three buffers

* fine, coarse and encoder buffers
xbf  VCCA VSS NBIAS RP RN CKFP CKFN clock_cml
xbc  VCCA VSS NBIAS RP RN CKCP CKCN clock_cml
xbe  VCCA VSS NBIAS RP RN CKEP CKEN clock_stage

* spine wire estimates
cwf1 CKFP VSS 150f   ; wire estimate, spine along the fine array
cwf2 CKFN VSS 150f   ; wire estimate, spine along the fine array
cwc1 CKCP VSS 60f    ; wire estimate, six coarse comparators
cwc2 CKCN VSS 60f    ; wire estimate, six coarse comparators

* encoder clock converter
xce  VCCA VDDD VSS NBIAS PD CKEP CKEN ENCCLK clock_converter

.ends clock_buffer
