* ==============================================================================
* bias_reference.spice        Delta-Vbe bias reference with wake boost
* ==============================================================================
* Every npn13G2 carries selft=0, which removes its thermal node. MOS junctions
* use a 0.3 um diffusion length (as = 0.3u * w, ps = 2 * (w + 0.3u)).

* ------------------------------------------------------------------------------
* Reference with the mirror gate brought out
* ------------------------------------------------------------------------------
* PGATE is the gate line of the PMOS mirror and MGATE the gate of the mirror
* device that closes the self-bias loop. bias_reference ties them together;
* the loop bench opens them with an inductor.
.subckt bias_reference_loop VCCA VDDD VSS PD NBIAS PGATE MGATE

* ---- delta-Vbe core ----------------------------------------------------------
* Both branches run 50 uA. Q1 is one instance and Q2 eight separate instances,
* so the area ratio holds under mismatch and I = VT ln(8) / R.
xm3   PGATE PGATE VCCA VCCA sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u   ; mirror diode, short for a fast gate line
xm4   VB    MGATE VCCA VCCA sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u   ; matched to xm3

xq1   VB VB VSS VSS npn13G2 Nx=1 selft=0                                           ; 1x, diode
xq2a  QC VB EQ  VSS npn13G2 Nx=1 selft=0                                           ; 8x, one of eight
xq2b  QC VB EQ  VSS npn13G2 Nx=1 selft=0
xq2c  QC VB EQ  VSS npn13G2 Nx=1 selft=0
xq2d  QC VB EQ  VSS npn13G2 Nx=1 selft=0
xq2e  QC VB EQ  VSS npn13G2 Nx=1 selft=0
xq2f  QC VB EQ  VSS npn13G2 Nx=1 selft=0
xq2g  QC VB EQ  VSS npn13G2 Nx=1 selft=0
xq2h  QC VB EQ  VSS npn13G2 Nx=1 selft=0

* Its 3100 ppm/K nearly cancels the PTAT rise of VT ln(8).
xr1a  EQ  ER1 VSS rsil w=1u l=42.5u                                                  ; delta-Vbe resistor, 1.07 kohm in four
xr1b  ER1 ER2 VSS rsil w=1u l=42.5u
xr1c  ER2 ER3 VSS rsil w=1u l=42.5u
xr1d  ER3 VSS VSS rsil w=1u l=42.5u

* Drop 0.4 V ahead of Q2, so its Vce stays under 1.4 V at 2.75 V and its
* Vbc under 0.3 V at 2.25 V. rppd keeps the drop flat over temperature.
xrd   QS QC VSS rppd w=0.5u l=15u                                                  ; 8 kohm collector drop

* Open the drop and ground Q2's collector in power-down. With PGATE at VCCA
* and the bases at VSS, Q2 would otherwise hold all of VCCA across its
* collector and emitter.
* The series switch sits in its own n-well on PGATE. With its body on VCCA the
* 0.94 V of reverse body bias left it 0.3 V of overdrive at ss, 2.25 V, -40 C,
* and it dropped 1.1 V and starved the core to 18 uA.
xmq1  QS    PDH   PGATE PGATE sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u    ; series switch, under 2 kohm on
xmq2  QC    PDH   VSS   VSS  sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u     ; collector to VSS

* ---- mirror outputs ----------------------------------------------------------
xm5   NBIAS PGATE VCCA VCCA sg13_hv_pmos w=10u l=0.5u m=12 as=3p ad=3p ps=20.6u pd=20.6u   ; 600 uA into the master
xm6   NREP  PGATE VCCA VCCA sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u        ; 50 uA into the replica

* ---- bias master -------------------------------------------------------------
xmn1  NBIAS NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=12 as=3p ad=3p ps=20.6u pd=20.6u     ; 12 unit tails, diode
xmn2  NREP  NREP  VSS VSS sg13_hv_nmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u          ; one unit, boost reference

* ---- start-up ----------------------------------------------------------------
* KICK rests at VCCA until the replica carries about 10 uA, and pulls the mirror
* gate down meanwhile. PDHB opens the kick path in power-down, where KICK
* stays high with no current. About 5 uA is static while the core runs.
xms1  KICK  VSS   VCCA VCCA sg13_hv_pmos w=0.5u l=5u as=0.15p ad=0.15p ps=1.6u pd=1.6u    ; weak pull-up, about 5 uA
xms2  KICK  NREP  VSS  VSS  sg13_hv_nmos w=10u  l=1u as=3p ad=3p ps=20.6u pd=20.6u         ; half a unit, core running sense
xms3  PGATE KICK  KS   VSS  sg13_hv_nmos w=1u   l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u       ; kick current
xms4  KS    PDHB  VSS  VSS  sg13_hv_nmos w=2u   l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u     ; open in power-down

* ---- power-down --------------------------------------------------------------
xmp1  PGATE PDHB  VCCA VCCA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; mirror off
xmp2  MGATE PDHB  VCCA VCCA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; loop side too, when opened
xmp3  VB    PDH   VSS  VSS  sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; core bases low
xmp4  NBIAS PDH   VSS  VSS  sg13_hv_nmos w=20u l=0.5u as=6p ad=6p ps=40.6u pd=40.6u       ; bias line to VSS
xmp5  NREP  PDH   VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u      ; replica to VSS

