* ==============================================================================
* interpolator.spice        Resistive interpolator ring, by four
* ==============================================================================
* The ring runs FB0P, FB1P, FB2P, FB3P, FB0N, FB1N, FB2N, FB3N and back to FB0P
* with four equal segments between neighbours. Folder j drives SP(4j+2) and
* SN(4j+2). Signal p is ring node p - 2 against the node opposite it. S0 and S1
* lie between FB3 and inverted FB0, where the ring has crossed to the other
* side, so they are taken with their sides swapped and every S rises through
* zero in the even folds.

.subckt interpolator VSS
+ SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7
+ SP8 SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15

* ring segments
* 45 ohm each, so 180 ohm between neighbouring folders. Every tap carries a
* master's track input of about 50 fF, and the ring's RC to the interpolated
* taps made them 8 to 14 ps later than the folder taps at 90 ohm. Halving the
* segments halves that and costs a quarter of the tap swing.
xr0   SP2   SP3   VSS rppd w=12u l=1.8u
xr1   SP3   SP4   VSS rppd w=12u l=1.8u
xr2   SP4   SP5   VSS rppd w=12u l=1.8u
xr3   SP5   SP6   VSS rppd w=12u l=1.8u
xr4   SP6   SP7   VSS rppd w=12u l=1.8u
xr5   SP7   SP8   VSS rppd w=12u l=1.8u
xr6   SP8   SP9   VSS rppd w=12u l=1.8u
xr7   SP9   SP10  VSS rppd w=12u l=1.8u
xr8   SP10  SP11  VSS rppd w=12u l=1.8u
xr9   SP11  SP12  VSS rppd w=12u l=1.8u
xr10  SP12  SP13  VSS rppd w=12u l=1.8u
xr11  SP13  SP14  VSS rppd w=12u l=1.8u
xr12  SP14  SP15  VSS rppd w=12u l=1.8u
xr13  SP15  SN0   VSS rppd w=12u l=1.8u
xr14  SN0   SN1   VSS rppd w=12u l=1.8u
xr15  SN1   SN2   VSS rppd w=12u l=1.8u
xr16  SN2   SN3   VSS rppd w=12u l=1.8u
xr17  SN3   SN4   VSS rppd w=12u l=1.8u
xr18  SN4   SN5   VSS rppd w=12u l=1.8u
xr19  SN5   SN6   VSS rppd w=12u l=1.8u
xr20  SN6   SN7   VSS rppd w=12u l=1.8u
xr21  SN7   SN8   VSS rppd w=12u l=1.8u
xr22  SN8   SN9   VSS rppd w=12u l=1.8u
xr23  SN9   SN10  VSS rppd w=12u l=1.8u
xr24  SN10  SN11  VSS rppd w=12u l=1.8u
xr25  SN11  SN12  VSS rppd w=12u l=1.8u
xr26  SN12  SN13  VSS rppd w=12u l=1.8u
xr27  SN13  SN14  VSS rppd w=12u l=1.8u
xr28  SN14  SN15  VSS rppd w=12u l=1.8u
xr29  SN15  SP0   VSS rppd w=12u l=1.8u
xr30  SP0   SP1   VSS rppd w=12u l=1.8u
xr31  SP1   SP2   VSS rppd w=12u l=1.8u

* wire estimates
cwp0   SP0   VSS 15f
cwn0   SN0   VSS 15f
cwp1   SP1   VSS 15f
cwn1   SN1   VSS 15f
cwp2   SP2   VSS 15f
cwn2   SN2   VSS 15f
cwp3   SP3   VSS 15f
cwn3   SN3   VSS 15f
cwp4   SP4   VSS 15f
cwn4   SN4   VSS 15f
cwp5   SP5   VSS 15f
cwn5   SN5   VSS 15f
cwp6   SP6   VSS 15f
cwn6   SN6   VSS 15f
cwp7   SP7   VSS 15f
cwn7   SN7   VSS 15f
cwp8   SP8   VSS 15f
cwn8   SN8   VSS 15f
cwp9   SP9   VSS 15f
cwn9   SN9   VSS 15f
cwp10  SP10  VSS 15f
cwn10  SN10  VSS 15f
cwp11  SP11  VSS 15f
cwn11  SN11  VSS 15f
cwp12  SP12  VSS 15f
cwn12  SN12  VSS 15f
cwp13  SP13  VSS 15f
cwn13  SN13  VSS 15f
cwp14  SP14  VSS 15f
cwn14  SN14  VSS 15f
cwp15  SP15  VSS 15f
cwn15  SN15  VSS 15f

.ends interpolator
