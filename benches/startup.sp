Bias start-up after a supply ramp

* supply ramp, DC value for the operating point
vvdd vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* reference with bench PMOS diodes as its consumers, one through a probe
xbias vdda 0 ib1 ib2 ib3 ib4 rg_bias
vprobe vdda s1 0
xd1 ib1 ib1 s1 s1 sg13_hv_pmos w=2u l=2u ng=1
xd2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xd3 ib3 ib3 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xd4 ib4 ib4 vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* Start the operating point at the running state, away from the zero-current
* solution that every constant-gm reference also has.
.nodeset v(xbias.ng)=0.7 v(xbias.pg)={vdd-0.9} v(ib1)={vdd-0.9}

.csparam tramp_s={tramp}

.control
save i(vprobe) i(vvdd)

* operating point
op
let i_op = i(vprobe)
let idda_op = -i(vvdd)
print i_op idda_op

* ramp, then 20 us at the full supply
let tstep = tramp_s/200
let tmeas = tramp_s + 20e-6
let tstop = tmeas + tstep*4
set step_value = $&tstep
set meas_value = $&tmeas
set stop_value = $&tstop
tran $step_value $stop_value
meas tran i_tran find i(vprobe) at=$meas_value
let points = length(time)
print points

* Accept the operating point only inside 0.25 to 1 uA, half to twice the
* 0.5 uA tt design value (0.36 uA is expected at ss_cold, 0.76 uA at ff_hot).
if op1.i_op < 0.25e-6
  echo "startup: operating point current is below 0.25 uA, no ibias_pct"
else
  if op1.i_op > 1e-6
    echo "startup: operating point current is above 1 uA, no ibias_pct"
  else
    let ibias_pct = 100*i_tran/op1.i_op
    print ibias_pct
  end
end

* run cost of the operating points and sweeps above
rusage all
.endc
.end
