rg_comp trip threshold against input level, decision delay and kickback

* supplies, the comparators have their own VDDA source
vdda vdda 0 {vdd}
vddcmp vddcmp 0 {vdd}
vddd vddd 0 {vddd}

* bias stand-in for rg_bias, 0.5 uA sunk from each ib pin
ib04 ib04 0 0.5u
ib10 ib10 0 0.5u
ib22 ib22 0 0.5u

* clock, latch clock from rg_clkgen, clear through a shifter
vclk clksrc 0 pulse(0 {vddd} 20n 1n 1n 61.5n 125n)
rclk clksrc clkr 1k
xbclk clkl clkr vddd 0 sg13g2_buf_1
xdetect absent vdda vddd 0 rg_lshv_detect
xlsclk clkl clk absent vdda vddd 0 rg_lshv1 wp=1u
xclkgen clk p1 p2 p1d p2d p1db p2db lat vdda 0 rg_clkgen
cp1 p1 0 0.25p
cp2 p2 0 0.25p
cp1d p1d 0 0.25p
cp2d p2d 0 0.25p
vclr clrsrc 0 pwl(0 {vddd} 0.3u {vddd} 0.301u 0 7.0u 0 7.001u {vddd} 7.3u {vddd} 7.301u 0)
rclr clrsrc clrr 1k
xbclr clrl clrr vddd 0 sg13g2_buf_1
xlsclr clrl clr absent vdda vddd 0 rg_lshv1

* held input, behind 2 kohm with 1 pF to show kickback
vinn04 inn04s 0 0.4
vinn10 inn10s 0 1.0
vinn22 inn22s 0 2.2
rinn04 inn04s inn04 2k
rinn10 inn10s inn10 2k
rinn22 inn22s inn22 2k
cinn04 inn04 0 1p
cinn10 inn10 0 1p
cinn22 inn22 0 1p

* ramp from -5 mV to +5 mV over 50 cycles, then a step to +0.5 mV in a low half of clk,
* while the comparator stores its offset
.param rs=-5m re=5m ts=0.5u te=6.75u tstep=7.59u od=0.5m
vinp04 inp04s 0 pwl(0 {0.4-20m} {ts} {0.4+rs} {te} {0.4+re} 7.0u {0.4+re} 7.01u {0.4-20m} {tstep} {0.4-20m} {tstep+2n} {0.4+od})
vinp10 inp10s 0 pwl(0 {1.0-20m} {ts} {1.0+rs} {te} {1.0+re} 7.0u {1.0+re} 7.01u {1.0-20m} {tstep} {1.0-20m} {tstep+2n} {1.0+od})
vinp22 inp22s 0 pwl(0 {2.2-20m} {ts} {2.2+rs} {te} {2.2+re} 7.0u {2.2+re} 7.01u {2.2-20m} {tstep} {2.2-20m} {tstep+2n} {2.2+od})
rinp04 inp04s inp04 100
rinp10 inp10s inp10 100
rinp22 inp22s inp22 100

xc04 inp04 inn04 p1 p1d p1db p2d p2db lat clr trip04 vddcmp 0 ib04 rg_comp
xc10 inp10 inn10 p1 p1d p1db p2d p2db lat clr trip10 vddcmp 0 ib10 rg_comp
xc22 inp22 inn22 p1 p1d p1db p2d p2db lat clr trip22 vddcmp 0 ib22 rg_comp

* each trip feeds its own 1.2 V shifter
xlv04 trip04 trl04 vdda vddd 0 rg_lslv
xlv10 trip10 trl10 vdda vddd 0 rg_lslv
xlv22 trip22 trl22 vdda vddd 0 rg_lslv

* share the parameters with the control section
.csparam vhalf={vdd/2} rs={rs} re={re} ts={ts} te={te} tstep={tstep}

.option method=gear reltol=1e-4
.save v(lat) v(clr) v(inn04) v(inn10) v(inn22) v(trip04) v(trip10) v(trip22) i(vddcmp)
.tran 0.2n 8u

.control
run
print length(time)
let period = 125n
let rate = (re - rs)/(te - ts)

* find the first latch edge after the clear
let tlat0 = -1
meas tran tlat0 when v(lat)=$&vhalf rise=1 td=0.35u

* threshold at each level, from the last latch edge before the trip
foreach lvl 04 10 22
  let ttrip = -1
  meas tran ttrip when v(trip$lvl)=$&vhalf rise=1 td=0.35u
  if (ttrip > 0) & (tlat0 > 0) & (ttrip < 6.9u)
    let tdec = tlat0 + period*floor((ttrip - tlat0)/period)
    let vth_$lvl = rs + rate*(tdec - ts)
    print vth_$lvl
  else
    echo vth_$lvl = failed
    let vth_$lvl = 1
  end
end
let vmax = max(max(vth_04, vth_10), vth_22)
let vmin = min(min(vth_04, vth_10), vth_22)
let offset_span = vmax - vmin
if vmax > 0.9
  echo offset_span = failed
else
  print offset_span
end

* decision delay at 0.5 mV overdrive
let tlat1 = -1
meas tran tlat1 when v(lat)=$&vhalf rise=1 td=$&tstep
let tlat1f = -1
meas tran tlat1f when v(lat)=$&vhalf fall=1 td=$&tstep
foreach lvl 04 10 22
  let ttrip = -1
  meas tran ttrip when v(trip$lvl)=$&vhalf rise=1 td=$&tstep
  if (ttrip > 0) & (tlat1 > 0) & (ttrip - tlat1 < period)
    let delay_od_$lvl = ttrip - tlat1
    print delay_od_$lvl
    let capture_margin_$lvl = tlat1f - ttrip
    print capture_margin_$lvl
  else
    echo delay_od_$lvl = failed
  end
end

* kickback on the held input during the ramp
foreach lvl 04 10 22
  meas tran kick_pp_$lvl pp v(inn$lvl) from=1u to=6.5u
end

* mean current of one comparator
meas tran icomp3 avg i(vddcmp) from=1u to=6.5u
let icomp_mean = -icomp3/3
print icomp_mean
.endc
.end
