Ramp op-amp loop gain in every switched configuration

.include benches/host.inc
.include benches/stab.inc

* rg_ramp's op-amp and groups, from the product's own file
.include netlist/rg_ramp.spice

vvdd vdda 0 {vdd}

* rg_ramp in one switched configuration with its own references, bias and
* VRAMP load, loop opened between the op-amp output a and VRAMP at b.
* The unit samples in phase 2 and steps the ramp in phase 1, as in the cell:
* phase 1 puts Cs3 on the summing node, phase 2 charges it off. The gate levels
* follow rg_clkgen; FAST is a static level that selects the fast-test units.
.subckt ramp_config a b vdda phase=2 fast=0 reset=0

* references and bias, the unused outputs into bench diodes
xhost vcm vexl vexh vg0 vr0 vrsl vrsh 0 rg_host
xbias vdda 0 ib_ctov ib_gain ib_ramp ib_comp rg_bias
xspare_ctov ib_ctov ib_ctov vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_gain ib_gain ib_gain vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_comp ib_comp ib_comp vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* gate levels
xrstr rstr stab_gate high={reset}
xp1 p1 stab_gate high={2-phase}
xp2 p2 stab_gate high={phase-1}
xp1d p1d stab_gate high={2-phase}
xp2d p2d stab_gate high={phase-1}
xfastgate fast stab_gate high={fast}
xfastbgate fastb stab_gate high={1-fast}

* rg_ramp, its groups wired as in the cell
xaramp vr0 s3 a vdda 0 ib_ramp rg_ota_ramp
xintegrator s3 b rstr 0 rg_ramp_integrator
xstep s3 vr0 vrsl vrsh p2 p1 p2d p1d 0 rg_ramp_step
xfast s3 vr0 vrsl vrsh p2 p1 p2d p1d fast fastb 0 rg_ramp_fast
xwires s3 b 0 rg_ramp_wires

* comparator input as the loop table takes it, 0.3 pF, and rg_top's wire load
ccomp b 0 0.3p
xwvramp b 0 cparasitic c=150f

* Close the DC loop through a choke, 60 Gohm at 10 Hz.
ldc s3 b 1g
.ends ramp_config

* configurations
* step, normal: Cs3 unit on the summing node
xstep a1 b1 vdda ramp_config phase=1 fast=0 reset=0
* step, fast-test: all 16 Cs3 units on the summing node
xfast a2 b2 vdda ramp_config phase=1 fast=1 reset=0
* between steps: Ci3 alone
xhold a3 b3 vdda ramp_config phase=2 fast=0 reset=0
* reset with the unit off the summing node, and with all 16 units on it, as the
* stopped clock leaves it in ARM in fast-test
xrst a4 b4 vdda ramp_config phase=2 fast=0 reset=1
xrstf a5 b5 vdda ramp_config phase=1 fast=1 reset=1

* loop probes (Tian): series voltage from a to b, current into a
vi1 b1 a1 dc 0 ac 1
ii1 0 a1 dc 0 ac 0
vi2 b2 a2 dc 0 ac 1
ii2 0 a2 dc 0 ac 0
vi3 b3 a3 dc 0 ac 1
ii3 0 a3 dc 0 ac 0
vi4 b4 a4 dc 0 ac 1
ii4 0 a4 dc 0 ac 0
vi5 b5 a5 dc 0 ac 1
ii5 0 a5 dc 0 ac 0

* Start the operating point at the running state, and give the nodes between
* open switches a DC path (1 Tohm, far above every AC impedance here, so it
* loads none of the loops).
.option rshunt=1e12
.nodeset v(xstep.xbias.ng)=0.7 v(xstep.xbias.pg)=2 v(xfast.xbias.ng)=0.7 v(xfast.xbias.pg)=2
.nodeset v(xhold.xbias.ng)=0.7 v(xhold.xbias.pg)=2 v(xrst.xbias.ng)=0.7 v(xrst.xbias.pg)=2
.nodeset v(xrstf.xbias.ng)=0.7 v(xrstf.xbias.pg)=2
.nodeset v(a1)=0.35 v(a2)=0.35 v(a3)=0.35 v(a4)=0.35 v(a5)=0.35

