rg_clkgen and rg_comp decision path, stop state and device voltages

* supplies, the clock generator and the comparator on their own VDDA sources
vdda vdda 0 pwl(0 0 100n {vdd})
vddc vddc 0 pwl(0 0 100n {vdd})
vddcmp vddcmp 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})

* bias stand-in for rg_bias
ibcmp ib 0 0.5u

* clock gated by the kit cell, stopped low from 1.2 to 2.0 us
vclk clksrc 0 pulse(0 {vddd} 250n 0.2n 0.2n 62.3n 125n)
vgate gate 0 pwl(0 0 200n 0 200.2n {vddd} 1.2u {vddd} 1.2002u 0 1.95u 0 1.9502u {vddd})
xgate clkl clksrc gate vddd 0 sg13g2_lgcp_1
xdetect absent vdda vddd 0 rg_lshv_detect
xlsclk clkl clk absent vdda vddd 0 rg_lshv1 wp=1u
xdut clk p1 p2 p1d p2d p1db p2db lat vddc 0 rg_clkgen

* ramp switches of all units and wire
c1 p1 0 0.25p
c2 p2 0 0.25p
c1d p1d 0 0.25p
c2d p2d 0 0.25p

* clear in every p2 half, 15 to 45 ns after the rising edge, far from the decision
vclr clrsrc 0 pulse(0 {vddd} 15n 0.2n 0.2n 30n 125n)
xlsclr clrsrc clr absent vdda vddd 0 rg_lshv1

* held input, an op-amp output as 2 kohm into 0.25 pF, moved by 1 V while stopped
vinn inn_s 0 pwl(0 1.2 1.3u 1.2 1.6u 2.2)
rinn inn_s inn 2k
cinn inn 0 0.25p

* ramp input, inn's source plus a difference that changes in the p1 half
vdiff inp_s inn_s pwl(0n -0.005 220n -0.005 221n 0.005 345n 0.005 346n 0.005 470n 0.005 471n -0.005 595n -0.005 596n 0.005 720n 0.005 721n -0.005 845n -0.005 846n 0.005 970n 0.005 971n -0.005 1095n -0.005 1096n -0.005 1970n -0.005 1971n -0.005 2095n -0.005 2096n 0.005 2220n 0.005 2221n -0.005 2345n -0.005 2346n 0.005 2470n 0.005 2471n 0.0005 2595n 0.0005 2596n -0.005 2720n -0.005 2721n 0.0005 2845n 0.0005 2846n -0.005)
rinp inp_s inp 2k
cinp inp 0 0.25p

xcmp inp inn p1 p1d p1db p2d p2db lat clr trip vddcmp 0 ib rg_comp

* trip shifter to 1.2 V and its wire, as in rg_top
* Keep this load: unloaded, trip dipped 0.13 V below ground at the set edge at
* -40 C and 3.6 V, against 0.09 V with it.
xlvtrip trip trip_l vdda vddd 0 rg_lslv
cwtrip trip_l 0 50f

.option method=gear reltol=1e-4
.save v(clkl) v(trip) v(xcmp.vb) v(xcmp.gp) v(xcmp.gn) v(xcmp.op) v(xcmp.on) i(vddcmp) i(vddc)
.save v(clk) v(clr) v(ib) v(inn) v(inp) v(lat) v(p1) v(p1d) v(p1db) v(p2) v(p2d) v(p2db) v(trip) v(vddc) v(vddcmp) v(xcmp.bn) v(xcmp.bp) v(xcmp.cascode) v(xcmp.drain_n) v(xcmp.drain_p) v(xcmp.dummy) v(xcmp.gn) v(xcmp.gp) v(xcmp.nbias) v(xcmp.on) v(xcmp.op) v(xcmp.set) v(xcmp.sn) v(xcmp.sp) v(xcmp.tail) v(xcmp.tl) v(xcmp.tripb) v(xcmp.vb) v(xcmp.xn) v(xcmp.xp) v(xdut.clk1) v(xdut.clk2) v(xdut.clk3) v(xdut.xlat.mid) v(xdut.xp1.mid) v(xdut.xp1d.mid) v(xdut.xp2.mid) v(xdut.xp2d.mid)
.tran 0.05n 3u

.csparam vh={vdd/2}

.control
run
print length(time)
write decision_path.raw
rusage totiter accept rejected

* decisions, trip read 40 ns after each falling edge
compose cycles values 0 1 2 3 4 5 6 7 14 15 16 17 18 19 20 21
compose expect values 1 1 0 1 0 1 0 0 0 1 0 1 1 0 1 0
let n = length(cycles)
let wrong = 0
let i = 0
while i < n
  let tread = 250n + 125n*cycles[i] + 102.5n
  meas tran tripv find v(trip) at=$&tread
  let got = 0
  if tripv > vh
    let got = 1
  end
  if got <> expect[i]
    let wrong = wrong + 1
  end
  let i = i + 1
