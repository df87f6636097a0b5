Ramp op-amp loop gain in every switched configuration

.param cc_ramp=0.8p rz_ramp=20k

* references through 50 ohm and 100 nF
vvdd vdda 0 {vdd}
vvr0 vr0_s 0 0.35
rvr0 vr0_s vr0 50
cvr0 vr0 0 100n
vvrsl vrsl_s 0 0.6
rvrsl vrsl_s vrsl 50
cvrsl vrsl 0 100n

* bias, one output a configuration
xbias vdda 0 ib1 ib2 ib3 ib4 rg_bias

* Cs3 unit with its two switches, closed when on = 1
.subckt ramp_step s3 vrsl vdda on=1
vgate g 0 {on*vdd}
xsum s3 g p 0 sg13_hv_nmos w=1u l=0.6u ng=1
xcs3 p q cap_cmim w=8.165u l=8.165u
xplate q g vrsl 0 sg13_hv_nmos w=1u l=0.6u ng=1
.ends ramp_step

* One configuration: op-amp output at a, network at b. units is the number
* of Cs3 units on the summing node (0, 1 or 16), reset = 1 shorts Ci3.
.subckt ramp_loop a b vdda ib vr0 vrsl units=1 reset=0
xota vr0 s3 a vdda 0 ib rg_ota ntail=16 nout=40 cc={cc_ramp} rz={rz_ramp}
vgrst grst 0 {reset*vdd}
xci3 s3 b cap_cmim w=163.3u l=163.3u
xrst s3 grst b 0 sg13_hv_nmos w=4u l=0.6u ng=1
xcomp b 0 cap_cmim w=14.14u l=14.14u
* normal unit, then the 15 fast-test units in one capacitor of the same area
xunit s3 vrsl vdda ramp_step on={min(units, 1)}
vgfast gfast 0 {(units > 1)*vdd}
xfsum s3 gfast pf 0 sg13_hv_nmos w=15u l=0.6u ng=15
xcs3f pf qf cap_cmim w=31.62u l=31.62u
xfplate qf gfast vrsl 0 sg13_hv_nmos w=15u l=0.6u ng=15
* Close the DC loop through a choke, 60 Gohm at 10 Hz.
ldc s3 b 1g
.ends ramp_loop

* configurations
xnorm a1 b1 vdda ib1 vr0 vrsl ramp_loop units=1 reset=0
xfast a2 b2 vdda ib2 vr0 vrsl ramp_loop units=16 reset=0
xhold a3 b3 vdda ib3 vr0 vrsl ramp_loop units=0 reset=0
xrst a4 b4 vdda ib4 vr0 vrsl ramp_loop units=0 reset=1

* loop probes (Tian): series voltage from a to b, current into a
vi1 b1 a1 dc 0 ac 1
ii1 0 a1 dc 0 ac 0
vi2 b2 a2 dc 0 ac 1
ii2 0 a2 dc 0 ac 0
vi3 b3 a3 dc 0 ac 1
ii3 0 a3 dc 0 ac 0
vi4 b4 a4 dc 0 ac 1
ii4 0 a4 dc 0 ac 0

* Start the operating point at the running state, and give the nodes between
* open switches a DC path (1 Tohm, far below every AC impedance here).
.option rshunt=1e12
.nodeset v(xbias.ng)=0.7 v(xbias.pg)=2 v(a1)=0.35 v(a2)=0.35 v(a3)=0.35 v(a4)=0.35

.control
save a1 b1 a2 b2 a3 b3 a4 b4 i(vi1) i(vi2) i(vi3) i(vi4)
op
print v(a1) v(a2) v(a3) v(a4)
let op_error = abs(v(a1) - 0.35) + abs(v(a2) - 0.35) + abs(v(a3) - 0.35) + abs(v(a4) - 0.35)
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
alter ii1 acmag = 1
alter ii2 acmag = 1
alter ii3 acmag = 1
alter ii4 acmag = 1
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
let pm1 = 180 + cph(t1)*180/pi
let pm2 = 180 + cph(t2)*180/pi
let pm3 = 180 + cph(t3)*180/pi
let pm4 = 180 + cph(t4)*180/pi
let db1 = db(t1)
let db2 = db(t2)
let db3 = db(t3)
let db4 = db(t4)

* margins per configuration
meas ac t0_step_db find db1 at=10
meas ac t0_fast_db find db2 at=10
meas ac t0_hold_db find db3 at=10
meas ac t0_reset_db find db4 at=10
meas ac ugf_step when db1=0 fall=1
meas ac ugf_fast when db2=0 fall=1
meas ac ugf_hold when db3=0 fall=1
meas ac ugf_reset when db4=0 fall=1
meas ac pm_step find pm1 when db1=0 fall=1
meas ac pm_fast find pm2 when db2=0 fall=1
meas ac pm_hold find pm3 when db3=0 fall=1
meas ac pm_reset find pm4 when db4=0 fall=1

* worst of the four; an unset measure stops the run here
compose margins values $&pm_step $&pm_fast $&pm_hold $&pm_reset
let pm_deg = vecmin(margins)
print pm_deg
let points = length(frequency)
print points
.endc
.end
