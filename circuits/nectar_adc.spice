* ==============================================================================
* nectar_adc.spice        NECTAR converter top level
* ==============================================================================
* The encoder runs in Icarus through d_cosim. A deck includes
* nectar_encoder.spice beside this file and supplies the model line that names
* the compiled design.

* ------------------------------------------------------------------------------
* Front end: ladder, folding blocks and interpolator
* ------------------------------------------------------------------------------
.subckt nectar_frontend VCCA VSS NBIAS INP INN VREFP VREFN VCMO
+ T16 T24 T40 T56 T72 T80
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15

* ladder
xlad VREFN VREFP VSS
+ T2 T6 T10 T14 T16 T18 T22 T24 T26 T30 T34 T38 T40 T42 T46 VCMO T50 T54 T56 T58 T62 T66 T70 T72 T74 T78 T80 T82 T86 T90 T94
+ ref_ladder

* folding blocks
* Folder j reads thresholds k = 4j + 2 + 16i, i = -1 to 4, from taps 16 + k
* and 80 - k; i = -1 and 4 are the dummy CDPs.
xf0  VCCA VSS NBIAS INP INN
+ T2 T94 T18 T78 T34 T62 T50 T46 T66 T30 T82 T14
+ SP2 SN2 folder
xf1  VCCA VSS NBIAS INP INN
+ T6 T90 T22 T74 T38 T58 T54 T42 T70 T26 T86 T10
+ SP6 SN6 folder
xf2  VCCA VSS NBIAS INP INN
+ T10 T86 T26 T70 T42 T54 T58 T38 T74 T22 T90 T6
+ SP10 SN10 folder
xf3  VCCA VSS NBIAS INP INN
+ T14 T82 T30 T66 T46 T50 T62 T34 T78 T18 T94 T2
+ SP14 SN14 folder

* interpolator
xint VSS
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15
+ interpolator

.ends nectar_frontend

* ------------------------------------------------------------------------------
* Analog part: everything but the encoder
* ------------------------------------------------------------------------------
.subckt nectar_analog VCCA VDDD VSS INP INN VREFP VREFN VCMO CLKP CLKN PD
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 ENCCLK

* bias
xbias  VCCA VDDD VSS PD NBIAS bias_reference

* front end
xfront VCCA VSS NBIAS INP INN VREFP VREFN VCMO
+ T16 T24 T40 T56 T72 T80
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15
+ nectar_frontend

* clock
xclk   VCCA VDDD VSS NBIAS PD CLKP CLKN CKFP CKFN CKCP CKCN ENCCLK clock_buffer

* fine comparators
xfine  VCCA VDDD VSS NBIAS PD CKFP CKFN
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ fine_array

* coarse comparators
* range at k = 0 and 64, fold centres at k = 8, 24, 40 and 56
xc0    VCCA VDDD VSS NBIAS PD INP INN T16  T80  CKCP CKCN COARSE0 coarse_comparator
xc1    VCCA VDDD VSS NBIAS PD INP INN T24  T72  CKCP CKCN COARSE1 coarse_comparator
xc2    VCCA VDDD VSS NBIAS PD INP INN T40  T56  CKCP CKCN COARSE2 coarse_comparator
xc3    VCCA VDDD VSS NBIAS PD INP INN T56  T40  CKCP CKCN COARSE3 coarse_comparator
xc4    VCCA VDDD VSS NBIAS PD INP INN T72  T24  CKCP CKCN COARSE4 coarse_comparator
xc5    VCCA VDDD VSS NBIAS PD INP INN T80  T16  CKCP CKCN COARSE5 coarse_comparator

.ends nectar_analog

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
.subckt nectar_adc VCCA VDDD VSS INP INN VREFP VREFN VCMO CLKP CLKN PD
+ D0 D1 D2 D3 D4 D5 OVR DCLK

* analog part
xanalog VCCA VDDD VSS INP INN VREFP VREFN VCMO CLKP CLKN PD
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 ENCCLK
+ nectar_analog

* encoder
xenc    VDDD VSS ENCCLK PD
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+ D0 D1 D2 D3 D4 D5 OVR DCLK nectar_encoder

.ends nectar_adc
