* ==============================================================================
* folder.spice        Folding block with dummy CDPs and post-amplifier
* ==============================================================================
* Every npn13G2 carries selft=0, which removes its thermal node. Each matched
* npn13G2 is built from separate parallel instances, four per CDP device and
* eight per emitter-follower and post-amplifier input device, because the kit
* draws one area mismatch per instance and copies made with m share it.

* ------------------------------------------------------------------------------
* Coupled differential pair
* ------------------------------------------------------------------------------
* OUTA takes current as INP - INN rises past REFP - REFN.
.subckt folder_cdp OUTA OUTB INP INN REFP REFN NBIAS VSS

* input and reference pairs, four instances per device
xq1a   OUTA INP  EA  VSS npn13G2 Nx=1 selft=0   ; 0.3 mA per pair, 75 uA per instance
xq1b   OUTA INP  EA  VSS npn13G2 Nx=1 selft=0
xq1c   OUTA INP  EA  VSS npn13G2 Nx=1 selft=0
xq1d   OUTA INP  EA  VSS npn13G2 Nx=1 selft=0
xq2a   OUTB REFP EA  VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xq2b   OUTB REFP EA  VSS npn13G2 Nx=1 selft=0
xq2c   OUTB REFP EA  VSS npn13G2 Nx=1 selft=0
xq2d   OUTB REFP EA  VSS npn13G2 Nx=1 selft=0
xq3a   OUTB INN  EB  VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xq3b   OUTB INN  EB  VSS npn13G2 Nx=1 selft=0
xq3c   OUTB INN  EB  VSS npn13G2 Nx=1 selft=0
xq3d   OUTB INN  EB  VSS npn13G2 Nx=1 selft=0
xq4a   OUTA REFN EB  VSS npn13G2 Nx=1 selft=0   ; matched to xq1
xq4b   OUTA REFN EB  VSS npn13G2 Nx=1 selft=0
xq4c   OUTA REFN EB  VSS npn13G2 Nx=1 selft=0
xq4d   OUTA REFN EB  VSS npn13G2 Nx=1 selft=0

* tails
* The tail node follows the higher base by 0.4 V across the input range. A unit
* of twice the length halves the output conductance for the same W/L, so the
* saturated CDPs of a fold keep their current within 2 percent.
xma  EA NBIAS VSS VSS sg13_hv_nmos w=20u l=1u m=6 as=6p ad=6p ps=40.6u pd=40.6u   ; 6 long units, 0.3 mA
xmb  EB NBIAS VSS VSS sg13_hv_nmos w=20u l=1u m=6 as=6p ad=6p ps=40.6u pd=40.6u   ; 6 long units, 0.3 mA

.ends folder_cdp

* ------------------------------------------------------------------------------
* Folding block
* ------------------------------------------------------------------------------
* R0 and R5 are the dummy CDPs 16 LSB beyond each end; R1 to R4 are the four
* folding CDPs. Polarity alternates, so OUTP - OUTN rises through zero at R1
* and R3 and falls at R0, R2, R4.
.subckt folder VCCA VSS NBIAS INP INN
+ R0P R0N R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N
+ OUTP OUTN

* CDPs
xc0  FP FN INP INN R0P R0N NBIAS VSS folder_cdp
xc1  FN FP INP INN R1P R1N NBIAS VSS folder_cdp
xc2  FP FN INP INN R2P R2N NBIAS VSS folder_cdp
xc3  FN FP INP INN R3P R3N NBIAS VSS folder_cdp
xc4  FP FN INP INN R4P R4N NBIAS VSS folder_cdp
xc5  FN FP INP INN R5P R5N NBIAS VSS folder_cdp

* centring current
* Six alternating CDPs leave FN one saturated CDP light on every other fold.
* Two always-on npn with CDP tails from CAS supply it, so the tail level and the
* collector current match a saturated CDP. A plain HV NMOS on FN gave 15 percent
* more from its high Vds and moved every crossing by 2 LSB. Each is four
* instances as a CDP half, so that its Vbe and tail level match.
xqcaa  FN   CAS  ECA VSS npn13G2 Nx=1 selft=0   ; as a CDP half
xqcab  FN   CAS  ECA VSS npn13G2 Nx=1 selft=0
xqcac  FN   CAS  ECA VSS npn13G2 Nx=1 selft=0
xqcad  FN   CAS  ECA VSS npn13G2 Nx=1 selft=0
xqcba  FN   CAS  ECB VSS npn13G2 Nx=1 selft=0   ; as a CDP half
xqcbb  FN   CAS  ECB VSS npn13G2 Nx=1 selft=0
xqcbc  FN   CAS  ECB VSS npn13G2 Nx=1 selft=0
xqcbd  FN   CAS  ECB VSS npn13G2 Nx=1 selft=0
xmca ECA NBIAS VSS VSS sg13_hv_nmos w=20u l=1u m=6 as=6p ad=6p ps=40.6u pd=40.6u     ; as the CDP tails
xmcb ECB NBIAS VSS VSS sg13_hv_nmos w=20u l=1u m=6 as=6p ad=6p ps=40.6u pd=40.6u     ; as the CDP tails

* folder loads
xrlp VCCA FP VSS rsil w=2u l=24u    ; 90 ohm, 0.2 V drop at 2.1 mA, the EF stack allows no more
xrln VCCA FN VSS rsil w=2u l=24u    ; matched to xrlp
cwfp FP VSS 40f                     ; wire estimate, six collectors
cwfn FN VSS 40f                     ; wire estimate, six collectors

