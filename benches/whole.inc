* whole circuit with its logic
* The deck sets the parameters cx and fast (0 or 1) and the model card rg_cosim.
.include benches/rg_logic.inc
.include benches/frame.inc

* host clock and controls through 50 ohm
vclk clk_s 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 2u 0 2.001u {vddd})
rrstn rstn_s rst_n 50
vstart start_s 0 pwl(0 0 3u 0 3.001u {vddd})
rstart start_s start 50
vfast fast_s 0 pwl(0 0 0.5u {fast*vddd})
rfast fast_s fast 50
vsel1 sel1 0 0
vsel0 sel0 0 0

* logic
xlogic clk rst_n start fast sel1 sel0 trip rst1 rst2 smp drv selr selx rstr clr fastq rclk done ovf under code10
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1
+ n0_0 nr_10 nr_9 nr_8 nr_7 nr_6 nr_5 nr_4 nr_3 nr_2 nr_1 nr_0 nx_10 nx_9 nx_8 nx_7 nx_6 nx_5 nx_4 nx_3 nx_2
+ nx_1 nx_0 ovf0 ovfr ovfx und0 undr undx vddd 0 rg_logic
