C-to-V op-amp loop gain in every switched configuration

.param cc_ctov=2p rz_ctov=12k

* references through 50 ohm and 100 nF
vvdd vdda 0 {vdd}
vvcm vcm_s 0 1.0
rvcm vcm_s vcm 50
cvcm vcm 0 100n
vvexl vexl_s 0 0.5
rvexl vexl_s vexl 50
cvexl vexl 0 100n
vvg0 vg0_s 0 0.445
rvg0 vg0_s vg0 50
cvg0 vg0 0 100n

* bias, one output a configuration
xbias vdda 0 ib1 ib2 ib3 ib4 rg_bias

* One configuration: op-amp output at a, feedback network at b.
* reset = 1 closes the Cf1 reset and the SENSE-to-VCM switches.
.subckt ctov_loop a b vdda ib vcm vexl vg0 cx=6.5p reset=0
xota vcm s1 a vdda 0 ib rg_ota ntail=20 nout=48 cc={cc_ctov} rz={rz_ctov}
vgate g 0 {reset*vdd}
* summing node: pad, sensor, Cr and Coff with their plates on VEXL
cpad s1 0 1p
cx s1 exc {cx}
xswx exc vdda vexl 0 sg13_hv_nmos w=10u l=0.6u ng=1
xcr s1 pr cap_cmim w=31.62u l=31.62u
xswr pr vdda vexl 0 sg13_hv_nmos w=4u l=0.6u ng=1
xcoff s1 po cap_cmim w=60.55u l=60.55u
xswo po vdda vexl 0 sg13_hv_nmos w=4u l=0.6u ng=1
* feedback and reset switches
xcf1 s1 b cap_cmim w=57.74u l=57.74u
xrst s1 g b 0 sg13_hv_nmos w=4u l=0.6u ng=1
xvcm s1 g vcm 0 sg13_hv_nmos w=10u l=0.6u ng=1
* Cs2 to the gain summing node, held at VG0
xcs2 c2b b cap_cmim w=54.16u l=54.16u
xt1 c2b vdda t 0 sg13_hv_nmos w=2u l=0.6u ng=1
xt2 t vdda vg0 0 sg13_hv_nmos w=2u l=0.6u ng=1
* Close the DC loop through a choke so the operating point exists with the
* switches open. It is 60 Gohm at 10 Hz, so the AC loop is untouched.
ldc s1 b 1g
.ends ctov_loop

* configurations
xexc6 a1 b1 vdda ib1 vcm vexl vg0 ctov_loop cx=6p reset=0
xexc7 a2 b2 vdda ib2 vcm vexl vg0 ctov_loop cx=7p reset=0
xrst6 a3 b3 vdda ib3 vcm vexl vg0 ctov_loop cx=6p reset=1
xrst7 a4 b4 vdda ib4 vcm vexl vg0 ctov_loop cx=7p reset=1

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
.nodeset v(xbias.ng)=0.7 v(xbias.pg)=2 v(a1)=1 v(a2)=1 v(a3)=1 v(a4)=1

.control
save a1 b1 a2 b2 a3 b3 a4 b4 i(vi1) i(vi2) i(vi3) i(vi4) 
op
print v(a1) v(a2) v(a3) v(a4)
let op_error = abs(v(a1) - 1.0) + abs(v(a2) - 1.0) + abs(v(a3) - 1.0) + abs(v(a4) - 1.0)
if op_error > 0.1
  echo "stab_ctov: outputs are not at their reference, the operating point failed"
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
meas ac t0_excite_cx6_db find db1 at=10
meas ac t0_excite_cx7_db find db2 at=10
meas ac t0_reset_cx6_db find db3 at=10
meas ac t0_reset_cx7_db find db4 at=10
meas ac ugf_excite_cx6 when db1=0 fall=1
meas ac ugf_excite_cx7 when db2=0 fall=1
meas ac ugf_reset_cx6 when db3=0 fall=1
meas ac ugf_reset_cx7 when db4=0 fall=1
meas ac pm_excite_cx6 find pm1 when db1=0 fall=1
meas ac pm_excite_cx7 find pm2 when db2=0 fall=1
meas ac pm_reset_cx6 find pm3 when db3=0 fall=1
meas ac pm_reset_cx7 find pm4 when db4=0 fall=1

* worst of the four; an unset measure stops the run here
compose margins values $&pm_excite_cx6 $&pm_excite_cx7 $&pm_reset_cx6 $&pm_reset_cx7
let pm_deg = vecmin(margins)
print pm_deg
let points = length(frequency)
print points
.endc
.end
