* ==============================================================================
* cml_converter.spice        CML to CMOS converter into VDDD
* ==============================================================================
* OUT is high when INP is above INN, and is held low while PD is high. A
* two-to-one vote leaves only a third of the slave swing, so a buffer restores
* full swing before the pmos pair, which cannot steer fully on 0.13 V. The
* fine and coarse comparators and the encoder clock use this one cell, so the
* encoder clock is delayed as much as the data it captures.

.subckt cml_converter VCCA VDDD VSS NBIAS PD INP INN OUT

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
.ends cml_converter
