rg_clkgen phases, gaps, latch clock and current

* supplies, the clock generator has its own VDDA source
vdda vdda 0 pwl(0 0 100n {vdd})
vddc vddc 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})

* clock and fast-test enable through kit buffers and shifters
vclk clksrc 0 pulse(0 {vddd} 20n 1n 1n 61.5n 125n)
rclk clksrc clkr 1k
xbclk clkl clkr vddd 0 sg13g2_buf_1
xdetect absent vdda vddd 0 rg_lshv_detect
xlsclk clkl clk clkn absent vdda vddd 0 rg_lshv
vfast fastsrc 0 pwl(0 0 1.0u 0 1.001u {vddd})
rfast fastsrc fastr 1k
xbfast fastl fastr vddd 0 sg13g2_buf_1
xlsfast fastl fast fastn absent vdda vddd 0 rg_lshv

xdut clk fast 0 p1 p2 p1d p2d p1x p2x p1xd p2xd lat vddc 0 rg_clkgen

* loads, ramp switch gates and one comparator latch input
c1 p1 0 0.2p
c2 p2 0 0.2p
c1d p1d 0 0.2p
c2d p2d 0 0.2p
c1x p1x 0 1p
c2x p2x 0 1p
c1xd p1xd 0 1p
c2xd p2xd 0 1p
clat lat 0 50f

.option method=gear reltol=1e-4
.save v(clk) v(p1) v(p2) v(p1d) v(p2d) v(p1x) v(p2x) v(p1xd) v(p2xd) v(lat) i(vddc)
.tran 0.05n 1.8u uic

* non-overlap in normal mode
.meas tran gap_p1_p2 trig v(p1) val={vdd/2} fall=1 td=500n targ v(p2) val={vdd/2} rise=1 td=500n
.meas tran gap_p2_p1 trig v(p2) val={vdd/2} fall=1 td=500n targ v(p1) val={vdd/2} rise=1 td=500n
.meas tran gap_p1d_p2 trig v(p1d) val={vdd/2} fall=1 td=500n targ v(p2) val={vdd/2} rise=1 td=500n
.meas tran gap_p2d_p1 trig v(p2d) val={vdd/2} fall=1 td=500n targ v(p1) val={vdd/2} rise=1 td=500n
.meas tran width_p1 trig v(p1) val={vdd/2} rise=1 td=500n targ v(p1) val={vdd/2} fall=1 td=500n
.meas tran width_p2 trig v(p2) val={vdd/2} rise=1 td=560n targ v(p2) val={vdd/2} fall=1 td=600n
.meas tran delay_p1d_fall trig v(p1) val={vdd/2} fall=1 td=500n targ v(p1d) val={vdd/2} fall=1 td=500n
.meas tran delay_p2d_fall trig v(p2) val={vdd/2} fall=1 td=500n targ v(p2d) val={vdd/2} fall=1 td=500n
.meas tran delay_p1d_rise trig v(p1) val={vdd/2} rise=1 td=500n targ v(p1d) val={vdd/2} rise=1 td=500n
.meas tran delay_p2d_rise trig v(p2) val={vdd/2} rise=1 td=500n targ v(p2d) val={vdd/2} rise=1 td=500n

* phases against the clock
.meas tran delay_clk_p1_rise trig v(clk) val={vdd/2} rise=1 td=500n targ v(p1) val={vdd/2} rise=1 td=500n
.meas tran delay_clk_p1_fall trig v(clk) val={vdd/2} fall=1 td=500n targ v(p1) val={vdd/2} fall=1 td=500n
.meas tran delay_clk_lat_rise trig v(clk) val={vdd/2} rise=1 td=500n targ v(lat) val={vdd/2} rise=1 td=500n
.meas tran delay_clk_lat_fall trig v(clk) val={vdd/2} fall=1 td=500n targ v(lat) val={vdd/2} fall=1 td=500n
.meas tran gap_lat_p2 trig v(lat) val={vdd/2} fall=1 td=500n targ v(p2) val={vdd/2} rise=1 td=500n

* fast-test phases, static with fast low
.meas tran p1x_max_slow max v(p1x) from=500n to=1000n
.meas tran p1x_min_slow min v(p1x) from=500n to=1000n
.meas tran p1xd_min_slow min v(p1xd) from=500n to=1000n
.meas tran p2x_max_slow max v(p2x) from=500n to=1000n
.meas tran p2xd_max_slow max v(p2xd) from=500n to=1000n

* fast-test phases with fast high
.meas tran gap_p1x_p2x trig v(p1x) val={vdd/2} fall=1 td=1.3u targ v(p2x) val={vdd/2} rise=1 td=1.3u
.meas tran gap_p2x_p1x trig v(p2x) val={vdd/2} fall=1 td=1.3u targ v(p1x) val={vdd/2} rise=1 td=1.3u
.meas tran gap_p1xd_p2x trig v(p1xd) val={vdd/2} fall=1 td=1.3u targ v(p2x) val={vdd/2} rise=1 td=1.3u
.meas tran gap_p2xd_p1x trig v(p2xd) val={vdd/2} fall=1 td=1.3u targ v(p1x) val={vdd/2} rise=1 td=1.3u
.meas tran delay_p1_p1x_fall trig v(p1) val={vdd/2} fall=1 td=1.3u targ v(p1x) val={vdd/2} fall=1 td=1.3u
.meas tran delay_p2_p2x_rise trig v(p2) val={vdd/2} rise=1 td=1.3u targ v(p2x) val={vdd/2} rise=1 td=1.3u
.meas tran tr_p1x trig v(p1x) val={0.1*vdd} rise=1 td=1.3u targ v(p1x) val={0.9*vdd} rise=1 td=1.3u
.meas tran tf_p2x trig v(p2x) val={0.9*vdd} fall=1 td=1.3u targ v(p2x) val={0.1*vdd} fall=1 td=1.3u

* supply current of the clock generator alone
.meas tran iclkgen_normal avg i(vddc) from=500n to=1000n
.meas tran iclkgen_fast avg i(vddc) from=1.3u to=1.8u

.control
run
print length(time)
.endc
.end
