rg_ota open-loop gain and unity-gain frequency for the three uses
vdd vdda 0 {vdd}
xbias vdda 0 ibc ibg ibr ibx rg_bias
xdx ibx ibx vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* C-to-V, gain and ramp op-amps, DC loop closed through a large inductor
vcmc inc 0 dc 1.0
xc inc nc outc vdda 0 ibc rg_ota ntail=20 nout=48 cc=2p rz=12k
lc outc nc 1g
cac nc xc 1
vac xc 0 dc 0 ac 1
clc outc 0 8p

vcmg ing 0 dc 0.445
xg ing ng outg vdda 0 ibg rg_ota ntail=12 nout=28 cc=1.2p rz=32k
lg outg ng 1g
cag ng xg 1
clg outg 0 1.1p
vag xg 0 dc 0 ac 1

vcmr inr 0 dc 0.35
xr inr nr outr vdda 0 ibr rg_ota ntail=16 nout=40 cc=0.5p rz=20k
lr outr nr 1g
car nr xr 1
var xr 0 dc 0 ac 1
clr outr 0 1.65p
.control
op
print v(outc) v(outg) v(outr) i(vdd)
ac dec 50 1 1g
let ac = -v(outc)/v(nc)
let ag = -v(outg)/v(ng)
let ar = -v(outr)/v(nr)
let pc = 180 + cph(ac)*180/pi
let pg = 180 + cph(ag)*180/pi
let pr = 180 + cph(ar)*180/pi
meas ac a0_ctov_db find vdb(ac) at=10
meas ac ugb_ctov when vdb(ac)=0
meas ac pm_ctov find pc when vdb(ac)=0
meas ac a0_gain_db find vdb(ag) at=10
meas ac ugb_gain when vdb(ag)=0
meas ac pm_gain find pg when vdb(ag)=0
meas ac a0_ramp_db find vdb(ar) at=10
meas ac ugb_ramp when vdb(ar)=0
meas ac pm_ramp find pr when vdb(ar)=0
.endc
.end
