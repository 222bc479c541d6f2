front end dc sweep (development)
.include $ROOT/circuits/nectar_adc.spice
vcc vcca 0 {vdd}
vrp vrefp_s 0 '{vdd}-0.1'
vrn vrefn_s 0 '{vdd}-0.7'
rrp vrefp_s vrefp 2
rrn vrefn_s vrefn 2
ib vcca nbias 50u
xmb nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u m=1 as=3p ad=3p ps=20.6u pd=20.6u
cb nbias 0 10p
vd vd 0 0
ein inp_s 0 vol='{vdd}-0.4+v(vd)/2'
eip inn_s 0 vol='{vdd}-0.4-v(vd)/2'
rinp inp_s inp 25
rinn inn_s inn 25
xfe vcca 0 nbias inp inn vrefp vrefn vcmo t16 t24 t40 t56 t72 t80 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7 sp8 sn8 sp9 sn9 sp10 sn10 sp11 sn11 sp12 sn12 sp13 sn13 sp14 sn14 sp15 sn15 nectar_frontend
.control
set num_threads=1
dc vd -0.5 0.5 0.0025
let s0 = v(sp0)-v(sn0)
let s1 = v(sp1)-v(sn1)
let s2 = v(sp2)-v(sn2)
let s3 = v(sp3)-v(sn3)
let s4 = v(sp4)-v(sn4)
let s5 = v(sp5)-v(sn5)
let s6 = v(sp6)-v(sn6)
let s7 = v(sp7)-v(sn7)
let s8 = v(sp8)-v(sn8)
let s9 = v(sp9)-v(sn9)
let s10 = v(sp10)-v(sn10)
let s11 = v(sp11)-v(sn11)
let s12 = v(sp12)-v(sn12)
let s13 = v(sp13)-v(sn13)
let s14 = v(sp14)-v(sn14)
let s15 = v(sp15)-v(sn15)
wrdata frontend_dc.txt s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 v(xfe.xf0.fp)-v(xfe.xf0.fn) v(xfe.xf0.ep)-v(xfe.xf0.en) v(xfe.xf0.ep) v(xfe.xf0.fp) v(xfe.xf0.sa) v(nbias) v(xfe.xf0.cas)
.endc
.end
