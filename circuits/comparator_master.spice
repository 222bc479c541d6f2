* ==============================================================================
* comparator_master.spice        Two-level CML master latch
* ==============================================================================
* Every npn13G2 carries selft=0, which removes the thermal node of the model.
* Tracks while CKP is low and latches on the rising edge of CKP - CKN. The clock
* comes from emitter followers of the clock buffer, so the clock-pair emitters
* sit one Vbe under the clock high level. The coarse comparators use this
* cell, and the fine array takes fine_master, sized for its drawn wiring.

.subckt comparator_master VCCA VSS NBIAS CKP CKN INP INN OUTP OUTN

* loads, 150 uA x 1 kohm = 0.15 V swing
* Run at 1 kohm, so that the drawn outputs with about 60 fF of wiring recover
* from the last decision within the track half. At 2 kohm the recovery time
* constant on the extraction was 300 ps and left 3 mV of hysteresis.
xr_loadp    VCCA OUTP VSS       rppd w=1u l=3.58u
xr_loadn    VCCA OUTN VSS       rppd w=1u l=3.58u

* input pair, four separate instances per device for the matching budget
xq_inp1     OUTN INP  track VSS npn13G2 selft=0
xq_inp2     OUTN INP  track VSS npn13G2 selft=0
xq_inp3     OUTN INP  track VSS npn13G2 selft=0
xq_inp4     OUTN INP  track VSS npn13G2 selft=0
xq_inn1     OUTP INN  track VSS npn13G2 selft=0
xq_inn2     OUTP INN  track VSS npn13G2 selft=0
xq_inn3     OUTP INN  track VSS npn13G2 selft=0
xq_inn4     OUTP INN  track VSS npn13G2 selft=0

* regeneration pair
xq_latchp   OUTP OUTN latch VSS npn13G2 selft=0
xq_latchn   OUTN OUTP latch VSS npn13G2 selft=0

* clock pair
xq_track    track CKN tail  VSS npn13G2 selft=0
xq_hold     latch CKP tail  VSS npn13G2 selft=0

* tail, three units
xm_tail     tail NBIAS VSS VSS  sg13_hv_nmos w=10u l=0.5u ng=1 m=3
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends comparator_master
