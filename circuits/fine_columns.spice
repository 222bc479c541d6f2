* ==============================================================================
* fine_columns.spice        Drawn columns of averaging fine comparators
* ==============================================================================
* Every npn13G2 carries selft=0, which removes the thermal node of the model.
* Self-heating stalls the solver at zero current and in the cold.

* ------------------------------------------------------------------------------
* Averaging slave latch
* ------------------------------------------------------------------------------
* Transparent while CKP is high. Three clock devices split the tail into equal
* thirds for the pairs of the lower, own and upper master, so the output takes
* the majority of the three. Holds while CKP is low.
.subckt fine_slave VCCA VSS NBIAS CKP CKN LOWP LOWN MIDP MIDN UPP UPN OUTP OUTN

* loads, 150 uA x 2.5 kohm = 0.375 V held swing, 0.125 V for a two-to-one vote
xr_loadp    VCCA OUTP VSS       rppd w=1u l=9.4u
xr_loadn    VCCA OUTN VSS       rppd w=1u l=9.4u

* voting pairs
xq_lowp     OUTN LOWP lower VSS npn13G2 selft=0
xq_lown     OUTP LOWN lower VSS npn13G2 selft=0
xq_midp     OUTN MIDP middle VSS npn13G2 selft=0
xq_midn     OUTP MIDN middle VSS npn13G2 selft=0
xq_upp      OUTN UPP  upper VSS npn13G2 selft=0
xq_upn      OUTP UPN  upper VSS npn13G2 selft=0

* neutralising devices, off, same size as the voting devices
* Each takes a voting device's master output on base and emitter and the
* opposite slave output on its collector. Its collector-base capacitance
* cancels the charge that the held outputs push back into the master when they
* collapse on the rising edge, which moved each switching level 6 mV.
xq_lowp_neutral  OUTP LOWP LOWP VSS npn13G2 selft=0
xq_lown_neutral  OUTN LOWN LOWN VSS npn13G2 selft=0
xq_midp_neutral  OUTP MIDP MIDP VSS npn13G2 selft=0
xq_midn_neutral  OUTN MIDN MIDN VSS npn13G2 selft=0
xq_upp_neutral   OUTP UPP  UPP  VSS npn13G2 selft=0
xq_upn_neutral   OUTN UPN  UPN  VSS npn13G2 selft=0

* hold pair
xq_latchp   OUTP OUTN latch VSS npn13G2 selft=0
xq_latchn   OUTN OUTP latch VSS npn13G2 selft=0

* clock devices, equal thirds by matching
xq_clklow   lower  CKP tail VSS npn13G2 selft=0
xq_clkmid   middle CKP tail VSS npn13G2 selft=0
xq_clkup    upper  CKP tail VSS npn13G2 selft=0
xq_hold     latch  CKN tail VSS npn13G2 selft=0

* tail, three units
xm_tail     tail NBIAS VSS VSS  sg13_hv_nmos w=10u l=0.5u ng=1 m=3
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends fine_slave

* ------------------------------------------------------------------------------
* Master latch of the array
* ------------------------------------------------------------------------------
* comparator_master at 300 uA into about 500 ohm, a 0.15 V swing, because
* each drawn output carries 76 to 87 fF of wiring. At 150 uA into 1 kohm the
* track time constant on the extraction left aperture_error at 0.87 to
* 0.91 LSB. The coarse comparators keep comparator_master.
.subckt fine_master VCCA VSS NBIAS CKP CKN INP INN OUTP OUTN

* loads, about 500 ohm, 0.15 V swing at 300 uA
* Take the current up rather than the load, because the drawn outputs carry
* 76 to 87 fF of wiring. At 200 uA the track gain of 1.9 let the latch pair's
* Vbe difference reach 6 mV of offset sigma (design note 40). Draw them 2 um
* wide, four times the area of w = 1 um, because the kit's draw on the
* narrow loads gave 1.3 mV of the masters' offset sigma (design note 49).
xr_loadp    VCCA OUTP VSS       rppd w=2u l=3.57u
xr_loadn    VCCA OUTN VSS       rppd w=2u l=3.57u

* input pair, four separate instances per device for the matching budget
xq_inp1     OUTN INP  track VSS npn13G2 selft=0
xq_inp2     OUTN INP  track VSS npn13G2 selft=0
xq_inp3     OUTN INP  track VSS npn13G2 selft=0
xq_inp4     OUTN INP  track VSS npn13G2 selft=0
xq_inn1     OUTP INN  track VSS npn13G2 selft=0
xq_inn2     OUTP INN  track VSS npn13G2 selft=0
xq_inn3     OUTP INN  track VSS npn13G2 selft=0
xq_inn4     OUTP INN  track VSS npn13G2 selft=0

