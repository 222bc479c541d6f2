* ==============================================================================
* coarse_comparator.spice        Coarse comparator with CDP preamplifier
* ==============================================================================
* Every npn13G2 carries selft=0, which removes the thermal node of the model.
* The master latch and converter are the fine comparator's leaf cells, so the
* coarse and fine decisions leave with the same delay.

* ------------------------------------------------------------------------------
* Preamplifier, one coupled differential pair
* ------------------------------------------------------------------------------
* OUTP - OUTN rises through zero where INP - INN equals REFP - REFN.
.subckt coarse_preamp VCCA VSS NBIAS INP INN REFP REFN OUTP OUTN

* input and reference pairs, four separate instances per device for matching
xq1a  OUTN INP  EA VSS npn13G2 Nx=1 selft=0   ; 0.2 mA per pair, 50 uA per instance
xq1b  OUTN INP  EA VSS npn13G2 Nx=1 selft=0
xq1c  OUTN INP  EA VSS npn13G2 Nx=1 selft=0
xq1d  OUTN INP  EA VSS npn13G2 Nx=1 selft=0
xq2a  OUTP REFP EA VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xq2b  OUTP REFP EA VSS npn13G2 Nx=1 selft=0
xq2c  OUTP REFP EA VSS npn13G2 Nx=1 selft=0
xq2d  OUTP REFP EA VSS npn13G2 Nx=1 selft=0
xq3a  OUTP INN  EB VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xq3b  OUTP INN  EB VSS npn13G2 Nx=1 selft=0
xq3c  OUTP INN  EB VSS npn13G2 Nx=1 selft=0
xq3d  OUTP INN  EB VSS npn13G2 Nx=1 selft=0
xq4a  OUTN REFN EB VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xq4b  OUTN REFN EB VSS npn13G2 Nx=1 selft=0
xq4c  OUTN REFN EB VSS npn13G2 Nx=1 selft=0
xq4d  OUTN REFN EB VSS npn13G2 Nx=1 selft=0

* tails
xma  EA NBIAS VSS VSS sg13_hv_nmos w=20u l=1u m=4 as=6p ad=6p ps=40.6u pd=40.6u   ; 4 long units, 0.2 mA
xmb  EB NBIAS VSS VSS sg13_hv_nmos w=20u l=1u m=4 as=6p ad=6p ps=40.6u pd=40.6u   ; 4 long units, 0.2 mA

* loads
xrlp VCCA OUTP VSS rsil w=1u l=210u   ; 1.5 kohm, gain near 6 and the master's input level at VCCA - 0.3 V
xrln VCCA OUTN VSS rsil w=1u l=210u   ; matched to xrlp

.ends coarse_preamp

* ------------------------------------------------------------------------------
* Slave latch, two-level CML
* ------------------------------------------------------------------------------
* Transparent while CKP is high and holds while it is low, as the fine slave
* with one vote.
.subckt coarse_slave VCCA VSS NBIAS CKP CKN INP INN OUTP OUTN

* loads, 150 uA x 2.5 kohm = 0.375 V swing, as the fine slave for the shared converter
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

* tail, three units, as the fine slave
xm_tail     tail NBIAS VSS VSS  sg13_hv_nmos w=10u l=0.5u ng=1 m=3
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends coarse_slave

* ------------------------------------------------------------------------------
* Coarse comparator
* ------------------------------------------------------------------------------
* OUT is high when INP - INN is above REFP - REFN at the rising clock edge.
.subckt coarse_comparator VCCA VDDD VSS NBIAS PD INP INN REFP REFN CKP CKN OUT
xpre    VCCA VSS NBIAS INP INN REFP REFN prep pren coarse_preamp
xmaster VCCA VSS NBIAS CKP CKN prep pren masterp mastern comparator_master
xslave  VCCA VSS NBIAS CKP CKN masterp mastern slavep slaven coarse_slave
xconv   VCCA VDDD VSS NBIAS PD slavep slaven OUT cml_converter

* wire estimates
cwpp    prep    VSS 10f
cwpn    pren    VSS 10f
cwmp    masterp VSS 5f
cwmn    mastern VSS 5f
cwsp    slavep  VSS 3f
cwsn    slaven  VSS 3f
.ends coarse_comparator
