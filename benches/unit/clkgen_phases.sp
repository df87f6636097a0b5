rg_clkgen phases, gaps, latch clock, stop state and current

* supplies, the clock generator has its own VDDA source
vdda vdda 0 pwl(0 0 100n {vdd})
vddc vddc 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})

* clock gated by the kit cell, stopped low from 1.3 to 1.6 us
.param tfirst=250n
vclk clksrc 0 pulse(0 {vddd} {tfirst} 0.2n 0.2n 62.3n 125n)
vgate gate 0 pwl(0 0 200n 0 200.2n {vddd} 1.22u {vddd} 1.2202u 0 1.52u 0 1.5202u {vddd})
xgate clkl clksrc gate vddd 0 sg13g2_lgcp_1
xdetect absent vdda vddd 0 rg_lshv_detect
xlsclk clkl clk absent vdda vddd 0 rg_lshv1 wp=1u

xdut clk p1 p2 p1d p2d p1db p2db lat vddc 0 rg_clkgen

* ramp switches and wire, and the comparator's gates
c1 p1 0 0.25p
c2 p2 0 0.25p
c1d p1d 0 0.25p
c2d p2d 0 0.25p
ccmp1 p1 0 2f
ccmp1d p1d 0 2f
ccmp1db p1db 0 3f
ccmp2d p2d 0 2f
ccmp2db p2db 0 3f
clat lat 0 15f

.option method=gear reltol=1e-4
.save v(clkl) v(clk) v(p1) v(p2) v(p1d) v(p2d) v(p1db) v(p2db) v(lat) i(vddc)
.tran 0.05n 1.8u

.csparam vh={vdd/2} vl={0.1*vdd} vu={0.9*vdd} vdh={vddd/2}

.control
run
print length(time)

* edges against the 1.2 V clock, rising edge of cycle 5 and falling edge after it
let tr = 250n + 4*125n
let tf = tr + 62.5n
let tw = tr - 10n
meas tran t_ref_rise when v(clkl)=$&vdh rise=1 td=$&tw
meas tran t_clk_rise when v(clk)=$&vh rise=1 td=$&tw
meas tran t_p1_fall when v(p1)=$&vh fall=1 td=$&tw
meas tran t_p1db_rise when v(p1db)=$&vh rise=1 td=$&tw
meas tran t_p1d_fall when v(p1d)=$&vh fall=1 td=$&tw
meas tran t_p2_rise when v(p2)=$&vh rise=1 td=$&tw
meas tran t_p2db_fall when v(p2db)=$&vh fall=1 td=$&tw
meas tran t_p2d_rise when v(p2d)=$&vh rise=1 td=$&tw
let tw = tf - 10n
meas tran t_ref_fall when v(clkl)=$&vdh fall=1 td=$&tw
meas tran t_clk_fall when v(clk)=$&vh fall=1 td=$&tw
meas tran t_lat_rise when v(lat)=$&vh rise=1 td=$&tw
meas tran t_p2_fall when v(p2)=$&vh fall=1 td=$&tw
meas tran t_p2db_rise when v(p2db)=$&vh rise=1 td=$&tw
meas tran t_p2d_fall when v(p2d)=$&vh fall=1 td=$&tw
meas tran t_p1_rise when v(p1)=$&vh rise=1 td=$&tw
meas tran t_p1db_fall when v(p1db)=$&vh fall=1 td=$&tw
meas tran t_p1d_rise when v(p1d)=$&vh rise=1 td=$&tw
meas tran t_lat_fall when v(lat)=$&vh fall=1 td=$&tw

* rising edge, delays from the 1.2 V clock in ns
let rise_clk_ns = (t_clk_rise - t_ref_rise)*1e9
let rise_p1_ns = (t_p1_fall - t_ref_rise)*1e9
let rise_p1db_ns = (t_p1db_rise - t_ref_rise)*1e9
let rise_p1d_ns = (t_p1d_fall - t_ref_rise)*1e9
let rise_p2_ns = (t_p2_rise - t_ref_rise)*1e9
let rise_p2db_ns = (t_p2db_fall - t_ref_rise)*1e9
let rise_p2d_ns = (t_p2d_rise - t_ref_rise)*1e9
print rise_clk_ns rise_p1_ns rise_p1db_ns rise_p1d_ns rise_p2_ns rise_p2db_ns rise_p2d_ns

