* rg_ramp

.subckt rg_ramp vramp vr0 vrsl vrsh rstr p1 p2 p1d p2d p1x p2x p1xd p2xd ib vdda vssa

* integrator op-amp, summing node at VR0
xaramp vr0 s3 vramp vdda vssa ib rg_ota_ramp

* Ci3 and its reset
xintegrator s3 vramp rstr vssa rg_ramp_integrator

* Cs3 unit
xstep s3 vr0 vrsl vrsh p1 p2 p1d p2d vssa rg_ramp_step

* fast-test units
xfast s3 vr0 vrsl vrsh p1x p2x p1xd p2xd vssa rg_ramp_fast

* estimated wire loads
xwires s3 vramp vssa rg_ramp_wires

.ends rg_ramp

* The op-amp and groups below are also instantiated by the ramp stability
* bench, which opens the loop between the op-amp output and the groups' VRAMP.
* They sit in this file because signoff builds a cell's netlist from its own
* file and from the cells that it names.

* ramp op-amp, 8 uA tail and 20 uA second stage
.subckt rg_ota_ramp inp inn out vdda vssa ib
* 0.8 pF Miller and 20 kohm for the fast-test step, 16 Cs3 units on the summing node
xamp inp inn out vdda vssa ib rg_ota ntail=16 nout=40 cc=0.8p rz=20k
.ends rg_ota_ramp

* Ci3 and its reset
.subckt rg_ramp_integrator s3 vramp rstr vssa
* Ci3, 16 x 2.5 pF, 40.77 um squares with their perimeter
xci0 s3 vramp cap_cmim w=40.77u l=40.77u
xci1 s3 vramp cap_cmim w=40.77u l=40.77u
xci2 s3 vramp cap_cmim w=40.77u l=40.77u
xci3 s3 vramp cap_cmim w=40.77u l=40.77u
xci4 s3 vramp cap_cmim w=40.77u l=40.77u
xci5 s3 vramp cap_cmim w=40.77u l=40.77u
xci6 s3 vramp cap_cmim w=40.77u l=40.77u
xci7 s3 vramp cap_cmim w=40.77u l=40.77u
xci8 s3 vramp cap_cmim w=40.77u l=40.77u
xci9 s3 vramp cap_cmim w=40.77u l=40.77u
xci10 s3 vramp cap_cmim w=40.77u l=40.77u
xci11 s3 vramp cap_cmim w=40.77u l=40.77u
xci12 s3 vramp cap_cmim w=40.77u l=40.77u
xci13 s3 vramp cap_cmim w=40.77u l=40.77u
xci14 s3 vramp cap_cmim w=40.77u l=40.77u
xci15 s3 vramp cap_cmim w=40.77u l=40.77u

* ramp reset, 4/0.6
xmrst s3 rstr vramp vssa sg13_hv_nmos w=4u l=0.6u
.ends rg_ramp_integrator

* Cs3 unit and its switches
.subckt rg_ramp_step s3 vr0 vrsl vrsh p1 p2 p1d p2d vssa
* Cs3 unit, 8.11 um square is 0.100 pF at tt: 38 fC a step from VRSH - VRSL
xcs0 lp0 rp0 cap_cmim w=8.11u l=8.11u
* summing-node side opens first, 0.5/0.6 keeps its channel charge near 1.5 fC
xmr1_0 rp0 p1 vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_0 rp0 p2 s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_0 lp0 p1d vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_0 lp0 p2d vrsl vssa sg13_hv_nmos w=1u l=0.6u
.ends rg_ramp_step

* fast-test units, parked on VRSH and VR0 while FAST is low
* The fifteen units share one set of switches, each fifteen unit switches wide.
.subckt rg_ramp_fast s3 vr0 vrsl vrsh p1x p2x p1xd p2xd vssa
xcs1 lpf rpf cap_cmim w=8.11u l=8.11u
xcs2 lpf rpf cap_cmim w=8.11u l=8.11u
xcs3 lpf rpf cap_cmim w=8.11u l=8.11u
xcs4 lpf rpf cap_cmim w=8.11u l=8.11u
xcs5 lpf rpf cap_cmim w=8.11u l=8.11u
xcs6 lpf rpf cap_cmim w=8.11u l=8.11u
xcs7 lpf rpf cap_cmim w=8.11u l=8.11u
xcs8 lpf rpf cap_cmim w=8.11u l=8.11u
xcs9 lpf rpf cap_cmim w=8.11u l=8.11u
xcs10 lpf rpf cap_cmim w=8.11u l=8.11u
xcs11 lpf rpf cap_cmim w=8.11u l=8.11u
xcs12 lpf rpf cap_cmim w=8.11u l=8.11u
xcs13 lpf rpf cap_cmim w=8.11u l=8.11u
xcs14 lpf rpf cap_cmim w=8.11u l=8.11u
xcs15 lpf rpf cap_cmim w=8.11u l=8.11u
xmr1_f rpf p1x vr0 vssa sg13_hv_nmos w=7.5u l=0.6u ng=15
xmr2_f rpf p2x s3 vssa sg13_hv_nmos w=7.5u l=0.6u ng=15
xml1_f lpf p1xd vrsh vssa sg13_hv_nmos w=15u l=0.6u ng=15
xml2_f lpf p2xd vrsl vssa sg13_hv_nmos w=15u l=0.6u ng=15
.ends rg_ramp_fast

* estimated wire loads of rg_ramp
.subckt rg_ramp_wires s3 vramp vssa
xws3 s3 vssa cparasitic c=60f
xwvr vramp vssa cparasitic c=80f
.ends rg_ramp_wires
