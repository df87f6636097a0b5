hold: droop of the held gain-stage output over one ramp
.include benches/host.inc
.param cx=7p
.param tclk=125n
.param thold=256u
.param xphase=1

* ARM starts at tarm, HOLD at thold0, the ramp at tramp0
.param tarm={16*tclk}
.param thold0={tarm+32*tclk}
.param tramp0={thold0+2*tclk}

* Sample VHOLD 0.9 cycles after a rising clock edge, where the clock has been
* low for 50 ns and the latch and the staircase have settled.
.param tsample={0.9*tclk}
.param tfirst={thold0+tsample}
.param tlast={tfirst+thold}
.param tstop={tlast+10n}

* The gmin of 1e-15 S matters here. ngspice's default of 1e-12 S puts 3 pA
* across a junction at 3 V, against a budget of 7 pA into the summing node.
.option gmin=1e-15

* The whole-circuit decks' settings, reltol 1e-3, trtol 7, ngspice's charge
* tolerance, KLU and a 2 ns step, for the 2,100 clock cycles of this run.
* With a 50 ns step ngspice's smallest step (1e-11 of the largest) is
* 5e-19 s, and at ff_hot the first cut stopped at the clock edge at 13.875 us
* with a step of 6.25e-20 s; with the 2 ns step it runs past that edge.
.option reltol=1e-3 trtol=7
.option klu

* supplies, VDDD first, started from zero
vdda vdda 0 pwl(0 0 0.2u 0 1.2u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})

* host references and sensor
xhost vcm vexl vexh vg0 vr0 vrsl vrsh 0 rg_host
xsensor exc sense vdda 0 rg_sensor cx={cx}
.ic v(vcm)=1.000 v(vexl)=0.500 v(vexh)=1.462 v(vg0)=0.445 v(vr0)=0.350 v(vrsl)=0.600 v(vrsh)=0.980

* clock, rising edges at multiples of tclk
vclk clk_s 0 pulse(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})

* one phase: idle to ARM 0, ARM 16, EXCITE 16, HOLD 2, then the ramp
vrst1 rst1_s 0 pwl(0 {vddd} {tarm+6*tclk+1n} {vddd} {tarm+6*tclk+2n} 0 {thold0+tclk+1n} 0 {thold0+tclk+2n} {vddd})
vrst2 rst2_s 0 pwl(0 {vddd} {tarm+14*tclk+1n} {vddd} {tarm+14*tclk+2n} 0)
vsmp smp_s 0 pwl(0 {vddd} {thold0+1n} {vddd} {thold0+2n} 0)
vdrv drv_s 0 pwl(0 0 {tarm+16*tclk+1n} 0 {tarm+16*tclk+2n} {vddd} {tramp0+1n} {vddd} {tramp0+2n} 0)
vclr clr_s 0 pwl(0 {vddd} {tramp0+1n} {vddd} {tramp0+2n} 0)

* phase select from ARM 0, X with xphase = 1, Z with xphase = 0
vselx selx_s 0 pwl(0 0 {tarm+1n} 0 {tarm+2n} {xphase*vddd})
vselr selr_s 0 dc 0

* logic output buffers
xbclk clk clk_s vddd 0 sg13g2_buf_1
* the logic's clock net, its clock pins and wire
cwclk clk 0 50f
xbrst1 rst1 rst1_s vddd 0 sg13g2_buf_1
xbrst2 rst2 rst2_s vddd 0 sg13g2_buf_1
xbsmp smp smp_s vddd 0 sg13g2_buf_1
xbdrv drv drv_s vddd 0 sg13g2_buf_1
xbselr selr selr_s vddd 0 sg13g2_buf_1
xbselx selx selx_s vddd 0 sg13g2_buf_1
xbclr clr clr_s vddd 0 sg13g2_buf_1

* bias, the ramp's output on VDDA since the ramp is not in this bench
xbias vdda 0 ib_ctov ib_gain vdda ib_comp rg_bias

