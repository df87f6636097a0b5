rg_top with one rail absent: host references back into VDDA, shifter outputs without VDDD

.include benches/host.inc

* VDDA absent, VDDD and the host references present
* The unpowered VDDA rail is left with 1 Mohm to ground, so any path from a
* reference pin into it shows as a voltage.
rvdda_a vdda_a 0 1meg
vddd_a vddd_a 0 pwl(0 0 0.5u {vddd})
* host references as plain sources, so their currents can be read
vref_vcm vcm_a 0 1.000
vref_vexl vexl_a 0 0.500
vref_vexh vexh_a 0 1.462
vref_vg0 vg0_a 0 0.445
vref_vr0 vr0_a 0 0.350
vref_vrsl vrsl_a 0 0.600
vref_vrsh vrsh_a 0 0.980
xsensor_a exc_a sense_a vdda_a 0 rg_sensor cx=6p
xtop_a exc_a sense_a vcm_a vexl_a vexh_a vg0_a vr0_a vrsl_a vrsh_a 0 0 0 0 0 0 0 0 0 0 trip_a
+ vdda_a vddd_a 0 rg_top

* VDDA held at ground, VDDD present
vdda_c vdda_c 0 0
vddd_c vddd_c 0 pwl(0 0 0.5u {vddd})
xtop_c exc_c sense_c vcm_a vexl_a vexh_a vg0_a vr0_a vrsl_a vrsh_a 0 0 0 0 0 0 0 0 0 0 trip_c
+ vdda_c vddd_c 0 rg_top
cexc_c exc_c 0 1p

* VDDD absent, VDDA ramped up
vdda_b vdda_b 0 pwl(0 0 0.2u 0 1.2u {vdd})
vddd_b vddd_b 0 0
xhost_b vcm_b vexl_b vexh_b vg0_b vr0_b vrsl_b vrsh_b 0 rg_host
xsensor_b exc_b sense_b vdda_b 0 rg_sensor cx=6p
xtop_b exc_b sense_b vcm_b vexl_b vexh_b vg0_b vr0_b vrsl_b vrsh_b 0 0 0 0 0 0 0 0 0 0 trip_b
+ vdda_b vddd_b 0 rg_top

.option method=gear reltol=1e-4 gmin=1e-15
.save i(vddd_c) i(vdda_c) v(vdda_a) i(vref_vcm) i(vref_vexl) i(vref_vexh) i(vref_vg0) i(vref_vr0) i(vref_vrsl) i(vref_vrsh)
+ v(xtop_b.clk_h) v(xtop_b.rst1_h) v(xtop_b.rst2_h) v(xtop_b.smp_h) v(xtop_b.smp_hb) v(xtop_b.drv_h)
+ v(xtop_b.drv_hb) v(xtop_b.selr_h) v(xtop_b.selr_hb) v(xtop_b.selx_h) v(xtop_b.selx_hb)
+ v(xtop_b.rstr_h) v(xtop_b.clr_h) v(xtop_b.fast_h) v(xtop_b.fast_hb) i(vdda_b)

.control
set num_threads=1
tran 5n 10u uic

* VDDA left floating
meas tran vdda_absent_max_V max v(vdda_a) from=1u to=10u
foreach ref vcm vexl vexh vg0 vr0 vrsl vrsh
  meas tran top_$ref max i(vref_$ref) from=5u to=10u
  meas tran bottom_$ref min i(vref_$ref) from=5u to=10u
end
* Put each value in brackets, since compose reads a negative value as a
* subtraction from the one before. An unset measure makes compose fail with
* only an error, so count the values and stop when one is missing.
let current_count = 0
compose currents values ($&top_vcm) ($&top_vexl) ($&top_vexh) ($&top_vg0) ($&top_vr0) ($&top_vrsl) ($&top_vrsh) ($&bottom_vcm) ($&bottom_vexl) ($&bottom_vexh) ($&bottom_vg0) ($&bottom_vr0) ($&bottom_vrsl) ($&bottom_vrsh)
let current_count = length(currents)
if current_count < 14
  echo "rail_order: a reference current is missing"
  quit 1
end
let ref_current_nA = vecmax(abs(currents))*1e9
print ref_current_nA

* VDDD current into a grounded VDDA
meas tran iddd_c avg i(vddd_c) from=5u to=10u
meas tran idda_c avg i(vdda_c) from=5u to=10u
let vddd_into_grounded_vdda_uA = -iddd_c*1e6
print vddd_into_grounded_vdda_uA

* shifter outputs with VDDD absent
foreach node clk_h rst1_h rst2_h smp_h drv_h selr_h selx_h rstr_h clr_h fast_h
  meas tran high_$node max v(xtop_b.$node) from=1.2u to=10u
end
let high_count = 0
compose highs values ($&high_clk_h) ($&high_rst1_h) ($&high_rst2_h) ($&high_smp_h) ($&high_drv_h) ($&high_selr_h) ($&high_selx_h) ($&high_rstr_h) ($&high_clr_h) ($&high_fast_h)
let high_count = length(highs)
if high_count < 10
  echo "rail_order: a shifter output high is missing"
  quit 1
end
let high_outputs_max_V = vecmax(highs)
print high_outputs_max_V
foreach node smp_hb drv_hb selr_hb selx_hb fast_hb
  meas tran low_$node min v(xtop_b.$node) from=1.2u to=10u
end
let low_count = 0
compose lows values ($&low_smp_hb) ($&low_drv_hb) ($&low_selr_hb) ($&low_selx_hb) ($&low_fast_hb)
let low_count = length(lows)
if low_count < 5
  echo "rail_order: a shifter output low is missing"
  quit 1
end
let low_outputs_min_V = vecmin(lows)
print low_outputs_min_V
meas tran idda_absent avg i(vdda_b) from=5u to=10u
let idda_absent_uA = -idda_absent*1e6
print idda_absent_uA
print length(time)
rusage all
.endc
.end
