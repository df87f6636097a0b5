comp_offset: rg_comp offset against input level, latch included
.param tclk=125n
.param tfirst=10n


* supplies from zero, VDDD first, the comparator on its own VDDA source
* The run starts from zero with the supplies ramped, because no operating
* point of the whole deck was found for every mismatch sample.
vdda vdda 0 pwl(0 0 0.2u {vdd})
vddcmp vddcmp 0 pwl(0 0 0.2u {vdd})
vddd vddd 0 pwl(0 0 0.1u {vddd})

* bias, the unused outputs sink from VDDA
xbias vdda 0 ib_ctov ib_gain ib_ramp ib_comp rg_bias
rbctov vdda ib_ctov 1k
rbgain vdda ib_gain 1k
rbramp vdda ib_ramp 1k

* clock from a logic buffer through the product's shifter and clock generator
vclk clk_s 0 pulse(0 {vddd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk_r 1k
xbclk clk_l clk_r vddd 0 sg13g2_buf_1
xdetect absent vdda vddd 0 rg_lshv_detect
xlsclk clk_l clk_h absent vdda vddd 0 rg_lshv1 wp=1u
xclkgen clk_h p1 p2 p1d p2d p1db p2db lat vdda 0 rg_clkgen
cp1 p1 0 0.25p
cp2 p2 0 0.25p
cp1d p1d 0 0.25p
cp2d p2d 0 0.25p

* Clear in every cycle, after the decision at the falling edge has been read
* and before the next one, so each decision sets trip afresh.
vclr clr_s 0 pulse(0 {vddd} {tfirst+105n} 1n 1n {30n-1n} {tclk})
rclr clr_s clr_r 1k
xbclr clr_l clr_r vddd 0 sg13g2_buf_1
xlsclr clr_l clr absent vdda vddd 0 rg_lshv1

* Inputs, each an op-amp output modelled as 2 kohm into 0.25 pF of wire and
* pins. The control section steps the sources.
vinp inp_s 0 dc 1.2
rinp inp_s inp 2k
cinp inp 0 0.25p
vinn inn_s 0 dc 1.2
rinn inn_s inn 2k
cinn inn 0 0.25p

* comparator and its trip shifter to 1.2 V
xcomp inp inn p1 p1d p1db p2d p2db lat clr trip vddcmp 0 ib_comp rg_comp
xlvtrip trip trip_l vdda vddd 0 rg_lslv

.csparam tclk={tclk} tfirst={tfirst} vhalf={vdd/2}

* tolerance: the reference reltol of 1e-4 that sign-off sets, and a largest
* step of 2 ns (the transient's first argument)
* With the second-revision comparator and a 10 ns largest step, 'timestep
* too small' stopped one to five of ten mismatch samples at tt at a clock
* edge (node xbias.ng named), at reltol 1e-3 and 1e-4, with 1 or 3 ns source
* edges, at a charge tolerance of 1e-15 C, with KLU, and with an ideal
* resistor in place of the bias's rppd. With the 2 ns step all ten run
* through, and the failing samples give the same offsets as at 10 ns before
* their stop (design notes, comparator bench stopped at a clock edge).

.control
save v(trip) v(lat) v(inn) i(vddcmp)

* search settings
* Every level gets a settling cycle, then a bisection to 62.5 uV, over +-16 mV
* at the first level and over +-0.5 mV around the last threshold after it. A
* search that ends at a window edge is run again over a wider window, up to
* +-64 mV. The levels rise.
compose levels values 0.40 0.45 0.80 1.20 1.60 2.00 2.30
let nlevels = length(levels)
compose windows values 0.5m 16m 64m
let resolution = 62.5u
let kstart = 5
let offsets = vector(nlevels)

* Decision time at the lowest and highest level, a -20 mV decision and then
* one 0.5 mV above the threshold. The last entry is never reached.
compose timed values 0 6 99
let overdrive = 0.5m
let tdecide = vector(2)
let ntimed = 0

* run to the first read point, 37.5 ns after the falling edge of the clock
let k = kstart
let tread = tfirst + tclk*k + 100n
let tend = tfirst + tclk*(kstart + 200)
stop when time > $&tread
tran 2n $&tend uic

let center = 0
let lv = 0
while lv < nlevels
  let level = levels[lv]
  let window = 0
  if lv = 0
    let window = 1
  end
  let searching = 1
  while searching > 0
    let half = windows[window]
    let low = center - half
    let high = center + half
    let middle = center
    alter vinn dc = $&level
    let vtest = level + middle
    alter vinp dc = $&vtest

    * settling cycle, its decision is not used
    let k = k + 1
    let tread = tfirst + tclk*k + 100n
    delete all
    stop when time > $&tread
    resume

    * bisect, trip high means inp was above the threshold
    while high - low > resolution*1.01
      let k = k + 1
      let tread = tfirst + tclk*k + 100n
      delete all
      stop when time > $&tread
      resume
      let tripv = v(trip)
      let tripped = tripv[length(tripv) - 1]
      if tripped > vhalf
        let high = middle
      else
        let low = middle
      end
      let middle = (low + high)/2
      let vtest = level + middle
      alter vinp dc = $&vtest
    end

    * a threshold at a window edge was never crossed
    let searching = 0
    if abs(middle - center) > half - resolution
      if window < 2
        let window = window + 1
        let searching = 1
      else
        let middle = 1
      end
    end
  end
  let offsets[lv] = middle
  if middle < 0.5
    let center = middle
  end

  * decision time
  if timed[ntimed] = lv
    let vtest = level + middle - 20m
    alter vinp dc = $&vtest
    let k = k + 1
    let tread = tfirst + tclk*k + 100n
    delete all
    stop when time > $&tread
    resume
    let vtest = level + middle + overdrive
    alter vinp dc = $&vtest
    let tdecide[ntimed] = tread
    let ntimed = ntimed + 1
    let k = k + 1
    let tread = tfirst + tclk*k + 100n
    delete all
    stop when time > $&tread
    resume
  end
  let lv = lv + 1
end

* stop the transient here
let tlast = tread
delete all

* run cost
let points = length(time)
let cycles = k
print points cycles
rusage all

* offsets and their change over the levels
let offset_0p40_mV = offsets[0]*1e3
let offset_0p45_mV = offsets[1]*1e3
let offset_0p80_mV = offsets[2]*1e3
let offset_1p20_mV = offsets[3]*1e3
let offset_1p60_mV = offsets[4]*1e3
let offset_2p00_mV = offsets[5]*1e3
let offset_2p30_mV = offsets[6]*1e3
print offset_0p40_mV offset_0p45_mV offset_0p80_mV offset_1p20_mV offset_1p60_mV offset_2p00_mV offset_2p30_mV
if vecmax(offsets) > 0.5
  echo "comp_offset: a threshold lies outside the +-64 mV search window"
else
  let change_mV = (vecmax(offsets) - vecmin(offsets))*1e3
  print change_mV
end

* decision time from the latch edge at 0.5 mV overdrive, 0.4 and 2.3 V
let tfrom = tdecide[0]
meas tran tlatch_low when v(lat)=$&vhalf rise=1 td=$&tfrom
meas tran ttrip_low when v(trip)=$&vhalf rise=1 td=$&tfrom
let tfrom = tdecide[1]
meas tran tlatch_high when v(lat)=$&vhalf rise=1 td=$&tfrom
meas tran ttrip_high when v(trip)=$&vhalf rise=1 td=$&tfrom
let tfrom = tdecide[0]
meas tran tlatchf_low when v(lat)=$&vhalf fall=1 td=$&tfrom
let tfrom = tdecide[1]
meas tran tlatchf_high when v(lat)=$&vhalf fall=1 td=$&tfrom
let delay_0p40_ns = (ttrip_low - tlatch_low)*1e9
let delay_2p30_ns = (ttrip_high - tlatch_high)*1e9
print delay_0p40_ns delay_2p30_ns

* trip set before the latch clock falls, captured in the latch pulse
let capture_0p40_ns = (tlatchf_low - ttrip_low)*1e9
let capture_2p30_ns = (tlatchf_high - ttrip_high)*1e9
print capture_0p40_ns capture_2p30_ns

* kickback, swing of the held input in the last bisection cycle at 2.3 V
let tkick = tdecide[1] - 2*tclk
let tkick_end = tdecide[1] - tclk
meas tran kick_inn_pp pp v(inn) from=$&tkick to=$&tkick_end
let kick_inn_mV = kick_inn_pp*1e3
print kick_inn_mV

* mean comparator current over the searches
let tstart = tfirst + tclk*kstart
meas tran icomp avg i(vddcmp) from=$&tstart to=$&tlast
let icomp_uA = -icomp*1e6
print icomp_uA
.endc
.end
