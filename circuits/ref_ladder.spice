* ==============================================================================
* ref_ladder.spice        Reference ladder of 96 rppd segments
* ==============================================================================
* Tap t lies at VREFN + t x 6.25 mV; only the taps that a CDP, a coarse
* comparator or VCMO reads are ports. Each segment is its own instance so that
* every segment draws its own mismatch.

.subckt ref_ladder VREFN VREFP VSS
+ T2 T6 T10 T14 T16 T18 T22 T24 T26 T30 T34 T38 T40 T42 T46 T48 T50 T54 T56 T58 T62 T66 T70 T72 T74 T78 T80 T82 T86 T90 T94

* segments
* 260 ohm/sq x 0.6 um / 24 um plus heads gives about 9.5 ohm, so the ladder
* takes 0.65 mA and the input-dependent base currents of the reference
* devices move no tap by more than 0.1 LSB
xr0   VREFN  n1     VSS rppd w=24u l=0.6u
xr1   n1     T2     VSS rppd w=24u l=0.6u
xr2   T2     n3     VSS rppd w=24u l=0.6u
xr3   n3     n4     VSS rppd w=24u l=0.6u
xr4   n4     n5     VSS rppd w=24u l=0.6u
xr5   n5     T6     VSS rppd w=24u l=0.6u
xr6   T6     n7     VSS rppd w=24u l=0.6u
xr7   n7     n8     VSS rppd w=24u l=0.6u
xr8   n8     n9     VSS rppd w=24u l=0.6u
xr9   n9     T10    VSS rppd w=24u l=0.6u
xr10  T10    n11    VSS rppd w=24u l=0.6u
xr11  n11    n12    VSS rppd w=24u l=0.6u
xr12  n12    n13    VSS rppd w=24u l=0.6u
xr13  n13    T14    VSS rppd w=24u l=0.6u
xr14  T14    n15    VSS rppd w=24u l=0.6u
xr15  n15    T16    VSS rppd w=24u l=0.6u
xr16  T16    n17    VSS rppd w=24u l=0.6u
xr17  n17    T18    VSS rppd w=24u l=0.6u
xr18  T18    n19    VSS rppd w=24u l=0.6u
xr19  n19    n20    VSS rppd w=24u l=0.6u
xr20  n20    n21    VSS rppd w=24u l=0.6u
xr21  n21    T22    VSS rppd w=24u l=0.6u
xr22  T22    n23    VSS rppd w=24u l=0.6u
xr23  n23    T24    VSS rppd w=24u l=0.6u
xr24  T24    n25    VSS rppd w=24u l=0.6u
xr25  n25    T26    VSS rppd w=24u l=0.6u
xr26  T26    n27    VSS rppd w=24u l=0.6u
xr27  n27    n28    VSS rppd w=24u l=0.6u
xr28  n28    n29    VSS rppd w=24u l=0.6u
xr29  n29    T30    VSS rppd w=24u l=0.6u
xr30  T30    n31    VSS rppd w=24u l=0.6u
xr31  n31    n32    VSS rppd w=24u l=0.6u
xr32  n32    n33    VSS rppd w=24u l=0.6u
xr33  n33    T34    VSS rppd w=24u l=0.6u
xr34  T34    n35    VSS rppd w=24u l=0.6u
xr35  n35    n36    VSS rppd w=24u l=0.6u
xr36  n36    n37    VSS rppd w=24u l=0.6u
xr37  n37    T38    VSS rppd w=24u l=0.6u
xr38  T38    n39    VSS rppd w=24u l=0.6u
xr39  n39    T40    VSS rppd w=24u l=0.6u
xr40  T40    n41    VSS rppd w=24u l=0.6u
xr41  n41    T42    VSS rppd w=24u l=0.6u
xr42  T42    n43    VSS rppd w=24u l=0.6u
xr43  n43    n44    VSS rppd w=24u l=0.6u
xr44  n44    n45    VSS rppd w=24u l=0.6u
xr45  n45    T46    VSS rppd w=24u l=0.6u
xr46  T46    n47    VSS rppd w=24u l=0.6u
xr47  n47    T48    VSS rppd w=24u l=0.6u
xr48  T48    n49    VSS rppd w=24u l=0.6u
xr49  n49    T50    VSS rppd w=24u l=0.6u
xr50  T50    n51    VSS rppd w=24u l=0.6u
xr51  n51    n52    VSS rppd w=24u l=0.6u
xr52  n52    n53    VSS rppd w=24u l=0.6u
xr53  n53    T54    VSS rppd w=24u l=0.6u
xr54  T54    n55    VSS rppd w=24u l=0.6u
xr55  n55    T56    VSS rppd w=24u l=0.6u
xr56  T56    n57    VSS rppd w=24u l=0.6u
xr57  n57    T58    VSS rppd w=24u l=0.6u
xr58  T58    n59    VSS rppd w=24u l=0.6u
xr59  n59    n60    VSS rppd w=24u l=0.6u
xr60  n60    n61    VSS rppd w=24u l=0.6u
xr61  n61    T62    VSS rppd w=24u l=0.6u
xr62  T62    n63    VSS rppd w=24u l=0.6u
xr63  n63    n64    VSS rppd w=24u l=0.6u
xr64  n64    n65    VSS rppd w=24u l=0.6u
xr65  n65    T66    VSS rppd w=24u l=0.6u
xr66  T66    n67    VSS rppd w=24u l=0.6u
xr67  n67    n68    VSS rppd w=24u l=0.6u
xr68  n68    n69    VSS rppd w=24u l=0.6u
xr69  n69    T70    VSS rppd w=24u l=0.6u
xr70  T70    n71    VSS rppd w=24u l=0.6u
xr71  n71    T72    VSS rppd w=24u l=0.6u
xr72  T72    n73    VSS rppd w=24u l=0.6u
xr73  n73    T74    VSS rppd w=24u l=0.6u
xr74  T74    n75    VSS rppd w=24u l=0.6u
xr75  n75    n76    VSS rppd w=24u l=0.6u
xr76  n76    n77    VSS rppd w=24u l=0.6u
xr77  n77    T78    VSS rppd w=24u l=0.6u
xr78  T78    n79    VSS rppd w=24u l=0.6u
xr79  n79    T80    VSS rppd w=24u l=0.6u
xr80  T80    n81    VSS rppd w=24u l=0.6u
xr81  n81    T82    VSS rppd w=24u l=0.6u
xr82  T82    n83    VSS rppd w=24u l=0.6u
xr83  n83    n84    VSS rppd w=24u l=0.6u
xr84  n84    n85    VSS rppd w=24u l=0.6u
xr85  n85    T86    VSS rppd w=24u l=0.6u
xr86  T86    n87    VSS rppd w=24u l=0.6u
xr87  n87    n88    VSS rppd w=24u l=0.6u
xr88  n88    n89    VSS rppd w=24u l=0.6u
xr89  n89    T90    VSS rppd w=24u l=0.6u
xr90  T90    n91    VSS rppd w=24u l=0.6u
xr91  n91    n92    VSS rppd w=24u l=0.6u
xr92  n92    n93    VSS rppd w=24u l=0.6u
xr93  n93    T94    VSS rppd w=24u l=0.6u
xr94  T94    n95    VSS rppd w=24u l=0.6u
xr95  n95    VREFP  VSS rppd w=24u l=0.6u

.ends ref_ladder
