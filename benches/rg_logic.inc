* Raven-Gauge logic through d_cosim

* The deck defines the d_cosim model card itself, because the library path
* holds $ROOT and only the deck's own lines get $ROOT replaced:
*   .model rg_cosim d_cosim simulation="$ROOT/build/cosim/rg_cosim.so" delay=10p
.subckt rg_logic clk rst_n start fast sel1 sel0 trip rst1 rst2 smp drv
+ selr selx rstr clr fastq rclk done ovf under code10 code9 code8 code7 code6
+ code5 code4 code3 code2 code1 code0 n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4
+ n0_3 n0_2 n0_1 n0_0 nr_10 nr_9 nr_8 nr_7 nr_6 nr_5 nr_4 nr_3 nr_2 nr_1
+ nr_0 nx_10 nx_9 nx_8 nx_7 nx_6 nx_5 nx_4 nx_3 nx_2 nx_1 nx_0 ovf0 ovfr
+ ovfx und0 undr undx vddd vss

* sample the inputs at half the logic rail
ain [clk rst_n start fast sel1 sel0 trip] [clk_d rst_n_d start_d fast_d
+ sel1_d sel0_d trip_d] rg_logic_in

* run the logic
alogic [clk_d rst_n_d start_d fast_d sel1_d sel0_d trip_d] [rst1_d rst2_d
+ smp_d drv_d selr_d selx_d rstr_d clr_d fastq_d done_d ovf_d under_d
+ code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d
+ code1_d code0_d n0_10_d n0_9_d n0_8_d n0_7_d n0_6_d n0_5_d n0_4_d n0_3_d
+ n0_2_d n0_1_d n0_0_d nr_10_d nr_9_d nr_8_d nr_7_d nr_6_d nr_5_d nr_4_d
+ nr_3_d nr_2_d nr_1_d nr_0_d nx_10_d nx_9_d nx_8_d nx_7_d nx_6_d nx_5_d
+ nx_4_d nx_3_d nx_2_d nx_1_d nx_0_d ovf0_d ovfr_d ovfx_d und0_d undr_d
+ undx_d] rg_cosim

* drive the switch controls through kit buffers
aswitch [rst1_d rst2_d smp_d drv_d selr_d selx_d rstr_d clr_d fastq_d]
+ [rst1_b rst2_b smp_b drv_b selr_b selx_b rstr_b clr_b fastq_b]
+ rg_logic_out
xbuf_rst1 rst1 rst1_b vddd vss sg13g2_buf_1
xbuf_rst2 rst2 rst2_b vddd vss sg13g2_buf_1
xbuf_smp smp smp_b vddd vss sg13g2_buf_1
xbuf_drv drv drv_b vddd vss sg13g2_buf_1
xbuf_selr selr selr_b vddd vss sg13g2_buf_1
xbuf_selx selx selx_b vddd vss sg13g2_buf_1
xbuf_rstr rstr rstr_b vddd vss sg13g2_buf_1
xbuf_clr clr clr_b vddd vss sg13g2_buf_1
xbuf_fastq fastq fastq_b vddd vss sg13g2_buf_1

* gate the ramp clock with the kit cell, enabled while rstr is low
xgate_enable rclk_enable rstr vddd vss sg13g2_inv_1
xgate rclk clk rclk_enable vddd vss sg13g2_lgcp_1

* bring out results and flags
aresult [done_d ovf_d under_d code10_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d n0_10_d n0_9_d n0_8_d
+ n0_7_d n0_6_d n0_5_d n0_4_d n0_3_d n0_2_d n0_1_d n0_0_d nr_10_d nr_9_d
+ nr_8_d nr_7_d nr_6_d nr_5_d nr_4_d nr_3_d nr_2_d nr_1_d nr_0_d nx_10_d
+ nx_9_d nx_8_d nx_7_d nx_6_d nx_5_d nx_4_d nx_3_d nx_2_d nx_1_d nx_0_d
+ ovf0_d ovfr_d ovfx_d und0_d undr_d undx_d] [done ovf under code10 code9
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 n0_10 n0_9 n0_8
+ n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 nr_10 nr_9 nr_8 nr_7 nr_6 nr_5
+ nr_4 nr_3 nr_2 nr_1 nr_0 nx_10 nx_9 nx_8 nx_7 nx_6 nx_5 nx_4 nx_3 nx_2
+ nx_1 nx_0 ovf0 ovfr ovfx und0 undr undx] rg_logic_out

.model rg_logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model rg_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1e-15 t_rise=200p t_fall=200p
.ends rg_logic
