rg_lshv shifters at their loads in rg_top, delays, static current and stress

* supplies, VDDD lost from 0.8 to 1.3 us
vdda vdda 0 {vdd}
vddd vddd 0 pwl(0 {vddd} 0.8u {vddd} 0.85u 0 1.3u 0 1.35u {vddd})

* logic-level stimulus, one kit buffer a shifter as from the logic
vstim stim 0 pulse(0 {vddd} 50n 0.2n 0.2n 62.3n 125n 4)
rstim stim stimr 1k
xdetect absent vdda vddd 0 rg_lshv_detect

* clk: rg_clkgen input
xbuf_clk in_clk stimr vddd 0 sg13g2_buf_1
xls_clk in_clk clk_h absent vdda vddd 0 rg_lshv1 wp=1u
cclk clk_h 0 30f

* rst1: reset switches 4/0.6 and 10/0.6 plus wire
xbuf_rst1 in_rst1 stimr vddd 0 sg13g2_buf_1
xls_rst1 in_rst1 rst1_h absent vdda vddd 0 rg_lshv1
crst1 rst1_h 0 40f

* rst2: Cf2 short 2/0.6 plus wire
xbuf_rst2 in_rst2 stimr vddd 0 sg13g2_buf_1
xls_rst2 in_rst2 rst2_h absent vdda vddd 0 rg_lshv1
crst2 rst2_h 0 15f

* rstr: ramp reset 4/0.6 plus wire
xbuf_rstr in_rstr stimr vddd 0 sg13g2_buf_1
xls_rstr in_rstr rstr_h absent vdda vddd 0 rg_lshv1
crstr rstr_h 0 50f

* clr: comparator set-reset latch
xbuf_clr in_clr stimr vddd 0 sg13g2_buf_1
xls_clr in_clr clr_h absent vdda vddd 0 rg_lshv1
cclr clr_h 0 20f

* fast: static fast-test switches in rg_ramp
xbuf_fast in_fast stimr vddd 0 sg13g2_buf_1
xls_fast in_fast fast_h absent vdda vddd 0 rg_lshv1 wp=1u
cfast fast_h 0 100f

* smp: hold T-switch 2/0.6 and 1/0.6, inner-node switch 1/0.6
xbuf_smp in_smp stimr vddd 0 sg13g2_buf_1
xls_smp in_smp smp_h smp_hb absent vdda vddd 0 rg_lshv
csmp smp_h 0 20f
csmpb smp_hb 0 15f

* drv: three step or rest switches, 50 um of gate a side
xbuf_drv in_drv stimr vddd 0 sg13g2_buf_1
xls_drv in_drv drv_h drv_hb absent vdda vddd 0 rg_lshv wp=1u
cdrv drv_h 0 130f
cdrvb drv_hb 0 130f

* selr: Cr select switches, 10 um a side
xbuf_selr in_selr stimr vddd 0 sg13g2_buf_1
xls_selr in_selr selr_h selr_hb absent vdda vddd 0 rg_lshv
cselr selr_h 0 35f
cselrb selr_hb 0 35f

* selx: Coff and EXC select switches, 40 um a side
xbuf_selx in_selx stimr vddd 0 sg13g2_buf_1
xls_selx in_selx selx_h selx_hb absent vdda vddd 0 rg_lshv wp=1u
cselx selx_h 0 110f
cselxb selx_hb 0 110f

.option method=gear reltol=1e-4
* logic inputs, where each delay starts
.save v(in_clk) v(in_rst1) v(in_rst2) v(in_rstr) v(in_clr) v(in_fast) v(in_smp) v(in_drv) v(in_selr) v(in_selx)
.save v(absent) v(clk_h) v(clr_h) v(drv_h) v(drv_hb) v(fast_h) v(rst1_h) v(rst2_h) v(rstr_h) v(selr_h) v(selr_hb) v(selx_h) v(selx_hb) v(smp_h) v(smp_hb) v(vdda) v(vddd) v(xls_clk.ina) v(xls_clk.inb) v(xls_clk.nb) v(xls_clr.ina) v(xls_clr.inb) v(xls_clr.nb) v(xls_drv.ina) v(xls_drv.inb) v(xls_fast.ina) v(xls_fast.inb) v(xls_fast.nb) v(xls_rst1.ina) v(xls_rst1.inb) v(xls_rst1.nb) v(xls_rst2.ina) v(xls_rst2.inb) v(xls_rst2.nb) v(xls_rstr.ina) v(xls_rstr.inb) v(xls_rstr.nb) v(xls_selr.ina) v(xls_selr.inb) v(xls_selx.ina) v(xls_selx.inb) v(xls_smp.ina) v(xls_smp.inb) i(vdda) i(vddd)
.tran 0.1n 1.6u