.control
save a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 i(vi1) i(vi2) i(vi3) i(vi4) i(vi5)
op
print v(a1) v(a2) v(a3) v(a4) v(a5)

* Stop where an output is off VR0.
let op_error = abs(v(a1) - 0.35) + abs(v(a2) - 0.35) + abs(v(a3) - 0.35) + abs(v(a4) - 0.35) + abs(v(a5) - 0.35)
if op_error > 0.1
  echo "stab_ramp: outputs are not at VR0, the operating point failed"
  quit 1
end

* inject voltage
ac dec 40 10 1g
setplot ac1

* inject current
alter vi1 acmag = 0
alter vi2 acmag = 0
alter vi3 acmag = 0
alter vi4 acmag = 0
alter vi5 acmag = 0
alter ii1 acmag = 1
alter ii2 acmag = 1
alter ii3 acmag = 1
alter ii4 acmag = 1
alter ii5 acmag = 1
ac dec 40 10 1g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(a)/v(b), Ti = -(1 + i)/i with i = i(vi)
let tv1 = -ac1.v(a1)/ac1.v(b1)
let ti1 = -(1 + i(vi1))/i(vi1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac1.v(a2)/ac1.v(b2)
let ti2 = -(1 + i(vi2))/i(vi2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv3 = -ac1.v(a3)/ac1.v(b3)
let ti3 = -(1 + i(vi3))/i(vi3)
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let tv4 = -ac1.v(a4)/ac1.v(b4)
let ti4 = -(1 + i(vi4))/i(vi4)
let t4 = (tv4*ti4 - 1)/(tv4 + ti4 + 2)
let tv5 = -ac1.v(a5)/ac1.v(b5)
let ti5 = -(1 + i(vi5))/i(vi5)
let t5 = (tv5*ti5 - 1)/(tv5 + ti5 + 2)
let pm1 = 180 + cph(t1)*180/pi
let pm2 = 180 + cph(t2)*180/pi
let pm3 = 180 + cph(t3)*180/pi
let pm4 = 180 + cph(t4)*180/pi
let pm5 = 180 + cph(t5)*180/pi
let db1 = db(t1)
let db2 = db(t2)
let db3 = db(t3)
let db4 = db(t4)
let db5 = db(t5)

* margins per configuration
meas ac t0_step_db find db1 at=10
meas ac t0_fast_db find db2 at=10
meas ac t0_hold_db find db3 at=10
meas ac t0_reset_db find db4 at=10
meas ac t0_reset_fast_db find db5 at=10
meas ac ugf_step when db1=0 fall=1
meas ac ugf_fast when db2=0 fall=1
meas ac ugf_hold when db3=0 fall=1
meas ac ugf_reset when db4=0 fall=1
meas ac ugf_reset_fast when db5=0 fall=1
meas ac pm_step find pm1 when db1=0 fall=1
meas ac pm_fast find pm2 when db2=0 fall=1
meas ac pm_hold find pm3 when db3=0 fall=1
meas ac pm_reset find pm4 when db4=0 fall=1
meas ac pm_reset_fast find pm5 when db5=0 fall=1

* worst of the five
compose margins values $&pm_step $&pm_fast $&pm_hold $&pm_reset $&pm_reset_fast
* Stop when a margin is missing. An unset measure drops out of compose with
* an error, and ngspice goes on with the rest.
if length(margins) < 5
  echo "stab_ramp: a loop never crossed 0 dB, its margin is missing"
  quit 1
end
let pm_deg = vecmin(margins)
print pm_deg
let points = length(frequency)
print points

* run cost of the operating points and sweeps above
rusage all
.endc
.end