* falling edge, delays from the 1.2 V clock in ns
let fall_clk_ns = (t_clk_fall - t_ref_fall)*1e9
let fall_lat_rise_ns = (t_lat_rise - t_ref_fall)*1e9
let fall_p2_ns = (t_p2_fall - t_ref_fall)*1e9
let fall_p2db_ns = (t_p2db_rise - t_ref_fall)*1e9
let fall_p2d_ns = (t_p2d_fall - t_ref_fall)*1e9
let fall_p1_ns = (t_p1_rise - t_ref_fall)*1e9
let fall_p1db_ns = (t_p1db_fall - t_ref_fall)*1e9
let fall_p1d_ns = (t_p1d_rise - t_ref_fall)*1e9
let fall_lat_fall_ns = (t_lat_fall - t_ref_fall)*1e9
print fall_clk_ns fall_lat_rise_ns fall_p2_ns fall_p2db_ns fall_p2d_ns fall_p1_ns fall_p1db_ns fall_p1d_ns fall_lat_fall_ns

* gaps in ns, a switch opening to the opposite one closing
let gap_p1_p2_ns = (t_p2_rise - t_p1_fall)*1e9
let gap_p1d_p2_ns = (t_p2_rise - t_p1d_fall)*1e9
let gap_p1d_p2db_ns = (t_p2db_fall - t_p1d_fall)*1e9
let gap_p1db_p2db_ns = (t_p2db_fall - t_p1db_rise)*1e9
let gap_p2_p1_ns = (t_p1_rise - t_p2_fall)*1e9
let gap_p2d_p1_ns = (t_p1_rise - t_p2d_fall)*1e9
let gap_p2d_p1db_ns = (t_p1db_fall - t_p2d_fall)*1e9
let gap_p2db_p1db_ns = (t_p1db_fall - t_p2db_rise)*1e9
let gap_p1_p1d_ns = (t_p1d_fall - t_p1_fall)*1e9
let gap_p2_p2d_ns = (t_p2d_fall - t_p2_fall)*1e9
let lat_width_ns = (t_lat_fall - t_lat_rise)*1e9
print gap_p1_p2_ns gap_p1d_p2_ns gap_p1d_p2db_ns gap_p1db_p2db_ns gap_p2_p1_ns gap_p2d_p1_ns gap_p2d_p1db_ns gap_p2db_p1db_ns gap_p1_p1d_ns gap_p2_p2d_ns lat_width_ns

* 10 to 90 % falls in ns
let tw = tr - 10n
meas tran f1a when v(p1)=$&vu fall=1 td=$&tw
meas tran f1b when v(p1)=$&vl fall=1 td=$&tw
meas tran f1da when v(p1d)=$&vu fall=1 td=$&tw
meas tran f1db when v(p1d)=$&vl fall=1 td=$&tw
let tw = tf - 10n
meas tran f2a when v(p2)=$&vu fall=1 td=$&tw
meas tran f2b when v(p2)=$&vl fall=1 td=$&tw
meas tran f2da when v(p2d)=$&vu fall=1 td=$&tw
meas tran f2db when v(p2d)=$&vl fall=1 td=$&tw
let fall_time_p1_ns = (f1b - f1a)*1e9
let fall_time_p1d_ns = (f1db - f1da)*1e9
let fall_time_p2_ns = (f2b - f2a)*1e9
let fall_time_p2d_ns = (f2db - f2da)*1e9
print fall_time_p1_ns fall_time_p1d_ns fall_time_p2_ns fall_time_p2d_ns

* stop state, clock held low
meas tran stop_p1_min min v(p1) from=1.3u to=1.5u
meas tran stop_p1d_min min v(p1d) from=1.3u to=1.5u
meas tran stop_p2_max max v(p2) from=1.3u to=1.5u
meas tran stop_p2d_max max v(p2d) from=1.3u to=1.5u
meas tran stop_lat_max max v(lat) from=1.3u to=1.5u

* supply current running and stopped
meas tran iclkgen_run avg i(vddc) from=500n to=1000n
meas tran iclkgen_stop avg i(vddc) from=1.3u to=1.5u
let iclkgen_run_uA = -iclkgen_run*1e6
let iclkgen_stop_uA = -iclkgen_stop*1e6
print iclkgen_run_uA iclkgen_stop_uA
.endc
.end
