rg_bias operating point and currents
vdd vdda 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdda 0 o1 o2 o3 o4 rg_bias
* bench PMOS diodes as consumers
vm1 vdda s1 0
xd1 o1 o1 s1 s1 sg13_hv_pmos w=2u l=2u ng=1
xd2 o2 o2 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xd3 o3 o3 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xd4 o4 o4 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
.nodeset v(xbias.ng)=0.7
.control
op
print i(vm1) v(xbias.ng) v(xbias.pg) v(xbias.su) v(xbias.ns) v(o1)
tran 0.1u 60u
meas tran iout find i(vm1) at=59u
meas tran itot find i(vdd) at=59u
.endc
.end
