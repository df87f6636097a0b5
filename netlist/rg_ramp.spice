* rg_ramp

.subckt rg_ramp vramp vr0 vrsl vrsh rstr fast fastb p1 p2 p1d p2d ib vdda vssa

* integrator op-amp, summing node at VR0
xaramp vr0 s3 vramp vdda vssa ib rg_ota_ramp

* Ci3 and its reset
xintegrator s3 vramp rstr vssa rg_ramp_integrator

* Cs3 unit: it samples in the comparator's amplify half (p2) and steps the ramp
* in its offset-storage half (p1), so the ramp settles for a whole clock cycle
* before the decision that reads it and stands still while the comparator looks
xstep s3 vr0 vrsl vrsh p2 p1 p2d p1d vssa rg_ramp_step

* fast-test units on the same phases, selected by FAST
xfast s3 vr0 vrsl vrsh p2 p1 p2d p1d fast fastb vssa rg_ramp_fast

* estimated wire loads
xwires s3 vramp vssa rg_ramp_wires

.ends rg_ramp

* The op-amp and groups below are also instantiated by the ramp stability
* bench, which opens the loop between the op-amp output and the groups' VRAMP.
* They sit in this file because signoff builds a cell's netlist from its own
* file and from the cells that it names.

* ramp op-amp, 8 uA tail and 32 uA second stage
.subckt rg_ota_ramp inp inn out vdda vssa ib
* 0.8 pF Miller for the fast-test step, 16 Cs3 units on the summing node;
* the second stage at 64 units (from 40) for the slew of that step
* 18 kohm, not 20: at sf, -40 C and 3.6 V the zero of 20 kohm lifted the reset
* crossover to 22 MHz and left 54 degrees there.
xamp inp inn out vdda vssa ib rg_ota ntail=16 nout=64 cc=0.8p rz=18k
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

* summing-node capacitor, 2 pF: takes the kick of a fast-test step off the op-amp;
* with it the residual at the decision spreads 0.5 to 0.9 mV over 0.35 to 2.3 V
* (benches/unit/ramp_fast.sp at tt, ss_cold and ff_hot)
xcsum s3 vssa cap_cmim w=36.5u l=36.5u
.ends rg_ramp_integrator

* Cs3 unit and its switches
.subckt rg_ramp_step s3 vr0 vrsl vrsh ps pt psd ptd vssa
* ps, psd: sample phase and its delayed copy; pt, ptd: transfer phase and its copy
* Cs3 unit, 8.11 um square is 0.100 pF at tt: 38 fC a step from VRSH - VRSL
xcs0 lp rp cap_cmim w=8.11u l=8.11u
* summing-node side opens first, 0.5/0.6 keeps its channel charge near 1.5 fC
xmr1 rp ps vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2 rp pt s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1 lp psd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2 lp ptd vrsl vssa sg13_hv_nmos w=1u l=0.6u
.ends rg_ramp_step

* fifteen fast-test Cs3 units and their switches
* Each phase switch reaches its reference or the summing node through a switch
* held by FAST, which is static for a whole conversion. With FAST low the nodes
* between the two switches are parked on VSSA: the phases still toggle the
* units there, but no charge reaches VR0, VRSL, VRSH or the summing node, the
* unit's step keeps its own switch charge, and no node floats.
.subckt rg_ramp_fast s3 vr0 vrsl vrsh ps pt psd ptd fast fastb vssa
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

* phase switches, 12 and 24 unit widths for 15 units behind a FAST switch
xmr1 rpf ps rp1 vssa sg13_hv_nmos w=6u l=0.6u ng=2
xmr2 rpf pt rp2 vssa sg13_hv_nmos w=6u l=0.6u ng=2
xml1 lpf psd lp1 vssa sg13_hv_nmos w=12u l=0.6u ng=4
xml2 lpf ptd lp2 vssa sg13_hv_nmos w=12u l=0.6u ng=4

* FAST switches, as wide as the phase switch in series
xsr1 rp1 fast vr0 vssa sg13_hv_nmos w=6u l=0.6u ng=2
xsr2 rp2 fast s3 vssa sg13_hv_nmos w=6u l=0.6u ng=2
xsl1 lp1 fast vrsh vssa sg13_hv_nmos w=12u l=0.6u ng=4
xsl2 lp2 fast vrsl vssa sg13_hv_nmos w=12u l=0.6u ng=4

* parking switches, twice the phase switch beside them
* A phase switch's channel charge must not pull its parked node below ground,
* where the FAST switch beside it would conduct and the parking switch's own
* gate-drain voltage passes 3.7 V; at 4 um the nodes dipped 0.3 V.
xpr1 rp1 fastb vssa vssa sg13_hv_nmos w=12u l=0.6u ng=4
xpr2 rp2 fastb vssa vssa sg13_hv_nmos w=12u l=0.6u ng=4
xpl1 lp1 fastb vssa vssa sg13_hv_nmos w=24u l=0.6u ng=8
xpl2 lp2 fastb vssa vssa sg13_hv_nmos w=24u l=0.6u ng=8
.ends rg_ramp_fast

* estimated wire loads of rg_ramp
.subckt rg_ramp_wires s3 vramp vssa
xws3 s3 vssa cparasitic c=60f
xwvr vramp vssa cparasitic c=80f
.ends rg_ramp_wires
