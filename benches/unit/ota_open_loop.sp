rg_ota supply current, open-loop gain and unity-gain frequency for the three uses
vdd vdda 0 {vdd}
* one bias output an op-amp
xbias1 vdda 0 ibc ibx1 ibx2 ibx3 rg_bias
xbias2 vdda 0 ibg1 ibg2 ibg3 ibx4 rg_bias
xbias3 vdda 0 ibr1 ibr2 ibr3 ibx5 rg_bias
xdx1 ibx1 ibx1 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xdx2 ibx2 ibx2 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xdx3 ibx3 ibx3 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xdx4 ibx4 ibx4 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xdx5 ibx5 ibx5 vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* Set the output with a slow divider loop, out = 2 vin - vset at DC.
.subckt ota_open a vdda ib vin=1 vset=1 ntail=20 nout=48 cc=2p rz=12k cload=1p
vsup vdda sup 0
vin inp 0 {vin}
xota inp inn a sup 0 ib rg_ota ntail={ntail} nout={nout} cc={cc} rz={rz}
rtop a m 1g
rbot m set 1g
vset set 0 {vset}
lloop m inn 1g
cinj inn x 1
vac x 0 dc 0 ac 1
cload a 0 {cload}
.ends ota_open

* C-to-V at 1.0 V, gain and ramp at 0.35, 1.3 and 2.3 V out
xc1 oc1 vdda ibc ota_open vin=1 vset=1 ntail=20 nout=48 cc=2p rz=12k cload=8p
xg1 og1 vdda ibg1 ota_open vin=0.445 vset=0.54 ntail=12 nout=28 cc=1.2p rz=24k cload=1.1p
xg2 og2 vdda ibg2 ota_open vin=0.445 vset=-0.41 ntail=12 nout=28 cc=1.2p rz=24k cload=1.1p
xg3 og3 vdda ibg3 ota_open vin=0.445 vset=-1.41 ntail=12 nout=28 cc=1.2p rz=24k cload=1.1p
xr1 or1 vdda ibr1 ota_open vin=0.35 vset=0.35 ntail=16 nout=40 cc=0.8p rz=20k cload=0.4p
xr2 or2 vdda ibr2 ota_open vin=0.35 vset=-0.6 ntail=16 nout=40 cc=0.8p rz=20k cload=0.4p
xr3 or3 vdda ibr3 ota_open vin=0.35 vset=-1.6 ntail=16 nout=40 cc=0.8p rz=20k cload=0.4p
.nodeset v(xbias1.ng)=0.7 v(xbias2.ng)=0.7 v(xbias3.ng)=0.7

.control
save all
op
print v(oc1) v(og1) v(og2) v(og3) v(or1) v(or2) v(or3)
let idd_ctov = i(v.xc1.vsup)
let idd_gain = i(v.xg1.vsup)
let idd_ramp = i(v.xr1.vsup)
print idd_ctov idd_gain idd_ramp
ac dec 20 10 1g
let ac1 = -v(oc1)/v(xc1.inn)
let ag1 = -v(og1)/v(xg1.inn)
let ag2 = -v(og2)/v(xg2.inn)
let ag3 = -v(og3)/v(xg3.inn)
let ar1 = -v(or1)/v(xr1.inn)
let ar2 = -v(or2)/v(xr2.inn)
let ar3 = -v(or3)/v(xr3.inn)
meas ac a0_ctov_db find vdb(ac1) at=10
meas ac a0_gain_035_db find vdb(ag1) at=10
meas ac a0_gain_130_db find vdb(ag2) at=10
meas ac a0_gain_230_db find vdb(ag3) at=10
meas ac a0_ramp_035_db find vdb(ar1) at=10
meas ac a0_ramp_130_db find vdb(ar2) at=10
meas ac a0_ramp_230_db find vdb(ar3) at=10
meas ac ugb_ctov when vdb(ac1)=0 fall=1
meas ac ugb_gain when vdb(ag2)=0 fall=1
meas ac ugb_ramp when vdb(ar2)=0 fall=1
.endc
.end
