rg_ramp fast-test staircase from reset, settling at the decision over 0.35 to 2.3 V

.include benches/host.inc

vvdd vdda 0 {vdd}
.csparam vdd_cs={vdd}

* rg_ramp with its own references, bias, comparator input and rg_top's wire on
* VRAMP, in fast-test
.subckt ramp_unit vramp p1 p2 p1d p2d rstr vdda
xhost vcm vexl vexh vg0 vr0 vrsl vrsh 0 rg_host
xbias vdda 0 ib_ctov ib_gain ib_ramp ib_comp rg_bias
xspare_ctov ib_ctov ib_ctov vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_gain ib_gain ib_gain vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_comp ib_comp ib_comp vdda vdda sg13_hv_pmos w=2u l=2u ng=1
vfast fast 0 {vdd}
vfastb fastb 0 0
xdut vramp vr0 vrsl vrsh rstr fast fastb p1 p2 p1d p2d ib_ramp vdda 0 rg_ramp
ccomp vramp 0 0.3p
cwire vramp 0 150f
.ends ramp_unit

* rg_clkgen's phases as bench pulses, first rising clock edge at 250 ns. Each
* edge starts at the delay that rg_clkgen gives it after its clock edge. The
* unit steps the ramp when p1 rises, 2.5 ns after a falling clock edge, and the
* comparator decides at the falling clock edge, so decision k reads k steps.
vp1 p1 0 pulse({vdd} 0 250.5n 0.5n 0.5n 64n 125n)
vp1d p1d 0 pulse({vdd} 0 251n 0.5n 0.5n 64n 125n)
vp2 p2 0 pulse(0 {vdd} 252.5n 0.5n 0.5n 60n 125n)
vp2d p2d 0 pulse(0 {vdd} 253n 0.5n 0.5n 60n 125n)
vrstr rstr 0 pwl(0 {vdd} 125n {vdd} 125.5n 0)

xa vramp p1 p2 p1d p2d rstr vdda ramp_unit

.option method=gear reltol=1e-4
.nodeset v(xa.xbias.ng)=0.7 v(xa.xbias.pg)=2

.control
save v(vramp) v(xa.xdut.s3) i(vp1) i(vp2) i(vp1d) i(vp2d)
tran 2n 17.25u
rusage all

* After the unit's transfer switch opens, the charge on the summing node is
* fixed, so what VRAMP still has to move is (1 + Csum/Ci3) times the summing
* node's distance from its settled level; Csum/Ci3 is 0.050, a ratio of
* cap_cmim areas. The settled level is the summing node at the end of the
* reset, where the op-amp sits in unity gain: the residual below also holds
* the op-amp's finite-gain error, under 0.3 mV over the ramp.
meas tran s3_rest find v(xa.xdut.s3) at=124n
let cycles = 135
let vdec = vector(cycles)
let vmid = vector(cycles)
let rdec = vector(cycles)
let k = 0
while k < cycles
  let tdec = 250e-9 + k*125e-9 + 62.5e-9
  let tmid = 250e-9 + k*125e-9 + 5e-9
  meas tran m_vdec find v(vramp) at=$&tdec
  meas tran m_vmid find v(vramp) at=$&tmid
  meas tran m_sdec find v(xa.xdut.s3) at=$&tdec
  let vdec[k] = m_vdec
  let vmid[k] = m_vmid
  let rdec[k] = 1.05*(m_sdec - s3_rest)
  let k = k + 1
end

* residual at the decision, steps, and the ramp's movement over the
* comparator's amplify half (from 5 ns after the rising edge to the decision),
* over the decisions from 0.35 to 2.3 V that read at least one step
let count = 0
let res_min = 1
let res_max = -1
let res_sum = 0
let step_min = 1
let step_max = -1
let step_sum = 0
let move_worst = 0
let k = 1
while k < cycles - 1
  if vdec[k] >= 0.35
    if vdec[k+1] <= 2.3
      let res = rdec[k]
      let step = vdec[k+1] - vdec[k]
      let res_min = min(res_min, res)
      let res_max = max(res_max, res)
      let res_sum = res_sum + res
      let step_min = min(step_min, step)
      let step_max = max(step_max, step)
      let step_sum = step_sum + step
      let move_worst = max(move_worst, abs(vdec[k] - vmid[k]))
      let count = count + 1
    end
  end
  let k = k + 1
end
let residual_mean_mv = 1e3*res_sum/count
let residual_spread_mv = 1e3*(res_max - res_min)
let residual_min_mv = 1e3*res_min
let residual_max_mv = 1e3*res_max
let step_dec_mean_mv = 1e3*step_sum/count
let step_dec_spread_mv = 1e3*(step_max - step_min)
let amplify_move_worst_mv = 1e3*move_worst
let first_decision = vdec[0]
let last_decision = vdec[cycles-1]
print count first_decision last_decision
print residual_mean_mv residual_spread_mv residual_min_mv residual_max_mv
print step_dec_mean_mv step_dec_spread_mv amplify_move_worst_mv

* gate charge of each phase over one rising edge, as a capacitance at VDDA
meas tran q_p1 integ i(vp1) from=8315n to=8322n
meas tran q_p1d integ i(vp1d) from=8315.5n to=8322n
meas tran q_p2 integ i(vp2) from=8252.5n to=8259n
meas tran q_p2d integ i(vp2d) from=8253n to=8259n
let gate_p1_ff = 1e15*abs(q_p1)/vdd_cs
let gate_p1d_ff = 1e15*abs(q_p1d)/vdd_cs
let gate_p2_ff = 1e15*abs(q_p2)/vdd_cs
let gate_p2d_ff = 1e15*abs(q_p2d)/vdd_cs
print gate_p1_ff gate_p1d_ff gate_p2_ff gate_p2d_ff

let points_per_cycle = length(time)/(17.25e-6/125e-9)
print points_per_cycle
write ramp_fast.raw v(vramp) v(xa.xdut.s3)
.endc
.end
