* bench-driven sequence of four phases: settling, Z, R, X
* Each phase runs ARM 16, EXCITE 16, HOLD 2 and 6 ramp cycles, and every
* control reaches the circuit through a kit buffer, as from the logic.
.param tphase={40*tclk}

* sequence of one phase, 40 cycles: ARM 16, EXCITE 16, HOLD 2, ramp 6
vclk clk_s 0 pulse(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})
vrst1 rst1_s 0 pulse({vddd} 0 {6*tclk+1n} 1n 1n {27*tclk-1n} {tphase})
vrst2 rst2_s 0 pulse({vddd} 0 {14*tclk+1n} 1n 1n {26*tclk-1n} {tphase})
vsmp smp_s 0 pulse({vddd} 0 {32*tclk+1n} 1n 1n {8*tclk-1n} {tphase})
vdrv drv_s 0 pulse(0 {vddd} {16*tclk+1n} 1n 1n {18*tclk-1n} {tphase})
vrstr rstr_s 0 pulse({vddd} 0 {34*tclk+1n} 1n 1n {6*tclk-1n} {tphase})
vclr clr_s 0 pulse({vddd} 0 {34*tclk+1n} 1n 1n {6*tclk-1n} {tphase})

* phases: settling, Z, R, X
vselr selr_s 0 pwl(0 0 {2*tphase+1n} 0 {2*tphase+2n} {vddd} {3*tphase+1n} {vddd} {3*tphase+2n} 0)
vselx selx_s 0 pwl(0 0 {3*tphase+1n} 0 {3*tphase+2n} {vddd})
vfast fast_s 0 dc 0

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
xbrstr rstr rstr_s vddd 0 sg13g2_buf_1
xbclr clr clr_s vddd 0 sg13g2_buf_1
xbfast fastq fast_s vddd 0 sg13g2_buf_1

* ramp clock gated as in the logic
xgate_enable rclk_enable rstr vddd 0 sg13g2_inv_1
xgate rclk clk rclk_enable vddd 0 sg13g2_lgcp_1
