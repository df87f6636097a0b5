Gain-stage op-amp loop gain in every switched configuration

.include benches/host.inc
.include benches/stab_core.inc

vvdd vdda 0 {vdd}

* configurations, phase X with 7 pF, gain loop opened between its output a and VHOLD at b
* EXCITE: C-to-V reset and Cf2 short open, Cs2 on the gain summing node
xexc c1 c1 a1 b1 vdda stab_core cx=7p reset=0 short=0 sample=1 drive=1
* ARM: Cf2 shorted, Cs2 between the C-to-V output and the gain summing node
xarm c2 c2 a2 b2 vdda stab_core cx=7p reset=1 short=1 sample=1 drive=0
* HOLD and RAMP: T-switch open, Cf2 alone in the loop
xhold c3 c3 a3 b3 vdda stab_core cx=7p reset=1 short=0 sample=0 drive=0

* loop probes (Tian): series voltage from a to b, current into a
vi1 b1 a1 dc 0 ac 1
ii1 0 a1 dc 0 ac 0
vi2 b2 a2 dc 0 ac 1
ii2 0 a2 dc 0 ac 0
vi3 b3 a3 dc 0 ac 1
ii3 0 a3 dc 0 ac 0

* Start the operating point at the running state, and give the nodes between
* open switches a DC path (1 Tohm, far above every AC impedance here, so it
* loads none of the loops).
.option rshunt=1e12
.nodeset v(xexc.xbias.ng)=0.7 v(xexc.xbias.pg)=2 v(xarm.xbias.ng)=0.7 v(xarm.xbias.pg)=2
.nodeset v(xhold.xbias.ng)=0.7 v(xhold.xbias.pg)=2
.nodeset v(a1)=0.445 v(a2)=0.445 v(a3)=0.445 v(c1)=1 v(c2)=1 v(c3)=1

.control
save a1 b1 a2 b2 a3 b3 c1 c2 c3 i(vi1) i(vi2) i(vi3)
op
print v(a1) v(a2) v(a3) v(c1) v(c2) v(c3)

* Stop where an output is off its reference, VG0 for the gain stage, VCM for the C-to-V.
let op_error = abs(v(a1) - 0.445) + abs(v(a2) - 0.445) + abs(v(a3) - 0.445)
let op_error = op_error + abs(v(c1) - 1.0) + abs(v(c2) - 1.0) + abs(v(c3) - 1.0)
if op_error > 0.1
  echo "stab_gain: outputs are not at their reference, the operating point failed"
  quit 1
end

* inject voltage
ac dec 40 10 1g
setplot ac1

* inject current
alter vi1 acmag = 0
alter vi2 acmag = 0
alter vi3 acmag = 0
alter ii1 acmag = 1
alter ii2 acmag = 1
alter ii3 acmag = 1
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
let pm1 = 180 + cph(t1)*180/pi
let pm2 = 180 + cph(t2)*180/pi
let pm3 = 180 + cph(t3)*180/pi
let db1 = db(t1)
let db2 = db(t2)
let db3 = db(t3)

* margins per configuration
meas ac t0_excite_db find db1 at=10
meas ac t0_arm_db find db2 at=10
meas ac t0_hold_db find db3 at=10
meas ac ugf_excite when db1=0 fall=1
meas ac ugf_arm when db2=0 fall=1
meas ac ugf_hold when db3=0 fall=1
meas ac pm_excite find pm1 when db1=0 fall=1
meas ac pm_arm find pm2 when db2=0 fall=1
meas ac pm_hold find pm3 when db3=0 fall=1

* worst of the three
compose margins values $&pm_excite $&pm_arm $&pm_hold
* Stop when a margin is missing. An unset measure drops out of compose with
* an error, and ngspice goes on with the rest.
if length(margins) < 3
  echo "stab_gain: a loop never crossed 0 dB, its margin is missing"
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