* regeneration pair, four separate instances per device
* The kit draws one area factor per npn13G2 instance, and a single pair put
* 2.3 to 5.5 mV of offset sigma at the master's input (design note 40).
xq_latchp1  OUTP OUTN latch VSS npn13G2 selft=0
xq_latchp2  OUTP OUTN latch VSS npn13G2 selft=0
xq_latchp3  OUTP OUTN latch VSS npn13G2 selft=0
xq_latchp4  OUTP OUTN latch VSS npn13G2 selft=0
xq_latchn1  OUTN OUTP latch VSS npn13G2 selft=0
xq_latchn2  OUTN OUTP latch VSS npn13G2 selft=0
xq_latchn3  OUTN OUTP latch VSS npn13G2 selft=0
xq_latchn4  OUTN OUTP latch VSS npn13G2 selft=0

* clock pair
xq_track    track CKN tail  VSS npn13G2 selft=0
xq_hold     latch CKP tail  VSS npn13G2 selft=0

* tail, six units
xm_tail     tail NBIAS VSS VSS  sg13_hv_nmos w=10u l=0.5u ng=1 m=6
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends fine_master

* ------------------------------------------------------------------------------
* CML-to-CMOS converter of the array
* ------------------------------------------------------------------------------
* cml_converter's CML part with a VDDD level sized for the drawn wiring,
* 17 fF on LEVEL and on HOLD and 10 fF on OUT, where cml_converter took 650
* to 840 ps from the slave output to OUT. The level nmos mirrors the diode two
* to one against a pull-up 1.8 times as wide, and the output inverter is
* doubled.
.subckt fine_converter VCCA VDDD VSS NBIAS PD INP INN OUT

* CML part of cml_converter
xlevel      VCCA VSS NBIAS INP INN level cml_level

* VDDD level, pull-up 0.9 um against a mirror of twice the diode
* A narrower pull-up speeds the rising output and slows the falling one. At
* 0.75 um the falling output at slow_cold took 120 ps more.
xm_down     hold level VSS VSS  sg13_hv_nmos w=4u l=0.45u ng=2
+ as=1.36p ad=0.68p ps=8.68u pd=4.68u
xm_up       hold VSS VDDD VDDD  sg13_lv_pmos w=0.9u l=0.25u ng=1
+ as=0.31p ad=0.31p ps=2.48u pd=2.48u

* output, one register input and 10 fF of wire
xm_outp     OUT hold VDDD VDDD  sg13_lv_pmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.68p ps=8.68u pd=4.68u
xm_outn     OUT hold VSS VSS    sg13_lv_nmos w=2u l=0.13u ng=2
+ as=0.68p ad=0.34p ps=4.68u pd=2.68u
.ends fine_converter

* ------------------------------------------------------------------------------
* Comparator slice
* ------------------------------------------------------------------------------
* MASTERP/N leave the slice for the slaves on either side. LOWP/N and UPP/N
* come from the masters below and above.
.subckt fine_comparator VCCA VDDD VSS NBIAS PD CKP CKN INP INN
+ LOWP LOWN MASTERP MASTERN UPP UPN OUT
xmaster     VCCA VSS NBIAS CKP CKN INP INN MASTERP MASTERN fine_master
xslave      VCCA VSS NBIAS CKP CKN LOWP LOWN MASTERP MASTERN UPP UPN
+           slavep slaven fine_slave
xconverter  VCCA VDDD VSS NBIAS PD slavep slaven OUT fine_converter
.ends fine_comparator

* ------------------------------------------------------------------------------
* Register input, load of a dummy output
* ------------------------------------------------------------------------------
* Same load as the encoder input register sees on every real output.
.subckt fine_output_load VDDD VSS IN
xm_loadp    loadout IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_loadn    loadout IN VSS VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends fine_output_load

* ------------------------------------------------------------------------------
* Drawn columns
* ------------------------------------------------------------------------------
* Comparator p decides SP[p] - SN[p] > 0. The averaging wraps with a sign change,
* so slave 0 takes master 15 inverted and slave 15 takes master 0 inverted.
* The row is folded, so column 1 + 2k holds comparator k and column 2 + 2k
* comparator 15 - k. Each column takes the clock on its own segment of the
* spine, CKP0 to CKP17 and CKN0 to CKN17, columns 0 and 17 being the dummies.
.subckt fine_columns VCCA VDDD VSS NBIAS PD
+ CKP0 CKP1 CKP2 CKP3 CKP4 CKP5 CKP6 CKP7 CKP8 CKP9 CKP10 CKP11 CKP12 CKP13 CKP14 CKP15 CKP16 CKP17
+ CKN0 CKN1 CKN2 CKN3 CKN4 CKN5 CKN6 CKN7 CKN8 CKN9 CKN10 CKN11 CKN12 CKN13 CKN14 CKN15 CKN16 CKN17
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7
+ FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15

