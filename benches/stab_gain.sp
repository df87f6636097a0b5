Gain-stage op-amp loop gain in every switched configuration

.param cc_gain=1.2p rz_gain=24k

* references through 50 ohm and 100 nF
vvdd vdda 0 {vdd}
vvg0 vg0_s 0 0.445
rvg0 vg0_s vg0 50
cvg0 vg0 0 100n
* The C-to-V output holds Cs2's input plate near VCM.
vvcm vcm_s 0 1.0
rvcm vcm_s vcm 50
cvcm vcm 0 100n

* bias, one output a configuration, the spare into a bench diode
xbias vdda 0 ib1 ib2 ib3 ib4 rg_bias
xspare ib4 ib4 vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* One configuration: op-amp output at a, network at b.
* arm = 1 shorts Cf2, sample = 0 opens the T-switch and shunts its middle to VG0.
.subckt gain_loop a b vdda ib vg0 vcm arm=0 sample=1
xota vg0 s2 a vdda 0 ib rg_ota ntail=12 nout=28 cc={cc_gain} rz={rz_gain}
vgarm garm 0 {arm*vdd}
vgsmp gsmp 0 {sample*vdd}
vgsmpb gsmpb 0 {(1-sample)*vdd}
* Cs2 from the C-to-V output through the T-switch
xcs2 c2b vcm cap_cmim w=51.64u l=51.64u
xt1 c2b gsmp t 0 sg13_hv_nmos w=2u l=0.6u ng=1
xt2 t gsmp s2 0 sg13_hv_nmos w=2u l=0.6u ng=1
xt3 t gsmpb vg0 0 sg13_hv_nmos w=2u l=0.6u ng=1
* feedback, its short, and the comparator input
xcf2 s2 b cap_cmim w=25.82u l=25.82u
xarm s2 garm b 0 sg13_hv_nmos w=2u l=0.6u ng=1
xcomp b 0 cap_cmim w=14.14u l=14.14u
* Close the DC loop through a choke, 60 Gohm at 10 Hz.
ldc s2 b 1g
.ends gain_loop

* configurations
xexc a1 b1 vdda ib1 vg0 vcm gain_loop arm=0 sample=1
xarm a2 b2 vdda ib2 vg0 vcm gain_loop arm=1 sample=1
xhold a3 b3 vdda ib3 vg0 vcm gain_loop arm=0 sample=0

* loop probes (Tian): series voltage from a to b, current into a
vi1 b1 a1 dc 0 ac 1
ii1 0 a1 dc 0 ac 0
vi2 b2 a2 dc 0 ac 1
ii2 0 a2 dc 0 ac 0
vi3 b3 a3 dc 0 ac 1
ii3 0 a3 dc 0 ac 0

* Start the operating point at the running state, and give the nodes between
* open switches a DC path (1 Tohm, far below every AC impedance here).
.option rshunt=1e12
.nodeset v(xbias.ng)=0.75 v(xbias.pg)=1.75 v(a1)=0.445 v(a2)=0.445 v(a3)=0.445

.control
save a1 b1 a2 b2 a3 b3 i(vi1) i(vi2) i(vi3)
op
print v(a1) v(a2) v(a3)
let op_error = abs(v(a1) - 0.445) + abs(v(a2) - 0.445) + abs(v(a3) - 0.445)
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

* worst of the three; an unset measure stops the run here
compose margins values $&pm_excite $&pm_arm $&pm_hold
let pm_deg = vecmin(margins)
print pm_deg
let points = length(frequency)
print points
.endc
.end