* emitter followers, eight instances per device
xqfpa  VCCA FP   EP  VSS npn13G2 Nx=1 selft=0   ; 0.6 mA, 75 uA per instance
xqfpb  VCCA FP   EP  VSS npn13G2 Nx=1 selft=0
xqfpc  VCCA FP   EP  VSS npn13G2 Nx=1 selft=0
xqfpd  VCCA FP   EP  VSS npn13G2 Nx=1 selft=0
xqfpe  VCCA FP   EP  VSS npn13G2 Nx=1 selft=0
xqfpf  VCCA FP   EP  VSS npn13G2 Nx=1 selft=0
xqfpg  VCCA FP   EP  VSS npn13G2 Nx=1 selft=0
xqfph  VCCA FP   EP  VSS npn13G2 Nx=1 selft=0
xqfna  VCCA FN   EN  VSS npn13G2 Nx=1 selft=0   ; matched to xqfp
xqfnb  VCCA FN   EN  VSS npn13G2 Nx=1 selft=0
xqfnc  VCCA FN   EN  VSS npn13G2 Nx=1 selft=0
xqfnd  VCCA FN   EN  VSS npn13G2 Nx=1 selft=0
xqfne  VCCA FN   EN  VSS npn13G2 Nx=1 selft=0
xqfnf  VCCA FN   EN  VSS npn13G2 Nx=1 selft=0
xqfng  VCCA FN   EN  VSS npn13G2 Nx=1 selft=0
xqfnh  VCCA FN   EN  VSS npn13G2 Nx=1 selft=0
xmfp EP NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=12 as=3p ad=3p ps=20.6u pd=20.6u   ; 12 units, 0.6 mA
xmfn EN NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=12 as=3p ad=3p ps=20.6u pd=20.6u   ; 12 units, 0.6 mA

* post-amplifier input pair, eight instances per device
* Current and load are scaled by three against the first cut, for the same
* level at a third of the output impedance, because the ring with the masters'
* track inputs sets the largest time constant of the front end. The pair is
* not degenerated. Each master's offset weighs against the taps' slope, which
* the bare pair raises from 13.7 to 18.9 mV per LSB at typical, with the same
* DC linearity at all three corners (design note 35).
xqapa  CA   EP   S   VSS npn13G2 Nx=1 selft=0   ; 0.9 mA per side, 112 uA per instance
xqapb  CA   EP   S   VSS npn13G2 Nx=1 selft=0
xqapc  CA   EP   S   VSS npn13G2 Nx=1 selft=0
xqapd  CA   EP   S   VSS npn13G2 Nx=1 selft=0
xqape  CA   EP   S   VSS npn13G2 Nx=1 selft=0
xqapf  CA   EP   S   VSS npn13G2 Nx=1 selft=0
xqapg  CA   EP   S   VSS npn13G2 Nx=1 selft=0
xqaph  CA   EP   S   VSS npn13G2 Nx=1 selft=0
xqana  CB   EN   S   VSS npn13G2 Nx=1 selft=0   ; matched to xqap
xqanb  CB   EN   S   VSS npn13G2 Nx=1 selft=0
xqanc  CB   EN   S   VSS npn13G2 Nx=1 selft=0
xqand  CB   EN   S   VSS npn13G2 Nx=1 selft=0
xqane  CB   EN   S   VSS npn13G2 Nx=1 selft=0
xqanf  CB   EN   S   VSS npn13G2 Nx=1 selft=0
xqang  CB   EN   S   VSS npn13G2 Nx=1 selft=0
xqanh  CB   EN   S   VSS npn13G2 Nx=1 selft=0
xmsa S  NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=18 as=3p ad=3p ps=20.6u pd=20.6u   ; 18 units, 0.9 mA
xmsb S  NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=18 as=3p ad=3p ps=20.6u pd=20.6u   ; 18 units, 0.9 mA

* cascodes
* The input pair's emitter sits two Vbe below VCCA, so without the cascode its
* Vce would reach 1.9 V at 2.75 V and -40 C.
* Three instances share the 0.9 mA, 0.3 mA each as in the first cut.
xqcpa OUTN CAS CA VSS npn13G2 Nx=1 selft=0   ; cascode of xqap
xqcpb OUTN CAS CA VSS npn13G2 Nx=1 selft=0
xqcpc OUTN CAS CA VSS npn13G2 Nx=1 selft=0
xqcna OUTP CAS CB VSS npn13G2 Nx=1 selft=0   ; cascode of xqan
xqcnb OUTP CAS CB VSS npn13G2 Nx=1 selft=0
xqcnc OUTP CAS CB VSS npn13G2 Nx=1 selft=0

* cascode bias
xrcs VCCA CAS VSS rppd w=1u l=30u                                                      ; 8 kohm, CAS at VCCA - 0.4 V
xmcs CAS NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m=1 as=3p ad=3p ps=20.6u pd=20.6u    ; 1 unit, 50 uA

* post-amplifier loads
xrop VCCA OUTP VSS rsil w=1.5u l=70u    ; 333 ohm, 0.3 V drop sets the interpolator at VCCA - 0.3 V
xron VCCA OUTN VSS rsil w=1.5u l=70u    ; matched to xrop
cwop OUTP VSS 30f                     ; wire estimate, run to the interpolator
cwon OUTN VSS 30f                     ; wire estimate, run to the interpolator

.ends folder
