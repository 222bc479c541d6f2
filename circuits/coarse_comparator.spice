* ==============================================================================
* coarse_comparator.spice        Coarse comparator with CDP preamplifier
* ==============================================================================
* Every npn13G2 carries selft=0, which removes the thermal node of the model.
* The master and converter are the fine comparator's circuits under their own
* names, so the coarse and fine decisions leave with the same delay.

* ------------------------------------------------------------------------------
* Preamplifier, one coupled differential pair
* ------------------------------------------------------------------------------
* OUTP - OUTN rises through zero where INP - INN equals REFP - REFN.
.subckt coarse_preamp VCCA VSS NBIAS INP INN REFP REFN OUTP OUTN

* input and reference pairs
xq1  OUTN INP  EA VSS npn13G2 Nx=1 selft=0   ; 0.2 mA per pair
xq2  OUTP REFP EA VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xq3  OUTP INN  EB VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xq4  OUTN REFN EB VSS npn13G2 Nx=1 selft=0   ; matched to xq1

* tails
xma  EA NBIAS VSS VSS sg13_hv_nmos w=20u l=1u m=4 as=6p ad=6p ps=40.6u pd=40.6u   ; 4 long units, 0.2 mA
xmb  EB NBIAS VSS VSS sg13_hv_nmos w=20u l=1u m=4 as=6p ad=6p ps=40.6u pd=40.6u   ; 4 long units, 0.2 mA

* loads
xrlp VCCA OUTP VSS rsil w=1u l=210u   ; 1.5 kohm, gain near 6 and the master's input level at VCCA - 0.3 V
xrln VCCA OUTN VSS rsil w=1u l=210u   ; matched to xrlp

.ends coarse_preamp

* ------------------------------------------------------------------------------
* Master latch, two-level CML
* ------------------------------------------------------------------------------
.subckt coarse_master VCCA VSS NBIAS CKP CKN INP INN OUTP OUTN

* loads, 100 uA x 3 kohm = 0.3 V swing
xr_loadp    VCCA OUTP VSS       rppd w=1u l=11.3u
xr_loadn    VCCA OUTN VSS       rppd w=1u l=11.3u

* input pair, one instance per device in this first cut (four planned for matching)
xq_inp      OUTN INP  track VSS npn13G2 selft=0
xq_inn      OUTP INN  track VSS npn13G2 selft=0

* regeneration pair
xq_latchp   OUTP OUTN latch VSS npn13G2 selft=0
xq_latchn   OUTN OUTP latch VSS npn13G2 selft=0

* clock pair
xq_track    track CKN tail  VSS npn13G2 selft=0
xq_hold     latch CKP tail  VSS npn13G2 selft=0

* tail, two units
xm_tail     tail NBIAS VSS VSS  sg13_hv_nmos w=10u l=0.5u ng=1 m=2
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends coarse_master

* ------------------------------------------------------------------------------
* Slave latch, two-level CML
* ------------------------------------------------------------------------------
* Transparent while CKP is high and holds while it is low, as the fine slave
* with one vote.
.subckt coarse_slave VCCA VSS NBIAS CKP CKN INP INN OUTP OUTN

* loads, 150 uA x 2.5 kohm = 0.375 V swing
xr_loadp    VCCA OUTP VSS       rppd w=1u l=9.4u
xr_loadn    VCCA OUTN VSS       rppd w=1u l=9.4u

* input pair
xq_inp      OUTN INP  track VSS npn13G2 selft=0
xq_inn      OUTP INN  track VSS npn13G2 selft=0

* hold pair
xq_latchp   OUTP OUTN latch VSS npn13G2 selft=0
xq_latchn   OUTN OUTP latch VSS npn13G2 selft=0

* clock pair
xq_track    track CKP tail  VSS npn13G2 selft=0
xq_hold     latch CKN tail  VSS npn13G2 selft=0

* tail, three units
xm_tail     tail NBIAS VSS VSS  sg13_hv_nmos w=10u l=0.5u ng=1 m=3
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends coarse_slave

* ------------------------------------------------------------------------------
* CML to CMOS converter
* ------------------------------------------------------------------------------
.subckt coarse_converter VCCA VDDD VSS NBIAS PD INP INN OUT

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
.ends coarse_converter

* ------------------------------------------------------------------------------
* Coarse comparator
* ------------------------------------------------------------------------------
* OUT is high when INP - INN is above REFP - REFN at the rising clock edge.
.subckt coarse_comparator VCCA VDDD VSS NBIAS PD INP INN REFP REFN CKP CKN OUT
xpre    VCCA VSS NBIAS INP INN REFP REFN prep pren coarse_preamp
xmaster VCCA VSS NBIAS CKP CKN prep pren masterp mastern coarse_master
xslave  VCCA VSS NBIAS CKP CKN masterp mastern slavep slaven coarse_slave
xconv   VCCA VDDD VSS NBIAS PD slavep slaven OUT coarse_converter

* wire estimates
cwpp    prep    VSS 10f
cwpn    pren    VSS 10f
cwmp    masterp VSS 5f
cwmn    mastern VSS 5f
cwsp    slavep  VSS 3f
cwsn    slaven  VSS 3f
.ends coarse_comparator