* comparators
x0          VCCA VDDD VSS NBIAS PD CKP1 CKN1 SP0 SN0
+           MASTER15N MASTER15P MASTER0P MASTER0N MASTER1P MASTER1N FINE0 fine_comparator
x1          VCCA VDDD VSS NBIAS PD CKP3 CKN3 SP1 SN1
+           MASTER0P MASTER0N MASTER1P MASTER1N MASTER2P MASTER2N FINE1 fine_comparator
x2          VCCA VDDD VSS NBIAS PD CKP5 CKN5 SP2 SN2
+           MASTER1P MASTER1N MASTER2P MASTER2N MASTER3P MASTER3N FINE2 fine_comparator
x3          VCCA VDDD VSS NBIAS PD CKP7 CKN7 SP3 SN3
+           MASTER2P MASTER2N MASTER3P MASTER3N MASTER4P MASTER4N FINE3 fine_comparator
x4          VCCA VDDD VSS NBIAS PD CKP9 CKN9 SP4 SN4
+           MASTER3P MASTER3N MASTER4P MASTER4N MASTER5P MASTER5N FINE4 fine_comparator
x5          VCCA VDDD VSS NBIAS PD CKP11 CKN11 SP5 SN5
+           MASTER4P MASTER4N MASTER5P MASTER5N MASTER6P MASTER6N FINE5 fine_comparator
x6          VCCA VDDD VSS NBIAS PD CKP13 CKN13 SP6 SN6
+           MASTER5P MASTER5N MASTER6P MASTER6N MASTER7P MASTER7N FINE6 fine_comparator
x7          VCCA VDDD VSS NBIAS PD CKP15 CKN15 SP7 SN7
+           MASTER6P MASTER6N MASTER7P MASTER7N MASTER8P MASTER8N FINE7 fine_comparator
x8          VCCA VDDD VSS NBIAS PD CKP16 CKN16 SP8 SN8
+           MASTER7P MASTER7N MASTER8P MASTER8N MASTER9P MASTER9N FINE8 fine_comparator
x9          VCCA VDDD VSS NBIAS PD CKP14 CKN14 SP9 SN9
+           MASTER8P MASTER8N MASTER9P MASTER9N MASTER10P MASTER10N FINE9 fine_comparator
x10         VCCA VDDD VSS NBIAS PD CKP12 CKN12 SP10 SN10
+           MASTER9P MASTER9N MASTER10P MASTER10N MASTER11P MASTER11N FINE10 fine_comparator
x11         VCCA VDDD VSS NBIAS PD CKP10 CKN10 SP11 SN11
+           MASTER10P MASTER10N MASTER11P MASTER11N MASTER12P MASTER12N FINE11 fine_comparator
x12         VCCA VDDD VSS NBIAS PD CKP8 CKN8 SP12 SN12
+           MASTER11P MASTER11N MASTER12P MASTER12N MASTER13P MASTER13N FINE12 fine_comparator
x13         VCCA VDDD VSS NBIAS PD CKP6 CKN6 SP13 SN13
+           MASTER12P MASTER12N MASTER13P MASTER13N MASTER14P MASTER14N FINE13 fine_comparator
x14         VCCA VDDD VSS NBIAS PD CKP4 CKN4 SP14 SN14
+           MASTER13P MASTER13N MASTER14P MASTER14N MASTER15P MASTER15N FINE14 fine_comparator
x15         VCCA VDDD VSS NBIAS PD CKP2 CKN2 SP15 SN15
+           MASTER14P MASTER14N MASTER15P MASTER15N MASTER0N MASTER0P FINE15 fine_comparator

* dummies, drawn but unbiased
* Every tail and bias gate of a dummy sits on VSS, so the edge comparators keep
* their surroundings without a dummy's current or its load on taps S0 and S8.
* Tie the inputs to VCCA, because the emitters of an unbiased pair float up to
* one small Vbe under its bases. At 2.75 V every npn13G2 of the dummy then
* stays under 1.1 V collector-emitter and 0.35 V base-emitter, where inputs on
* VSS reverse-bias the input pair's base-emitter junctions to 1.5 V, next to
* the 1.6 V limit.
xdummylow   VCCA VDDD VSS VSS PD CKP0 CKN0 VCCA VCCA
+           dummylowp dummylown dummylowp dummylown dummylowp dummylown dummylowout fine_comparator
xdummylowload VDDD VSS dummylowout fine_output_load
xdummyhigh  VCCA VDDD VSS VSS PD CKP17 CKN17 VCCA VCCA
+           dummyhighp dummyhighn dummyhighp dummyhighn dummyhighp dummyhighn dummyhighout fine_comparator
xdummyhighload VDDD VSS dummyhighout fine_output_load
.ends fine_columns
