* ==============================================================================
* comparator_master.spice        Two-level CML master latch
* ==============================================================================
* Every npn13G2 carries selft=0, which removes the thermal node of the model.
* Tracks while CKP is low and latches on the rising edge of CKP - CKN. The clock
* comes from emitter followers of the clock buffer, so the clock-pair emitters
* sit one Vbe under the clock high level.

.subckt comparator_master VCCA VSS NBIAS CKP CKN INP INN OUTP OUTN

* loads, 100 uA x 3 kohm = 0.3 V swing
xr_loadp    VCCA OUTP VSS       rppd w=1u l=11.3u
xr_loadn    VCCA OUTN VSS       rppd w=1u l=11.3u

* input pair, one instance per device (four planned for matching)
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
.ends comparator_master
