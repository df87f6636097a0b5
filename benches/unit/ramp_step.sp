rg_ramp normal step with the fast-test units parked, against a ramp without them

.include benches/host.inc

vvdd vdda 0 {vdd}

* rg_clkgen's phases as bench pulses, first rising clock edge at 250 ns
vp1 p1 0 pulse({vdd} 0 250.5n 0.5n 0.5n 64n 125n)
vp1d p1d 0 pulse({vdd} 0 251n 0.5n 0.5n 64n 125n)
vp2 p2 0 pulse(0 {vdd} 252.5n 0.5n 0.5n 60n 125n)
vp2d p2d 0 pulse(0 {vdd} 253n 0.5n 0.5n 60n 125n)
vlow low 0 0
vrstr rstr 0 pwl(0 {vdd} 125n {vdd} 125.5n 0)

* rg_ramp from its own references and bias, FAST low, references measured at the pins
.subckt ramp_start vramp rstr p1 p2 p1d p2d low vdda
xhost vcm vexl vexh vg0 vr0h vrslh vrshh 0 rg_host
xbias vdda 0 ib_ctov ib_gain ib_ramp ib_comp rg_bias
xspare_ctov ib_ctov ib_ctov vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_gain ib_gain ib_gain vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_comp ib_comp ib_comp vdda vdda sg13_hv_pmos w=2u l=2u ng=1
vpin_r0 vr0h vr0 0
vpin_rsl vrslh vrsl 0
vpin_rsh vrshh vrsh 0
xdut vramp vr0 vrsl vrsh rstr low vdda p1 p2 p1d p2d ib_ramp vdda 0 rg_ramp
ccomp vramp 0 0.3p
cwire vramp 0 150f
.ends ramp_start

* the same without the fast-test units, for their effect on the step
.subckt ramp_unit vramp rstr p1 p2 p1d p2d low vdda
xhost vcm vexl vexh vg0 vr0h vrslh vrshh 0 rg_host
xbias vdda 0 ib_ctov ib_gain ib_ramp ib_comp rg_bias
xspare_ctov ib_ctov ib_ctov vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_gain ib_gain ib_gain vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_comp ib_comp ib_comp vdda vdda sg13_hv_pmos w=2u l=2u ng=1
vpin_r0 vr0h vr0 0
vpin_rsl vrslh vrsl 0
vpin_rsh vrshh vrsh 0
xaramp vr0 s3 vramp vdda 0 ib_ramp rg_ota_ramp
xintegrator s3 vramp rstr 0 rg_ramp_integrator
xstep s3 vr0 vrsl vrsh p2 p1 p2d p1d 0 rg_ramp_step
xwires s3 vramp 0 rg_ramp_wires
ccomp vramp 0 0.3p
cwire vramp 0 150f
.ends ramp_unit

* both from reset, one clock before the first rising edge
xc vc rstr p1 p2 p1d p2d low vdda ramp_start
xu vu rstr p1 p2 p1d p2d low vdda ramp_unit

.option method=gear reltol=1e-4
.nodeset v(xc.xbias.ng)=0.7 v(xu.xbias.ng)=0.7 v(xc.xbias.pg)=2 v(xu.xbias.pg)=2

.control
save v(vc) v(vu) i(v.xc.vpin_r0) i(v.xc.vpin_rsl) i(v.xc.vpin_rsh) i(v.xu.vpin_r0) i(v.xu.vpin_rsl) i(v.xu.vpin_rsh)
tran 2n 1.6u
rusage all

* step at the decision, parked fast-test units against none, cycles 3 to 10
meas tran m_c1 find v(vc) at=687.5n
meas tran m_c2 find v(vc) at=1562.5n
meas tran m_u1 find v(vu) at=687.5n
meas tran m_u2 find v(vu) at=1562.5n
let step_parked_mV = 1e3*(m_c2 - m_c1)/7
let step_without_mV = 1e3*(m_u2 - m_u1)/7
let step_moved_pct = 100*(m_c2 - m_c1 - m_u2 + m_u1)/(m_u2 - m_u1)
print step_parked_mV step_without_mV step_moved_pct
meas tran q_r0_c integ i(v.xc.vpin_r0) from=625n to=1500n
meas tran q_r0_u integ i(v.xu.vpin_r0) from=625n to=1500n
meas tran q_rsl_c integ i(v.xc.vpin_rsl) from=625n to=1500n
meas tran q_rsl_u integ i(v.xu.vpin_rsl) from=625n to=1500n
meas tran q_rsh_c integ i(v.xc.vpin_rsh) from=625n to=1500n
meas tran q_rsh_u integ i(v.xu.vpin_rsh) from=625n to=1500n
let parked_vr0_fC = 1e15*(q_r0_c - q_r0_u)/7
let parked_vrsl_fC = 1e15*(q_rsl_c - q_rsl_u)/7
let parked_vrsh_fC = 1e15*(q_rsh_c - q_rsh_u)/7
let unit_vrsh_fC = 1e15*q_rsh_u/7
print parked_vr0_fC parked_vrsl_fC parked_vrsh_fC unit_vrsh_fC
.endc
.end