* level shifters as in rg_top
xdetect absent vdda vddd 0 rg_lshv_detect
* clock gated as the logic gates it, released once CLR falls at the start of
* the ramp, so the clock generator and comparator switch only in the ramp
xgate_enable clk_enable clr vddd 0 sg13g2_inv_1
xgate clk_g clk clk_enable vddd 0 sg13g2_lgcp_1
xls_clk clk_g clk_h absent vdda vddd 0 rg_lshv1 wp=1u
xls_rst1 rst1 rst1_h absent vdda vddd 0 rg_lshv1
xls_rst2 rst2 rst2_h absent vdda vddd 0 rg_lshv1
xls_smp smp smp_h smp_hb absent vdda vddd 0 rg_lshv
xls_drv drv drv_h drv_hb absent vdda vddd 0 rg_lshv wp=1u
xls_selr selr selr_h selr_hb absent vdda vddd 0 rg_lshv
xls_selx selx selx_h selx_hb absent vdda vddd 0 rg_lshv wp=1u
xls_clr clr clr_h absent vdda vddd 0 rg_lshv1

* front end
xcore sense exc vhold vcm vexl vexh vg0 rst1_h rst2_h smp_h smp_hb drv_h drv_hb selr_h selr_hb selx_h selx_hb
+ ib_ctov ib_gain vdda 0 rg_core

* clock generator, its ramp phases into the ramp switches' gate and wire load
xclk clk_h p1 p2 p1d p2d p1db p2db lat vdda 0 rg_clkgen
cp1 p1 0 0.25p
cp2 p2 0 0.25p
cp1d p1d 0 0.25p
cp2d p2d 0 0.25p

* comparator on the held output
xcomp stair vhold p1 p1d p1db p2d p2db lat clr_h trip_h vdda 0 ib_comp rg_comp
xwvhold vhold 0 cparasitic c=150f
xwstair stair 0 cparasitic c=150f

* Stand in for the ramp with a staircase of 0.95 mV a cycle from 0.35 V
* through 1 kohm. Each step takes 1 ns, 2.5 ns after a falling edge of the
* gated clock, where the ramp takes its step, so the decision at the next
* falling edge sees it settled.
bstair stair_s 0 v={0.35 + 0.95m*(floor(max((time-tramp0-1.5*tclk-2.5n)/tclk, 0)) + min((max((time-tramp0-1.5*tclk-2.5n)/tclk, 0) - floor(max((time-tramp0-1.5*tclk-2.5n)/tclk, 0)))*tclk/1n, 1))}
rstair stair_s stair 1k

* Cf2 meter, a 1 V/us ramp on the output plate of a second array
vmvh mvh 0 pwl(0 0 0.5u 0 1.5u 1)
vms2 ms2 0 dc 0
xmeter 0 0 0 0 0 ms2 mvh 0 rg_caparray

.csparam tfirst_s={tfirst}
.csparam tramp_s={tramp0+tsample}
.csparam tlast_s={tlast}
.csparam thold_s={thold}
.csparam tclk_s={tclk}
.csparam tstop_s={tstop}

.control
save v(vhold) v(stair) v(lat) v(trip_h) v(smp_h) v(xcore.s2) i(vms2)

* run one phase and hold to the end of a ramp
set stop_value = $&tstop_s
tran 2n $stop_value uic
rusage all
let points = length(time)
let points_a_cycle = points/(tstop_s/tclk_s)
print points points_a_cycle

* measure Cf2 from the plate current
meas tran ics2 avg i(vms2) from=0.8u to=1.3u
let cf2_pF = abs(ics2)/1e6*1e12
print cf2_pF

* sample VHOLD at the same point of a cycle
set first_value = $&tfirst_s
set ramp_value = $&tramp_s
set last_value = $&tlast_s
meas tran vheld find v(vhold) at=$first_value
meas tran vramp0 find v(vhold) at=$ramp_value
meas tran vend find v(vhold) at=$last_value
let held_V = vheld
let droop_mV = (vend - vheld)*1000
let switch_step_mV = (vramp0 - vheld)*1000
print held_V droop_mV switch_step_mV

* Leakage into the summing node lowers VHOLD, taken from the ramp part alone
let leak_pA = -(vend - vramp0)*cf2_pF*1e-12/(tlast_s - tramp_s)*1e12
print leak_pA

* trip of the comparator on the staircase
meas tran t_trip when v(trip_h)=1.5 rise=1
.endc
.end
