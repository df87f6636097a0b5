rg_lshv switching, heaviest loads, VDDD-absent state

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddd2 vddd2 0 pwl(0 0 0.4u 0 0.45u {vddd} 1.6u {vddd} 1.65u 0)

* stimulus through a kit buffer
vstim stim 0 pulse(0 {vddd} 50n 1n 1n 62.5n 125n)
rstim stim stimr 1k
xbuf in stimr vddd 0 sg13g2_buf_1
xdetect absent vdda vddd 0 rg_lshv_detect
xdut in out outb absent vdda vddd 0 rg_lshv wp=1u
cout out 0 130f
coutb outb 0 130f

* second instance loses VDDD while its input is high
vin2 stim2 0 pwl(0 0 0.5u 0 0.501u {vddd})
xbuf2 in2 stim2 vddd2 0 sg13g2_buf_1
xdetect2 absent2 vdda vddd2 0 rg_lshv_detect
xabs in2 out2 outb2 absent2 vdda vddd2 0 rg_lshv wp=1u
cout2 out2 0 130f
coutb2 outb2 0 130f

.option method=gear reltol=1e-4
.save v(in) v(out) v(outb) v(out2) v(outb2) i(vdda) i(vddd) i(vddd2)
.tran 0.1n 2u

* delays, edges, currents and states
.meas tran tpd_rise trig v(in) val={vddd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran tpd_fall trig v(in) val={vddd/2} fall=2 targ v(out) val={vdd/2} fall=2
.meas tran tpdb_rise trig v(in) val={vddd/2} fall=2 targ v(outb) val={vdd/2} rise=2
.meas tran tpdb_fall trig v(in) val={vddd/2} rise=2 targ v(outb) val={vdd/2} fall=2
.meas tran tr_out trig v(out) val={0.1*vdd} rise=2 targ v(out) val={0.9*vdd} rise=2
.meas tran tf_out trig v(out) val={0.9*vdd} fall=2 targ v(out) val={0.1*vdd} fall=2
.meas tran idda_mean avg i(vdda) from=500n to=1000n
.meas tran iddd_mean avg i(vddd) from=500n to=1000n
.meas tran idda_static avg i(vdda) from=1.14u to=1.17u
.meas tran iddd2_static avg i(vddd2) from=1.14u to=1.17u
.meas tran out2_absent find v(out2) at=0.35u
.meas tran outb2_absent find v(outb2) at=0.35u
.meas tran out2_present find v(out2) at=1.5u
.meas tran out2_lost find v(out2) at=1.95u
.meas tran outb2_lost find v(outb2) at=1.95u

.control
run
print length(time)
.endc
.end