* delays from the logic edge to mid-swing, second pulse
.meas tran clk_rise trig v(in_clk) val={vddd/2} rise=2 targ v(clk_h) val={vdd/2} rise=2
.meas tran clk_fall trig v(in_clk) val={vddd/2} fall=2 targ v(clk_h) val={vdd/2} fall=2
.meas tran rst1_rise trig v(in_rst1) val={vddd/2} rise=2 targ v(rst1_h) val={vdd/2} rise=2
.meas tran rst1_fall trig v(in_rst1) val={vddd/2} fall=2 targ v(rst1_h) val={vdd/2} fall=2
.meas tran rst2_rise trig v(in_rst2) val={vddd/2} rise=2 targ v(rst2_h) val={vdd/2} rise=2
.meas tran rst2_fall trig v(in_rst2) val={vddd/2} fall=2 targ v(rst2_h) val={vdd/2} fall=2
.meas tran rstr_rise trig v(in_rstr) val={vddd/2} rise=2 targ v(rstr_h) val={vdd/2} rise=2
.meas tran rstr_fall trig v(in_rstr) val={vddd/2} fall=2 targ v(rstr_h) val={vdd/2} fall=2
.meas tran clr_rise trig v(in_clr) val={vddd/2} rise=2 targ v(clr_h) val={vdd/2} rise=2
.meas tran clr_fall trig v(in_clr) val={vddd/2} fall=2 targ v(clr_h) val={vdd/2} fall=2
.meas tran fast_rise trig v(in_fast) val={vddd/2} rise=2 targ v(fast_h) val={vdd/2} rise=2
.meas tran fast_fall trig v(in_fast) val={vddd/2} fall=2 targ v(fast_h) val={vdd/2} fall=2
.meas tran smp_rise trig v(in_smp) val={vddd/2} rise=2 targ v(smp_h) val={vdd/2} rise=2
.meas tran smp_fall trig v(in_smp) val={vddd/2} fall=2 targ v(smp_h) val={vdd/2} fall=2
.meas tran smpb_rise trig v(in_smp) val={vddd/2} fall=2 targ v(smp_hb) val={vdd/2} rise=2
.meas tran smpb_fall trig v(in_smp) val={vddd/2} rise=2 targ v(smp_hb) val={vdd/2} fall=2
.meas tran drv_rise trig v(in_drv) val={vddd/2} rise=2 targ v(drv_h) val={vdd/2} rise=2
.meas tran drv_fall trig v(in_drv) val={vddd/2} fall=2 targ v(drv_h) val={vdd/2} fall=2
.meas tran drvb_rise trig v(in_drv) val={vddd/2} fall=2 targ v(drv_hb) val={vdd/2} rise=2
.meas tran drvb_fall trig v(in_drv) val={vddd/2} rise=2 targ v(drv_hb) val={vdd/2} fall=2
.meas tran selr_rise trig v(in_selr) val={vddd/2} rise=2 targ v(selr_h) val={vdd/2} rise=2
.meas tran selr_fall trig v(in_selr) val={vddd/2} fall=2 targ v(selr_h) val={vdd/2} fall=2
.meas tran selrb_rise trig v(in_selr) val={vddd/2} fall=2 targ v(selr_hb) val={vdd/2} rise=2
.meas tran selrb_fall trig v(in_selr) val={vddd/2} rise=2 targ v(selr_hb) val={vdd/2} fall=2
.meas tran selx_rise trig v(in_selx) val={vddd/2} rise=2 targ v(selx_h) val={vdd/2} rise=2
.meas tran selx_fall trig v(in_selx) val={vddd/2} fall=2 targ v(selx_h) val={vdd/2} fall=2
.meas tran selxb_rise trig v(in_selx) val={vddd/2} fall=2 targ v(selx_hb) val={vdd/2} rise=2
.meas tran selxb_fall trig v(in_selx) val={vddd/2} rise=2 targ v(selx_hb) val={vdd/2} fall=2

