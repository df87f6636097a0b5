* one conversion to DONE, then Cx from the three stored codes
* The deck passes the stop time as the .csparam tstop_s.
.control
save i(vdda) i(vmpr) i(vmpo) v(done) v(xtop.vhold) v(xtop.vramp) v(xtop.smp_h) v(xtop.rstr_h) v(trip) v(cxval)
+ n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 nr_10 nr_9 nr_8 nr_7 nr_6 nr_5 nr_4 nr_3 nr_2 nr_1 nr_0
+ nx_10 nx_9 nx_8 nx_7 nx_6 nx_5 nx_4 nx_3 nx_2 nx_1 nx_0 ovf0 ovfr ovfx und0 undr undx

* restore trtol where XSPICE lowers it for its A devices
set xtrtol=7

* count the PSP MOS devices of the expanded deck; the other OSDI devices are
* the kit's R3 resistors
listing e > listing.txt
shell echo "psp_devices `grep -c -E '^ *[0-9]+ *: *n\.[^ ]*_[np]mos ' listing.txt`"
shell echo "osdi_devices `grep -c -E '^ *[0-9]+ *: *n\.' listing.txt`"

* convert until DONE
set stop_value = $&tstop_s
stop when v(done) > 0.6
tran 2n $stop_value uic
rusage all
let points = length(time)
let cycles = time[length(time) - 1]/125e-9
let points_a_cycle = points/cycles
print points cycles points_a_cycle

* measure Cr and Coff from the plate currents
meas tran icr avg i(vmpr) from=0.8u to=1.3u
meas tran icoff avg i(vmpo) from=0.8u to=1.3u
let cr_pf = abs(icr)/1e6*1e12
let coff_pf = abs(icoff)/1e6*1e12
print cr_pf coff_pf

* read the stored results at the last point
let last = length(time) - 1
let done_level = v(done)[last]
let n0_word = (v(n0_10) gt 0.6)*1024 + (v(n0_9) gt 0.6)*512 + (v(n0_8) gt 0.6)*256 + (v(n0_7) gt 0.6)*128 + (v(n0_6) gt 0.6)*64 + (v(n0_5) gt 0.6)*32 + (v(n0_4) gt 0.6)*16 + (v(n0_3) gt 0.6)*8 + (v(n0_2) gt 0.6)*4 + (v(n0_1) gt 0.6)*2 + (v(n0_0) gt 0.6)*1
let nr_word = (v(nr_10) gt 0.6)*1024 + (v(nr_9) gt 0.6)*512 + (v(nr_8) gt 0.6)*256 + (v(nr_7) gt 0.6)*128 + (v(nr_6) gt 0.6)*64 + (v(nr_5) gt 0.6)*32 + (v(nr_4) gt 0.6)*16 + (v(nr_3) gt 0.6)*8 + (v(nr_2) gt 0.6)*4 + (v(nr_1) gt 0.6)*2 + (v(nr_0) gt 0.6)*1
let nx_word = (v(nx_10) gt 0.6)*1024 + (v(nx_9) gt 0.6)*512 + (v(nx_8) gt 0.6)*256 + (v(nx_7) gt 0.6)*128 + (v(nx_6) gt 0.6)*64 + (v(nx_5) gt 0.6)*32 + (v(nx_4) gt 0.6)*16 + (v(nx_3) gt 0.6)*8 + (v(nx_2) gt 0.6)*4 + (v(nx_1) gt 0.6)*2 + (v(nx_0) gt 0.6)*1
let n0 = n0_word[last]
let nr = nr_word[last]
let nx = nx_word[last]
let ovf_z = v(ovf0)[last] gt 0.6
let ovf_r = v(ovfr)[last] gt 0.6
let ovf_x = v(ovfx)[last] gt 0.6
let under_z = v(und0)[last] gt 0.6
let under_r = v(undr)[last] gt 0.6
let under_x = v(undx)[last] gt 0.6
print done_level n0 nr nx ovf_z ovf_r ovf_x under_z under_r under_x

* cost of a ramp cycle: the time points while RSTR is low after start-up,
* over the ramp cycles, each RAMP lasting its code and four cycles
let inramp = (v(xtop.rstr_h) lt 1) * (time gt 3u)
let ramp_points = mean(inramp)*length(inramp)
let ramp_cycles = n0 + nr + nx + 12
let points_a_ramp_cycle = ramp_points/ramp_cycles
print ramp_points ramp_cycles points_a_ramp_cycle

* form Cx only once DONE has risen
if done_level > 0.6
  let m = nr - n0
  let lsb_fF = cr_pf/m*1000
  let cx_set_pf = v(cxval)[last]
  let cx_pf = coff_pf + cr_pf*(nx - n0)/m
  let cx_error_fF = (cx_pf - cx_set_pf)*1000
  print m lsb_fF cx_pf cx_error_fF
  meas tran t_done when v(done)=0.6 rise=1
  meas tran idda_mean avg i(vdda) from=3u to=t_done
  let idda_uA = -idda_mean*1e6
  let conversion_us = (t_done - 3e-6)*1e6
  print idda_uA conversion_us
else
  echo "no DONE by the end of the run, so no codes and no figure"
end
write wave.raw v(xtop.vhold) v(xtop.vramp) v(xtop.smp_h) v(xtop.rstr_h) v(trip) v(done)
.endc