end
print wrong

* decision time and capture, 5 mV at cycle 3 and 0.5 mV at cycle 18
let tedge = 250n + 125n*3 + 55n
meas tran tlat_5m when v(lat)=$&vh rise=1 td=$&tedge
meas tran tlatf_5m when v(lat)=$&vh fall=1 td=$&tedge
meas tran ttrip_5m when v(trip)=$&vh rise=1 td=$&tedge
let decision_5mV_ns = (ttrip_5m - tlat_5m)*1e9
let capture_margin_5mV_ns = (tlatf_5m - ttrip_5m)*1e9
let tedge = 250n + 125n*18 + 55n
meas tran tlat_05m when v(lat)=$&vh rise=1 td=$&tedge
meas tran tlatf_05m when v(lat)=$&vh fall=1 td=$&tedge
meas tran ttrip_05m when v(trip)=$&vh rise=1 td=$&tedge
let decision_0p5mV_ns = (ttrip_05m - tlat_05m)*1e9
let capture_margin_0p5mV_ns = (tlatf_05m - ttrip_05m)*1e9
print decision_5mV_ns capture_margin_5mV_ns decision_0p5mV_ns capture_margin_0p5mV_ns

* stop state, plates on vb, latch in reset, nothing moving
meas tran stop_plate_p find v(xcmp.gp) at=1.9u
meas tran stop_vb find v(xcmp.vb) at=1.9u
meas tran stop_op_min min v(xcmp.op) from=1.7u to=1.9u
meas tran stop_on_min min v(xcmp.on) from=1.7u to=1.9u
let stop_plate_offset_mV = (stop_plate_p - stop_vb)*1e3
print stop_plate_offset_mV
meas tran icomp_stop avg i(vddcmp) from=1.7u to=1.9u
meas tran icomp_run avg i(vddcmp) from=0.5u to=1.1u
meas tran iclkgen_run avg i(vddc) from=0.5u to=1.1u
let icomp_run_uA = -icomp_run*1e6
let icomp_stop_uA = -icomp_stop*1e6
let iclkgen_run_uA = -iclkgen_run*1e6
print icomp_run_uA icomp_stop_uA iclkgen_run_uA