* clock edges, 10 to 90 %
.meas tran clk_tr trig v(clk_h) val={0.1*vdd} rise=2 targ v(clk_h) val={0.9*vdd} rise=2
.meas tran clk_tf trig v(clk_h) val={0.9*vdd} fall=2 targ v(clk_h) val={0.1*vdd} fall=2

* static supply currents with the inputs high, low and VDDD absent
.meas tran idda_high avg i(vdda) from=400n to=420n
.meas tran iddd_high avg i(vddd) from=400n to=420n
.meas tran idda_low avg i(vdda) from=700n to=780n
.meas tran iddd_low avg i(vddd) from=700n to=780n
.meas tran idda_absent avg i(vdda) from=1.2u to=1.28u

* outputs held low while VDDD is absent
.meas tran absent_high find v(absent) at=1.25u
.meas tran absent_low find v(absent) at=1.55u
.meas tran clk_absent find v(clk_h) at=1.25u
.meas tran drv_absent find v(drv_h) at=1.25u
.meas tran drvb_absent find v(drv_hb) at=1.25u

.control
run
print length(time)

* find the largest gate-source, gate-drain and drain-source voltage of the HV devices
let vgs_max = 0
let vgd_max = 0
let vds_max = 0
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(absent))))
let vds_max = max(vds_max, vecmax(abs(v(absent)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(absent))))
let vds_max = max(vds_max, vecmax(abs(v(absent)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_clk.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(xls_clk.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_clk.nb)-v(xls_clk.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_clk.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(clk_h))))
let vds_max = max(vds_max, vecmax(abs(v(clk_h)-v(xls_clk.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(clk_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(clk_h)-v(xls_clk.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_clk.nb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(xls_clk.nb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(xls_clk.nb)-v(clk_h))))
let vds_max = max(vds_max, vecmax(abs(v(clk_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(clk_h))))
let vds_max = max(vds_max, vecmax(abs(v(clk_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_rst1.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(xls_rst1.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_rst1.nb)-v(xls_rst1.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_rst1.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(rst1_h))))
let vds_max = max(vds_max, vecmax(abs(v(rst1_h)-v(xls_rst1.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(rst1_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(rst1_h)-v(xls_rst1.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_rst1.nb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(xls_rst1.nb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(xls_rst1.nb)-v(rst1_h))))
let vds_max = max(vds_max, vecmax(abs(v(rst1_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(rst1_h))))
let vds_max = max(vds_max, vecmax(abs(v(rst1_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_rst2.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(xls_rst2.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_rst2.nb)-v(xls_rst2.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_rst2.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(rst2_h))))
let vds_max = max(vds_max, vecmax(abs(v(rst2_h)-v(xls_rst2.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(rst2_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(rst2_h)-v(xls_rst2.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_rst2.nb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(xls_rst2.nb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(xls_rst2.nb)-v(rst2_h))))
let vds_max = max(vds_max, vecmax(abs(v(rst2_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(rst2_h))))
let vds_max = max(vds_max, vecmax(abs(v(rst2_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_rstr.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(xls_rstr.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_rstr.nb)-v(xls_rstr.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_rstr.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(rstr_h))))
let vds_max = max(vds_max, vecmax(abs(v(rstr_h)-v(xls_rstr.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(rstr_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(rstr_h)-v(xls_rstr.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_rstr.nb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(xls_rstr.nb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(xls_rstr.nb)-v(rstr_h))))
let vds_max = max(vds_max, vecmax(abs(v(rstr_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(rstr_h))))
let vds_max = max(vds_max, vecmax(abs(v(rstr_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_clr.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(xls_clr.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_clr.nb)-v(xls_clr.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_clr.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(clr_h))))
let vds_max = max(vds_max, vecmax(abs(v(clr_h)-v(xls_clr.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(clr_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(clr_h)-v(xls_clr.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_clr.nb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(xls_clr.nb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(xls_clr.nb)-v(clr_h))))
let vds_max = max(vds_max, vecmax(abs(v(clr_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(clr_h))))
let vds_max = max(vds_max, vecmax(abs(v(clr_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_fast.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(xls_fast.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_fast.nb)-v(xls_fast.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_fast.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(fast_h))))
let vds_max = max(vds_max, vecmax(abs(v(fast_h)-v(xls_fast.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(fast_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(fast_h)-v(xls_fast.nb))))
let vds_max = max(vds_max, vecmax(abs(v(xls_fast.nb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(xls_fast.nb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(xls_fast.nb)-v(fast_h))))
let vds_max = max(vds_max, vecmax(abs(v(fast_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(fast_h))))
let vds_max = max(vds_max, vecmax(abs(v(fast_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_smp.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(smp_hb))))
let vds_max = max(vds_max, vecmax(abs(v(smp_hb)-v(xls_smp.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_smp.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(smp_h))))
let vds_max = max(vds_max, vecmax(abs(v(smp_h)-v(xls_smp.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(smp_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(smp_h)-v(smp_hb))))
let vds_max = max(vds_max, vecmax(abs(v(smp_hb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(smp_hb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(smp_hb)-v(smp_h))))
let vds_max = max(vds_max, vecmax(abs(v(smp_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(smp_h))))
let vds_max = max(vds_max, vecmax(abs(v(smp_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_drv.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(drv_hb))))
let vds_max = max(vds_max, vecmax(abs(v(drv_hb)-v(xls_drv.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_drv.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(drv_h))))
let vds_max = max(vds_max, vecmax(abs(v(drv_h)-v(xls_drv.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(drv_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(drv_h)-v(drv_hb))))
let vds_max = max(vds_max, vecmax(abs(v(drv_hb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(drv_hb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(drv_hb)-v(drv_h))))
let vds_max = max(vds_max, vecmax(abs(v(drv_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(drv_h))))
let vds_max = max(vds_max, vecmax(abs(v(drv_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_selr.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(selr_hb))))
let vds_max = max(vds_max, vecmax(abs(v(selr_hb)-v(xls_selr.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_selr.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(selr_h))))
let vds_max = max(vds_max, vecmax(abs(v(selr_h)-v(xls_selr.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(selr_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(selr_h)-v(selr_hb))))
let vds_max = max(vds_max, vecmax(abs(v(selr_hb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(selr_hb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(selr_hb)-v(selr_h))))
let vds_max = max(vds_max, vecmax(abs(v(selr_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(selr_h))))
let vds_max = max(vds_max, vecmax(abs(v(selr_h)-0)))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_selx.inb))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(selx_hb))))
let vds_max = max(vds_max, vecmax(abs(v(selx_hb)-v(xls_selx.inb))))
let vgs_max = max(vgs_max, vecmax(abs(v(vddd)-v(xls_selx.ina))))
let vgd_max = max(vgd_max, vecmax(abs(v(vddd)-v(selx_h))))
let vds_max = max(vds_max, vecmax(abs(v(selx_h)-v(xls_selx.ina))))
let vgs_max = max(vgs_max, vecmax(abs(v(selx_h)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(selx_h)-v(selx_hb))))
let vds_max = max(vds_max, vecmax(abs(v(selx_hb)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(selx_hb)-v(vdda))))
let vgd_max = max(vgd_max, vecmax(abs(v(selx_hb)-v(selx_h))))
let vds_max = max(vds_max, vecmax(abs(v(selx_h)-v(vdda))))
let vgs_max = max(vgs_max, vecmax(abs(v(absent)-0)))
let vgd_max = max(vgd_max, vecmax(abs(v(absent)-v(selx_h))))
let vds_max = max(vds_max, vecmax(abs(v(selx_h)-0)))
print vgs_max vgd_max vds_max
rusage all
.endc
.end
