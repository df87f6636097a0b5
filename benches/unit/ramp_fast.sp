rg_ramp fast-test staircase from reset, settling at the decision over 0.35 to 2.3 V

.include benches/host.inc

vvdd vdda 0 {vdd}

* references and bias, the unused outputs into bench diodes
xhost vcm vexl vexh vg0 vr0 vrsl vrsh 0 rg_host
xbias vdda 0 ib_ctov ib_gain ib_ramp ib_comp rg_bias
xspare_ctov ib_ctov ib_ctov vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_gain ib_gain ib_gain vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xspare_comp ib_comp ib_comp vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* rg_clkgen's phases as bench pulses, first rising clock edge at 250 ns
* Each edge starts at the delay that rg_clkgen gives it after its clock edge.
vp1 p1 0 pulse({vdd} 0 250.5n 0.5n 0.5n 64n 125n)
vp1d p1d 0 pulse({vdd} 0 251n 0.5n 0.5n 64n 125n)
vp2 p2 0 pulse(0 {vdd} 252.5n 0.5n 0.5n 60n 125n)
vp2d p2d 0 pulse(0 {vdd} 253n 0.5n 0.5n 60n 125n)
vrstr rstr 0 pwl(0 {vdd} 125n {vdd} 125.5n 0)
vfast fast 0 {vdd}
vfastb fastb 0 0

xdut vramp vr0 vrsl vrsh rstr fast fastb p1 p2 p1d p2d ib_ramp vdda 0 rg_ramp

* comparator input and rg_top's wire on VRAMP
ccomp vramp 0 0.3p
cwire vramp 0 150f

.option method=gear reltol=1e-4
.nodeset v(xbias.ng)=0.7 v(xbias.pg)=2

.control
save v(vramp) v(vr0) v(xdut.s3) v(xdut.xaramp.xamp.d2) i(vp1) i(vp2) i(vp1d) i(vp2d)
tran 2n 17.25u
rusage all

* decision at each falling clock edge, settled value at the next rising edge
let cycles = 135
let vdec = vector(cycles)
let vset = vector(cycles)
let d2dec = vector(cycles)
let d2set = vector(cycles)
let edec = vector(cycles)
let k = 0
while k < cycles
  let tdec = 250e-9 + k*125e-9 + 62.5e-9
  let tset = 250e-9 + (k + 1)*125e-9
  meas tran m_vdec find v(vramp) at=$&tdec
  meas tran m_vset find v(vramp) at=$&tset
  meas tran m_d2dec find v(xdut.xaramp.xamp.d2) at=$&tdec
  meas tran m_d2set find v(xdut.xaramp.xamp.d2) at=$&tset
  meas tran m_edec find v(xdut.s3) at=$&tdec
  meas tran m_vr0 find v(vr0) at=$&tdec
  let vdec[k] = m_vdec
  let vset[k] = m_vset
  let d2dec[k] = m_d2dec
  let d2set[k] = m_d2set
  let edec[k] = m_edec - m_vr0
  let k = k + 1
end

* residual, steps and op-amp state over 0.35 to 2.3 V
let count = 0
let res_min = 1
let res_max = -1
let res_sum = 0
let step_min = 1
let step_max = -1
let step_sum = 0
let set_min = 1
let set_max = -1
let set_sum = 0
let d2_worst = 0
let e_worst = 0
let k = 0
while k < cycles - 1
  if vset[k] >= 0.35
    if vset[k+1] <= 2.3
      let res = vdec[k] - vset[k]
      let step = vdec[k+1] - vdec[k]
      let sstep = vset[k+1] - vset[k]
      let res_min = min(res_min, res)
      let res_max = max(res_max, res)
      let res_sum = res_sum + res
      let step_min = min(step_min, step)
      let step_max = max(step_max, step)
      let step_sum = step_sum + step
      let set_min = min(set_min, sstep)
      let set_max = max(set_max, sstep)
      let set_sum = set_sum + sstep
      let d2_worst = max(d2_worst, abs(d2dec[k] - d2set[k]))
      let e_worst = max(e_worst, abs(edec[k]))
      let count = count + 1
    end
  end
  let k = k + 1
end
let residual_mean_mV = 1e3*res_sum/count
let residual_spread_mV = 1e3*(res_max - res_min)
let residual_min_mV = 1e3*res_min
let residual_max_mV = 1e3*res_max
let step_dec_mean_mV = 1e3*step_sum/count
let step_dec_spread_mV = 1e3*(step_max - step_min)
let step_set_mean_mV = 1e3*set_sum/count
let step_set_spread_mV = 1e3*(set_max - set_min)
let d2_dev_worst_mV = 1e3*d2_worst
let s3_error_worst_mV = 1e3*e_worst
let first_settled = vset[0]
let last_settled = vset[cycles-1]
print count first_settled last_settled
print residual_mean_mV residual_spread_mV residual_min_mV residual_max_mV
print step_dec_mean_mV step_dec_spread_mV step_set_mean_mV step_set_spread_mV
print d2_dev_worst_mV s3_error_worst_mV

* gate charge of each phase over one rising edge, as a capacitance at VDDA
meas tran q_p1 integ i(vp1) from=8315n to=8322n
meas tran q_p1d integ i(vp1d) from=8315.5n to=8322n
meas tran q_p2 integ i(vp2) from=8252.5n to=8259n
meas tran q_p2d integ i(vp2d) from=8253n to=8259n
let gate_p1_fF = 1e15*abs(q_p1)/vdd
let gate_p1d_fF = 1e15*abs(q_p1d)/vdd
let gate_p2_fF = 1e15*abs(q_p2)/vdd
let gate_p2d_fF = 1e15*abs(q_p2d)/vdd
print gate_p1_fF gate_p1d_fF gate_p2_fF gate_p2d_fF

let points_per_cycle = length(time)/(17.25e-6/125e-9)
print points_per_cycle
write ramp_fast.raw v(vramp) v(xdut.s3) v(xdut.xaramp.xamp.d2)
.endc
.end
