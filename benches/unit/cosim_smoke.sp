Raven-Gauge logic co-simulation smoke test

.model rg_cosim d_cosim simulation="$ROOT/build/cosim/rg_cosim.so" delay=10p
.include benches/rg_logic.inc

* supply and stimulus
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 62.5n 1n 1n 61.5n 125n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
vstart start 0 pwl(0 0 500n 0 501n {vddd} 1u {vddd} 1.001u 0)
vfast fast 0 {vddd}
vsel1 sel1 0 0
vsel0 sel0 0 0

* The bench ramp rises 12.5 mV a cycle from the release of rstr and is
* compared with a level chosen per phase, so the trips land at 10.6, 40.2 and
* 24.2 cycles into RAMP and the codes should be 10, 40 and 24. Its current
* starts after the first clock edge in reset, because d_cosim drives rstr low
* at the operating point.
iramp 0 ramp pwl(0 0 150n 0 151n 0.1u)
cramp ramp 0 1p
sramp ramp 0 rstr 0 ramp_reset
.model ramp_reset sw vt=0.6 vh=0.1 ron=100 roff=1e12
blevel level 0 v = 0.1325 + 0.37*v(selr)/{vddd} + 0.17*v(selx)/{vddd}
btrip trip 0 v = {vddd}*0.5*(1 + tanh(2000*(v(ramp) - v(level))))

xlogic clk rst_n start fast sel1 sel0 trip rst1 rst2 smp drv selr selx
+ rstr clr fastq done ovf under code10 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2
+ n0_1 n0_0 nr_10 nr_9 nr_8 nr_7 nr_6 nr_5 nr_4 nr_3 nr_2 nr_1 nr_0 nx_10
+ nx_9 nx_8 nx_7 nx_6 nx_5 nx_4 nx_3 nx_2 nx_1 nx_0 ovf0 ovfr ovfx und0
+ undr undx vddd 0 rg_logic

.control
save clk rstr done trip n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 nr_10 nr_9 nr_8 nr_7 nr_6 nr_5 nr_4 nr_3 nr_2 nr_1 nr_0 nx_10 nx_9 nx_8 nx_7 nx_6 nx_5 nx_4 nx_3 nx_2 nx_1 nx_0 ovf0 ovfr ovfx und0 undr undx
tran 2n 30u
let time_points = length(time)
let last = time_points - 1
print time_points
let n0_word = (v(n0_10) gt 0.6)*1024 + (v(n0_9) gt 0.6)*512 + (v(n0_8) gt 0.6)*256 + (v(n0_7) gt 0.6)*128 + (v(n0_6) gt 0.6)*64 + (v(n0_5) gt 0.6)*32 + (v(n0_4) gt 0.6)*16 + (v(n0_3) gt 0.6)*8 + (v(n0_2) gt 0.6)*4 + (v(n0_1) gt 0.6)*2 + (v(n0_0) gt 0.6)*1
let nr_word = (v(nr_10) gt 0.6)*1024 + (v(nr_9) gt 0.6)*512 + (v(nr_8) gt 0.6)*256 + (v(nr_7) gt 0.6)*128 + (v(nr_6) gt 0.6)*64 + (v(nr_5) gt 0.6)*32 + (v(nr_4) gt 0.6)*16 + (v(nr_3) gt 0.6)*8 + (v(nr_2) gt 0.6)*4 + (v(nr_1) gt 0.6)*2 + (v(nr_0) gt 0.6)*1
let nx_word = (v(nx_10) gt 0.6)*1024 + (v(nx_9) gt 0.6)*512 + (v(nx_8) gt 0.6)*256 + (v(nx_7) gt 0.6)*128 + (v(nx_6) gt 0.6)*64 + (v(nx_5) gt 0.6)*32 + (v(nx_4) gt 0.6)*16 + (v(nx_3) gt 0.6)*8 + (v(nx_2) gt 0.6)*4 + (v(nx_1) gt 0.6)*2 + (v(nx_0) gt 0.6)*1
let flags = (v(ovf0) gt 0.6) + (v(ovfr) gt 0.6) + (v(ovfx) gt 0.6) + (v(und0) gt 0.6) + (v(undr) gt 0.6) + (v(undx) gt 0.6)
let n0 = n0_word[last]
let nr = nr_word[last]
let nx = nx_word[last]
let done_level = v(done)[last]
let flag_count = flags[last]
print n0 nr nx done_level flag_count
meas tran t_done when v(done)=0.6 rise=1
if n0 = 10 & nr = 40 & nx = 24 & flag_count = 0
  echo cosim_smoke: codes 10, 40 and 24 as expected
else
  echo cosim_smoke error: codes differ from 10, 40 and 24
end
.endc
.end
