* ==============================================================================
* clock_buffer.spice        Clock receiver, CML buffers and encoder clock
* ==============================================================================
* Every npn13G2 carries selft=0, which removes its thermal node.

* ------------------------------------------------------------------------------
* CML buffer with emitter-follower outputs
* ------------------------------------------------------------------------------
* Outputs sit at VCCA - 0.85 V (high) and VCCA - 1.15 V (low), the clock level
* of the comparators' lower pairs. SINK is the count of unit tails under each
* follower, scaled with the spine it drives.
.subckt clock_cml VCCA VSS NBIAS INP INN OUTP OUTN sink=30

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
xmfp OUTP NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m={sink} as=3p ad=3p ps=20.6u pd=20.6u   ; 50 uA a unit sets the falling slew
xmfn OUTN NBIAS VSS VSS sg13_hv_nmos w=10u l=0.5u m={sink} as=3p ad=3p ps=20.6u pd=20.6u   ; matched to xmfp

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
* Clock buffer
* ------------------------------------------------------------------------------
.subckt clock_buffer VCCA VDDD VSS NBIAS PD CLKP CLKN
+ CKFP CKFN CKCP CKCN ENCCLK

* receiver
xrec VCCA VSS NBIAS CLKP CLKN RP RN clock_stage
cwr1 RP VSS 30f   ; wire estimate, three buffers
cwr2 RN VSS 30f   ; wire estimate, three buffers

* fine, coarse and encoder buffers
* The fine followers sink 1.5 mA each into the drawn spine, about 1.6 pF with
* its clock devices, and its far column falls from 80 to 20 percent in 155
* to 162 ps. At 2.25 mA the fall took 120 ps and the capture margin did not
* grow, because the followers' higher Vbe lowered the clock levels. The
* coarse spine carries six comparators and 60 fF, so a third of the follower
* current gives it a faster fall than the fine spine's.
xbf  VCCA VSS NBIAS RP RN CKFP CKFN clock_cml sink=30
xbc  VCCA VSS NBIAS RP RN CKCP CKCN clock_cml sink=10
xbe  VCCA VSS NBIAS RP RN CKEP CKEN clock_stage

* coarse spine wire estimates
* The fine spine is drawn and comes with the extraction of the fine columns.
cwc1 CKCP VSS 60f    ; wire estimate, six coarse comparators
cwc2 CKCN VSS 60f    ; wire estimate, six coarse comparators

* encoder clock converter
xce  VCCA VDDD VSS NBIAS PD CKEP CKEN ENCCLK cml_converter

.ends clock_buffer
