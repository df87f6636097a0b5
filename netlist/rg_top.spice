* rg_top

.subckt rg_top exc sense vcm vexl vexh vg0 vr0 vrsl vrsh clk rst1 rst2 smp drv selr selx rstr clr fastq trip
+ vdda vddd vssa

* bias
xbias vdda vssa ib_ctov ib_gain ib_ramp ib_comp rg_bias

* control level shifters, one a control, complementary outputs where a switch needs them
* Pull-ups of 0.3 um for loads up to 50 fF a side, 1 um up to 130 fF (drv and
* selx, about 130 and 110 fF) and for the clock (benches/unit/lshv_loads.sp).
xdetect absent vdda vddd vssa rg_lshv_detect
* the clock reaches it gated, only in RAMP; 1u pull-ups for the clock generator's input
xls_clk clk clk_h absent vdda vddd vssa rg_lshv1 wp=1u
xls_rst1 rst1 rst1_h absent vdda vddd vssa rg_lshv1
xls_rst2 rst2 rst2_h absent vdda vddd vssa rg_lshv1
xls_smp smp smp_h smp_hb absent vdda vddd vssa rg_lshv
xls_drv drv drv_h drv_hb absent vdda vddd vssa rg_lshv wp=1u
xls_selr selr selr_h selr_hb absent vdda vddd vssa rg_lshv
xls_selx selx selx_h selx_hb absent vdda vddd vssa rg_lshv wp=1u
xls_rstr rstr rstr_h absent vdda vddd vssa rg_lshv1
xls_clr clr clr_h absent vdda vddd vssa rg_lshv1
* FAST is static through a conversion; 1 um pull-ups for the fast-test unit switches' 150 fF
xls_fast fastq fast_h fast_hb absent vdda vddd vssa rg_lshv wp=1u

* front end
xcore sense exc vhold vcm vexl vexh vg0 rst1_h rst2_h smp_h smp_hb drv_h drv_hb selr_h selr_hb selx_h selx_hb
+ ib_ctov ib_gain vdda vssa rg_core

* ramp and its clocks
xclk clk_h p1 p2 p1d p2d p1db p2db lat vdda vssa rg_clkgen
xramp vramp vr0 vrsl vrsh rstr_h fast_h fast_hb p1 p2 p1d p2d ib_ramp vdda vssa rg_ramp

* comparator and trip back to the logic rail
xcomp vramp vhold p1 p1d p1db p2d p2db lat clr_h trip_h vdda vssa ib_comp rg_comp
xls_trip trip_h trip vdda vddd vssa rg_lslv

* estimated wire loads on the long nets
* the gated clock's route from the logic, about 50 fF
xwclk clk vssa cparasitic c=50f
xwvhold vhold vssa cparasitic c=150f
xwvramp vramp vssa cparasitic c=150f
xwtrip trip vssa cparasitic c=50f
* the control routes from the logic, about 50 fF each
xwrst1 rst1 vssa cparasitic c=50f
xwrst2 rst2 vssa cparasitic c=50f
xwsmp smp vssa cparasitic c=50f
xwdrv drv vssa cparasitic c=50f
xwselr selr vssa cparasitic c=50f
xwselx selx vssa cparasitic c=50f
xwrstr rstr vssa cparasitic c=50f
xwclr clr vssa cparasitic c=50f
xwfast fastq vssa cparasitic c=50f

.ends rg_top
