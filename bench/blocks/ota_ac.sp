* ota open-loop gain and common-mode loop
.include ../../ip/ota.spice

* supplies and bias
VDDA vdda 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
IB1 vdda ib1 10u
IB2 vdda ib2 10u
IB3 vdda ib3 10u

* open loop at three input common modes, dc servo on the differential output only
XA ina inb oa ob vcm ib1 vdda 0 ota
EAD fda 0 ob oa 1
LAD fda fa 1g
RAD fa 0 1
EAP inae 0 fa 0 0.5
EAN inbe 0 fa 0 -0.5
VAP ina inae dc 0.85 ac 0.5
VAN inb inbe dc 0.85 ac -0.5
CAP oa 0 2p
CAN ob 0 2p

XB inc ind oc od vcm ib2 vdda 0 ota
EBD fdb 0 od oc 1
LBD fdb fb 1g
RBD fb 0 1
EBP ince 0 fb 0 0.5
EBN inde 0 fb 0 -0.5
VBP inc ince dc 1.1 ac 0.5
VBN ind inde dc 1.1 ac -0.5
CBP oc 0 2p
CBN od 0 2p

XC ine inf oe of vcm ib3 vdda 0 ota
ECD fdc 0 of oe 1
LCD fdc fc 1g
RCD fc 0 1
ECP inee 0 fc 0 0.5
ECN infe 0 fc 0 -0.5
VCP ine inee dc 1.35 ac 0.5
VCN inf infe dc 1.35 ac -0.5
CCP oe 0 2p
CCN of 0 2p

.nodeset v(oa)=0.9 v(ob)=0.9 v(oc)=0.9 v(od)=0.9 v(oe)=0.9 v(of)=0.9

.control
set num_threads=1

* report the operating point
op
print v(oa) v(ob) v(ina) v(xa.xp) v(xa.xn) v(xa.tail) v(xa.cmb) v(xa.cms)
print v(oe) v(of) v(ine) v(xc.xp) v(xc.tail) v(xc.cmb)
print v(xb.xp)
print i(VDDA)

* sweep the differential and common-mode loops
ac dec 20 10 1g
let ga = v(oa,ob)/v(ina,inb)
let gc = v(oe,of)/v(ine,inf)
let hs = v(xa.cms)
let tcm = hs/(1-hs)
meas ac gain_cm085_db find vdb(ga) at=10
let g1 = v(xa.xp,xa.xn)/v(ina,inb)
let g2 = v(oa,ob)/v(xa.xp,xa.xn)
meas ac stage1_db find vdb(g1) at=10
meas ac stage2_db find vdb(g2) at=10
meas ac gain_cm135_db find vdb(gc) at=10
meas ac ugf_cm085_hz when vdb(ga)=0
meas ac ph_cm085 find vp(ga) when vdb(ga)=0
meas ac ugf_cm135_hz when vdb(gc)=0
meas ac ph_cm135 find vp(gc) when vdb(gc)=0
meas ac cm_ugf_hz when vdb(tcm)=0
meas ac cm_ph find vp(tcm) when vdb(tcm)=0
let dm_pm_cm085 = 180 + ph_cm085*180/pi
let dm_pm_cm135 = 180 + ph_cm135*180/pi
let cm_pm = 180 + cm_ph*180/pi
print dm_pm_cm085 dm_pm_cm135 cm_pm
.endc
.end
