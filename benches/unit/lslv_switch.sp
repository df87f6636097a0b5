rg_lslv delay from a comparator-level input

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* VDDA-level stimulus through an HV inverter, as from the set-reset latch
vstim stim 0 pulse(0 {vdd} 50n 2n 2n 60.5n 125n)
rstim stim stimr 1k
xmsn inb stimr 0 0 sg13_hv_nmos w=1u l=0.6u
xmsp inb stimr vdda vdda sg13_hv_pmos w=2u l=0.5u
xmin_n in inb 0 0 sg13_hv_nmos w=1u l=0.6u
xmin_p in inb vdda vdda sg13_hv_pmos w=2u l=0.5u

* load, one flop input of the synchroniser
xdut in out vdda vddd 0 rg_lslv
xload q out vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(in) v(out) i(vdda) i(vddd)
.tran 0.05n 700n

.meas tran tpd_rise trig v(in) val={vdd/2} rise=2 targ v(out) val={vddd/2} rise=2
.meas tran tpd_fall trig v(in) val={vdd/2} fall=2 targ v(out) val={vddd/2} fall=2
.meas tran idda_mean avg i(vdda) from=300n to=550n
.meas tran iddd_mean avg i(vddd) from=300n to=550n
.meas tran out_high find v(out) at=350n
.meas tran out_low find v(out) at=410n

.control
run
print length(time)
.endc
.end