* largest device voltages of both blocks, from 100 ns on, the supplies being up
let vgs_max = 0
let vgd_max = 0
let vds_max = 0
let vds_max = max(vds_max, vecmax(abs(0-v(lat))))
let vds_max = max(vds_max, vecmax(abs(0-v(p1))))
let vds_max = max(vds_max, vecmax(abs(0-v(p1d))))
let vds_max = max(vds_max, vecmax(abs(0-v(p1db))))
let vds_max = max(vds_max, vecmax(abs(0-v(p2))))
let vds_max = max(vds_max, vecmax(abs(0-v(p2d))))
let vds_max = max(vds_max, vecmax(abs(0-v(p2db))))
let vds_max = max(vds_max, vecmax(abs(0-v(xdut.clk1))))
let vds_max = max(vds_max, vecmax(abs(0-v(xdut.clk2))))
let vds_max = max(vds_max, vecmax(abs(0-v(xdut.clk3))))
let vds_max = max(vds_max, vecmax(abs(v(lat)-v(xdut.xlat.mid))))
let vds_max = max(vds_max, vecmax(abs(v(p1)-v(xdut.xp1.mid))))
let vds_max = max(vds_max, vecmax(abs(v(p1d)-v(xdut.xp1d.mid))))
let vds_max = max(vds_max, vecmax(abs(v(p1db)-v(vddc))))
let vds_max = max(vds_max, vecmax(abs(v(p2)-v(xdut.xp2.mid))))
let vds_max = max(vds_max, vecmax(abs(v(p2d)-v(xdut.xp2d.mid))))
let vds_max = max(vds_max, vecmax(abs(v(p2db)-v(vddc))))
let vds_max = max(vds_max, vecmax(abs(v(vddc)-v(xdut.clk1))))
let vds_max = max(vds_max, vecmax(abs(v(vddc)-v(xdut.clk2))))
let vds_max = max(vds_max, vecmax(abs(v(vddc)-v(xdut.clk3))))
let vds_max = max(vds_max, vecmax(abs(v(vddc)-v(xdut.xlat.mid))))
let vds_max = max(vds_max, vecmax(abs(v(vddc)-v(xdut.xp1.mid))))
let vds_max = max(vds_max, vecmax(abs(v(vddc)-v(xdut.xp1d.mid))))
let vds_max = max(vds_max, vecmax(abs(v(vddc)-v(xdut.xp2.mid))))
let vds_max = max(vds_max, vecmax(abs(v(vddc)-v(xdut.xp2d.mid))))
let vgd_max = max(vgd_max, vecmax(abs(v(clk)-v(lat))))
let vgd_max = max(vgd_max, vecmax(abs(v(clk)-v(p1))))
let vgd_max = max(vgd_max, vecmax(abs(v(clk)-v(xdut.clk1))))
let vgd_max = max(vgd_max, vecmax(abs(v(clk)-v(xdut.xlat.mid))))
let vgd_max = max(vgd_max, vecmax(abs(v(clk)-v(xdut.xp1.mid))))
let vgd_max = max(vgd_max, vecmax(abs(v(lat)-v(p1d))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1)-v(p2d))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1d)-v(p1db))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1d)-v(p2))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1d)-v(p2d))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1d)-v(xdut.clk2))))
let vgd_max = max(vgd_max, vecmax(abs(v(p2)-v(xdut.clk1))))
let vgd_max = max(vgd_max, vecmax(abs(v(p2d)-v(p2db))))
let vgd_max = max(vgd_max, vecmax(abs(v(p2d)-v(xdut.clk3))))
let vgd_max = max(vgd_max, vecmax(abs(v(xdut.clk1)-v(xdut.clk2))))
let vgd_max = max(vgd_max, vecmax(abs(v(xdut.clk1)-v(xdut.xp2.mid))))
let vgd_max = max(vgd_max, vecmax(abs(v(xdut.clk2)-v(xdut.clk3))))
let vgd_max = max(vgd_max, vecmax(abs(v(xdut.clk2)-v(xdut.xp1d.mid))))
let vgd_max = max(vgd_max, vecmax(abs(v(xdut.clk3)-v(xdut.xp2d.mid))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(clk))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(p1d))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(p2d))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xdut.clk1))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xdut.clk2))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xdut.clk3))))
let vgs_max = max(vgs_max, vecmax(abs(v(clk)-v(vddc))))
let vgs_max = max(vgs_max, vecmax(abs(v(p1d)-v(vddc))))
let vgs_max = max(vgs_max, vecmax(abs(v(p1d)-v(xdut.xlat.mid))))
let vgs_max = max(vgs_max, vecmax(abs(v(p1d)-v(xdut.xp2.mid))))
let vgs_max = max(vgs_max, vecmax(abs(v(p1d)-v(xdut.xp2d.mid))))
let vgs_max = max(vgs_max, vecmax(abs(v(p2d)-v(vddc))))
let vgs_max = max(vgs_max, vecmax(abs(v(p2d)-v(xdut.xp1.mid))))
let vgs_max = max(vgs_max, vecmax(abs(v(p2d)-v(xdut.xp1d.mid))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddc)-v(xdut.clk1))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddc)-v(xdut.clk2))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddc)-v(xdut.clk3))))
let vds_max = max(vds_max, vecmax(abs(0-v(trip))))
let vds_max = max(vds_max, vecmax(abs(0-v(xcmp.dummy))))
let vds_max = max(vds_max, vecmax(abs(0-v(xcmp.nbias))))
let vds_max = max(vds_max, vecmax(abs(0-v(xcmp.set))))
let vds_max = max(vds_max, vecmax(abs(0-v(xcmp.tail))))
let vds_max = max(vds_max, vecmax(abs(0-v(xcmp.tl))))
let vds_max = max(vds_max, vecmax(abs(0-v(xcmp.tripb))))
let vds_max = max(vds_max, vecmax(abs(0-v(xcmp.vb))))
let vds_max = max(vds_max, vecmax(abs(v(ib)-v(vddcmp))))
let vds_max = max(vds_max, vecmax(abs(v(inn)-v(xcmp.bn))))
let vds_max = max(vds_max, vecmax(abs(v(inn)-v(xcmp.bp))))
let vds_max = max(vds_max, vecmax(abs(v(inp)-v(xcmp.bp))))
let vds_max = max(vds_max, vecmax(abs(v(trip)-v(vddcmp))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.cascode))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.dummy))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.nbias))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.on))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.op))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.set))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.sn))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.sp))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.tripb))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.xn))))
let vds_max = max(vds_max, vecmax(abs(v(vddcmp)-v(xcmp.xp))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.cascode)-v(xcmp.vb))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.drain_n)-v(xcmp.sn))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.drain_n)-v(xcmp.tail))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.drain_p)-v(xcmp.sp))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.drain_p)-v(xcmp.tail))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.gn)-v(xcmp.vb))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.gp)-v(xcmp.vb))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.on)-v(xcmp.xn))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.op)-v(xcmp.xp))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.tl)-v(xcmp.xn))))
let vds_max = max(vds_max, vecmax(abs(v(xcmp.tl)-v(xcmp.xp))))
let vgd_max = max(vgd_max, vecmax(abs(v(clr)-v(trip))))
let vgd_max = max(vgd_max, vecmax(abs(v(ib)-v(xcmp.cascode))))
let vgd_max = max(vgd_max, vecmax(abs(v(ib)-v(xcmp.nbias))))
let vgd_max = max(vgd_max, vecmax(abs(v(ib)-v(xcmp.sn))))
let vgd_max = max(vgd_max, vecmax(abs(v(ib)-v(xcmp.sp))))
let vgd_max = max(vgd_max, vecmax(abs(v(lat)-v(xcmp.on))))
let vgd_max = max(vgd_max, vecmax(abs(v(lat)-v(xcmp.op))))
let vgd_max = max(vgd_max, vecmax(abs(v(lat)-v(xcmp.tl))))
let vgd_max = max(vgd_max, vecmax(abs(v(lat)-v(xcmp.xn))))
let vgd_max = max(vgd_max, vecmax(abs(v(lat)-v(xcmp.xp))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1)-v(xcmp.gn))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1)-v(xcmp.gp))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1d)-v(xcmp.bn))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1d)-v(xcmp.bp))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1db)-v(xcmp.bn))))
let vgd_max = max(vgd_max, vecmax(abs(v(p1db)-v(xcmp.bp))))
let vgd_max = max(vgd_max, vecmax(abs(v(p2d)-v(xcmp.bn))))
let vgd_max = max(vgd_max, vecmax(abs(v(p2d)-v(xcmp.bp))))
let vgd_max = max(vgd_max, vecmax(abs(v(p2db)-v(xcmp.bn))))
let vgd_max = max(vgd_max, vecmax(abs(v(p2db)-v(xcmp.bp))))
let vgd_max = max(vgd_max, vecmax(abs(v(trip)-v(xcmp.tripb))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.cascode)-v(xcmp.sn))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.cascode)-v(xcmp.sp))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.drain_n)-v(xcmp.gp))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.drain_p)-v(xcmp.gn))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.dummy)-v(xcmp.on))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.nbias)-v(xcmp.tail))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.on)-v(xcmp.op))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.op)-v(xcmp.set))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.set)-v(xcmp.tripb))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.sn)-v(xcmp.xn))))
let vgd_max = max(vgd_max, vecmax(abs(v(xcmp.sp)-v(xcmp.xp))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(clr))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(lat))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(trip))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xcmp.nbias))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xcmp.on))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xcmp.op))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xcmp.set))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xcmp.tripb))))
let vgs_max = max(vgs_max, vecmax(abs(0-v(xcmp.vb))))
let vgs_max = max(vgs_max, vecmax(abs(v(ib)-v(vddcmp))))
let vgs_max = max(vgs_max, vecmax(abs(v(inn)-v(p1d))))
let vgs_max = max(vgs_max, vecmax(abs(v(inn)-v(p1db))))
let vgs_max = max(vgs_max, vecmax(abs(v(inn)-v(p2d))))
let vgs_max = max(vgs_max, vecmax(abs(v(inn)-v(p2db))))
let vgs_max = max(vgs_max, vecmax(abs(v(inp)-v(p2d))))
let vgs_max = max(vgs_max, vecmax(abs(v(inp)-v(p2db))))
let vgs_max = max(vgs_max, vecmax(abs(v(lat)-v(vddcmp))))
let vgs_max = max(vgs_max, vecmax(abs(v(p1)-v(xcmp.vb))))
let vgs_max = max(vgs_max, vecmax(abs(v(trip)-v(vddcmp))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddcmp)-v(xcmp.on))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddcmp)-v(xcmp.op))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddcmp)-v(xcmp.sn))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddcmp)-v(xcmp.sp))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddcmp)-v(xcmp.tripb))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.cascode)-v(xcmp.drain_n))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.cascode)-v(xcmp.drain_p))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.cascode)-v(xcmp.vb))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.gn)-v(xcmp.tail))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.gp)-v(xcmp.tail))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.on)-v(xcmp.xp))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.op)-v(xcmp.xn))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.sn)-v(xcmp.tl))))
let vgs_max = max(vgs_max, vecmax(abs(v(xcmp.sp)-v(xcmp.tl))))
print vgs_max vgd_max vds_max
.endc
.end
