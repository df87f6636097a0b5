conversion: whole circuit, normal mode
.model rg_cosim d_cosim simulation="$ROOT/build/cosim/rg_cosim.so" delay=10p
.include benches/rg_logic.inc
.include benches/host.inc
.include netlist/rg_top.spice
.param cx=6p
.param tclk=125n

* supplies, VDDD first, started from zero
vdda vdda 0 pwl(0 0 0.2u 0 1.2u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})

* host references and sensor
xhost vcm vexl vexh vg0 vr0 vrsl vrsh 0 rg_host
xsensor exc sense vdda 0 rg_sensor cx={cx}
vcxval cxval 0 {cx*1e12}
.ic v(vcm)=1.000 v(vexl)=0.500 v(vexh)=1.462 v(vg0)=0.445 v(vr0)=0.350 v(vrsl)=0.600 v(vrsh)=0.980

* host clock and controls through 50 ohm
vclk clk_s 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 2u 0 2.001u {vddd})
rrstn rstn_s rst_n 50
vstart start_s 0 pwl(0 0 3u 0 3.001u {vddd})
rstart start_s start 50
vfast fast_s 0 pwl(0 0 0.5u 0)
rfast fast_s fast 50
vsel1 sel1 0 0
vsel0 sel0 0 0

* logic
xlogic clk rst_n start fast sel1 sel0 trip rst1 rst2 smp drv selr selx rstr clr fastq done ovf under code10
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1
+ n0_0 nr_10 nr_9 nr_8 nr_7 nr_6 nr_5 nr_4 nr_3 nr_2 nr_1 nr_0 nx_10 nx_9 nx_8 nx_7 nx_6 nx_5 nx_4 nx_3 nx_2
+ nx_1 nx_0 ovf0 ovfr ovfx und0 undr undx vddd 0 rg_logic

* circuit
xtop exc sense vcm vexl vexh vg0 vr0 vrsl vrsh clk rst1 rst2 smp drv selr selx rstr clr fastq trip
+ vdda vddd 0 rg_top

* Cr and Coff meter, 1 V/us ramps on the plates
vmpr mpr 0 pwl(0 0 0.5u 0 1.5u 1)
vmpo mpo 0 pwl(0 0 0.5u 0 1.5u 1)
xmeter mpr mpo 0 rg_capmeter

.control
save i(vdda) i(vmpr) i(vmpo) v(done) v(start) v(xtop.vhold) v(xtop.vramp) v(xtop.smp_h) v(xtop.rst1_h) v(xtop.rst2_h) v(xtop.drv_h) v(xtop.rstr_h) v(trip) v(vdda) v(cxval) n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 nr_10 nr_9 nr_8 nr_7 nr_6 nr_5 nr_4 nr_3 nr_2 nr_1 nr_0 nx_10 nx_9 nx_8 nx_7 nx_6 nx_5 nx_4 nx_3 nx_2 nx_1 nx_0 ovf0 ovfr ovfx und0 undr undx

* convert until DONE
stop when v(done) > 0.6
tran 5n 320u uic
let points = length(time)
print points
rusage totaltime

* measure Cr and Coff from the plate currents
meas tran icr avg i(vmpr) from=0.8u to=1.3u
meas tran icoff avg i(vmpo) from=0.8u to=1.3u
let cr_pf = abs(icr)/1e6*1e12
let coff_pf = abs(icoff)/1e6*1e12
print cr_pf coff_pf

* read the stored results at DONE
let last = length(time) - 1
let done_level = v(done)[last]
let n0_word = (v(n0_10) gt 0.6)*1024 + (v(n0_9) gt 0.6)*512 + (v(n0_8) gt 0.6)*256 + (v(n0_7) gt 0.6)*128 + (v(n0_6) gt 0.6)*64 + (v(n0_5) gt 0.6)*32 + (v(n0_4) gt 0.6)*16 + (v(n0_3) gt 0.6)*8 + (v(n0_2) gt 0.6)*4 + (v(n0_1) gt 0.6)*2 + (v(n0_0) gt 0.6)*1
let nr_word = (v(nr_10) gt 0.6)*1024 + (v(nr_9) gt 0.6)*512 + (v(nr_8) gt 0.6)*256 + (v(nr_7) gt 0.6)*128 + (v(nr_6) gt 0.6)*64 + (v(nr_5) gt 0.6)*32 + (v(nr_4) gt 0.6)*16 + (v(nr_3) gt 0.6)*8 + (v(nr_2) gt 0.6)*4 + (v(nr_1) gt 0.6)*2 + (v(nr_0) gt 0.6)*1
let nx_word = (v(nx_10) gt 0.6)*1024 + (v(nx_9) gt 0.6)*512 + (v(nx_8) gt 0.6)*256 + (v(nx_7) gt 0.6)*128 + (v(nx_6) gt 0.6)*64 + (v(nx_5) gt 0.6)*32 + (v(nx_4) gt 0.6)*16 + (v(nx_3) gt 0.6)*8 + (v(nx_2) gt 0.6)*4 + (v(nx_1) gt 0.6)*2 + (v(nx_0) gt 0.6)*1
let flag_word = (v(ovf0) gt 0.6) + (v(ovfr) gt 0.6) + (v(ovfx) gt 0.6) + (v(und0) gt 0.6) + (v(undr) gt 0.6) + (v(undx) gt 0.6)
let n0 = n0_word[last]
let nr = nr_word[last]
let nx = nx_word[last]
let flags = flag_word[last]
print done_level n0 nr nx flags

* Cx from the three stored codes, only once DONE has risen
if done_level > 0.6
  let cx_set_pf = v(cxval)[last]
  let cx_pf = coff_pf + cr_pf*(nx - n0)/(nr - n0)
  let cx_error_fF = (cx_pf - cx_set_pf)*1000
  print cx_pf cx_error_fF
  meas tran t_done when v(done)=0.6 rise=1
  meas tran idda_mean avg i(vdda) from=3u to=t_done
  let idda_uA = -idda_mean*1e6
  print idda_uA
else
  echo "no DONE by the end of the run, so no codes and no figure"
end
write conversion.raw v(xtop.vhold) v(xtop.vramp) v(xtop.smp_h) v(xtop.rst1_h) v(xtop.rst2_h) v(xtop.drv_h) v(xtop.rstr_h) v(trip) v(vdda)
.endc
.end