* ---- PD level shifter --------------------------------------------------------
xli1  PDB  PD   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xli2  PDB  PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* The pull-downs see only VDDD on their gates, so they outsize the latch PMOS.
xla1  LA   PD   VSS  VSS  sg13_hv_nmos w=5u   l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xla2  LB   PDB  VSS  VSS  sg13_hv_nmos w=5u   l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xla3  LA   LB   VCCA VCCA sg13_hv_pmos w=0.5u l=1u   as=0.15p ad=0.15p ps=1.6u pd=1.6u
xla4  LB   LA   VCCA VCCA sg13_hv_pmos w=0.5u l=1u   as=0.15p ad=0.15p ps=1.6u pd=1.6u

xlb1  PDH  LA   VCCA VCCA sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlb2  PDH  LA   VSS  VSS  sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb3  PDHB PDH  VCCA VCCA sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlb4  PDHB PDH  VSS  VSS  sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ---- wake one-shot -----------------------------------------------------------
* TIMER is held at VSS in power-down and charges through the rppd once PD is
* released. BOOST is high while both PDH and TIMER are low, which also covers
* a supply ramp with PD low. Nothing conducts once TIMER has reached VCCA.
xot1  TCH   PDH   VCCA VCCA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xot2  TCH   TIMER VSS  rppd w=0.5u l=60u                                            ; 31 kohm timing resistor
xot3  TIMER PDH   VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xot4  VSS   TIMER VSS  VSS  sg13_hv_nmos w=15u l=15u as=4.5p ad=4.5p ps=30.6u pd=30.6u ; timing capacitor, about 0.9 pF

xon1  NORX   PDH   VCCA VCCA sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xon2  WAKE   TIMER NORX VCCA sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xon3  WAKE   PDH   VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xon4  WAKE   TIMER VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

xob1  BOOSTB WAKE   VCCA VCCA sg13_hv_pmos w=8u  l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xob2  BOOSTB WAKE   VSS  VSS  sg13_hv_nmos w=4u  l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xob3  BOOST  BOOSTB VCCA VCCA sg13_hv_pmos w=16u l=0.5u as=4.8p ad=4.8p ps=32.6u pd=32.6u
xob4  BOOST  BOOSTB VSS  VSS  sg13_hv_nmos w=8u  l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* BOOSTD trails BOOST by two stages, so the replica switches open before the
* boost mirror is cut.
xod1  BOOSTX BOOST  VCCA VCCA sg13_hv_pmos w=4u  l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xod2  BOOSTX BOOST  VSS  VSS  sg13_hv_nmos w=2u  l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xod3  BOOSTD BOOSTX VCCA VCCA sg13_hv_pmos w=8u  l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xod4  BOOSTD BOOSTX VSS  VSS  sg13_hv_nmos w=4u  l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* ---- wake boost --------------------------------------------------------------
* While BOOST is high, 100 replica units join the master on NBIAS, and a mirror
* fed from the replica reference delivers their current into their drains. The
* line settles at its final level through 1 / (112 gm), and the drain switch
* carries only the difference. Gate and drain leave the line together, so the
* replica's later discharge does not couple into NBIAS. The master then holds
* the line alone, and every branch is off once BOOSTD falls.
xbx1  XD    NREP   VSS   VSS  sg13_hv_nmos w=10u l=0.5u m=20 as=3p ad=3p ps=20.6u pd=20.6u   ; 20 units, 1 mA
xbx2  PB    BOOSTD XD    VSS  sg13_hv_nmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u       ; enable
xbp1  PB    PB     VCCA  VCCA sg13_hv_pmos w=10u l=0.5u m=20 as=3p ad=3p ps=20.6u pd=20.6u   ; boost mirror diode
xbp2  PB    BOOSTD VCCA  VCCA sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u        ; holds the mirror off

* 88 rather than 100 outputs, because the output runs at 0.6 V more Vsd than
* the mirror diode and short-channel output conductance adds 13 percent.
xbp3  RD    PB     VCCA  VCCA sg13_hv_pmos w=10u l=0.5u m=94 as=3p ad=3p ps=20.6u pd=20.6u   ; 4.4 mA boost
xbr1  RD    RG     VSS   VSS  sg13_hv_nmos w=10u l=0.5u m=100 as=3p ad=3p ps=20.6u pd=20.6u  ; 100 replica units
xbr2  NBIAS BOOST  RD    VSS  sg13_hv_nmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u      ; drain switch
xbr3  NBIAS BOOST  RG    VSS  sg13_hv_nmos w=20u l=0.5u as=6p ad=6p ps=40.6u pd=40.6u        ; gate switch
xbr4  RG    BOOSTX VSS   VSS  sg13_hv_nmos w=1u  l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u      ; replica off

* ---- wire estimates ----------------------------------------------------------
cw1   PGATE VSS 20f                                                                 ; wire estimate
cw2   VB    VSS 10f                                                                 ; wire estimate
cw3   NBIAS VSS 50f                                                                 ; wire estimate, inside the block

.ends bias_reference_loop

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
.subckt bias_reference VCCA VDDD VSS PD NBIAS
xcore VCCA VDDD VSS PD NBIAS PGATE PGATE bias_reference_loop
.ends bias_reference
