* rg_comp

* The preamplifier sees the inputs only through two 0.1 pF capacitors. In the
* p1 half their preamplifier plates are reset to vb and the inp capacitor
* samples inn; in the p2 half the inp capacitor sits on inp. The pair always
* works at vb, whatever the input level, so its offset and gain do not follow
* the level. The latch decides at the falling edge of the clock, while lat is
* high, before the plates return to vb.

.subckt rg_comp inp inn p1 p1d p1db p2d p2db lat clr trip vdda vssa ib

* bias, ib is the 0.5 uA reference diode, 1/2 mirror units
xmbias ib ib vdda vdda sg13_hv_pmos w=1u l=2u
* one unit into the tail mirror diode
xmbn_p nbias ib vdda vdda sg13_hv_pmos w=1u l=2u
xmbn_n nbias nbias vssa vssa sg13_hv_nmos w=1u l=2u
* 1.5 uA, three mirror units, so vb settles within 30 ns after a plate reset
xmbv_p cascode ib vdda vdda sg13_hv_pmos w=3u l=2u
* cascode bias, one diode above vb, 1 uA a square
xmbc_n cascode cascode vb vssa sg13_hv_nmos w=1.5u l=1u
* long diode, vb 1.0 to 1.16 V leaves the tail 0.35 V at every corner
xmbv_n vb vb vssa vssa sg13_hv_nmos w=1.5u l=10u

* input capacitors, 8.11 um squares of 0.1 pF for 0.26 mV rms of reset noise
xcin_p bp gp cap_cmim w=8.11u l=8.11u
xcin_n bn gn cap_cmim w=8.11u l=8.11u

* plate reset on p1, 2/0.6
* It opens at p1's fall, 0.5 ns before p1d starts the inp capacitor's move,
* so only its own charge, taken at vb, stays on the plates. At the falling
* edge p1 and p1d rise together: the reset must lift the floating inp plate
* to VHOLD before the hold switch conducts, or VHOLD supplies the plate's
* reset charge every cycle. At 0.5 um that kick moved the held output by
* 2.4 mV over 40 us of ramp at ff_hot, at 2 um by 0.75 mV.
xmaz_p gp p1 vb vssa sg13_hv_nmos w=2u l=0.6u
xmaz_n gn p1 vb vssa sg13_hv_nmos w=2u l=0.6u

* inp capacitor to inn on p1d, to inp on p2d
* Both devices are needed to pass 0.35 to 2.3 V at 2.7 V. At 1 um the plate
* settles within a few ns at every level. The PMOS gates follow the NMOS
* gates by one gate, and the pairs are 1 ns apart at every corner.
xmhold_n bp p1d inn vssa sg13_hv_nmos w=1u l=0.6u
xmhold_p bp p1db inn vdda sg13_hv_pmos w=1u l=0.5u
xmramp_n bp p2d inp vssa sg13_hv_nmos w=1u l=0.6u
xmramp_p bp p2db inp vdda sg13_hv_pmos w=1u l=0.5u

* The inn capacitor goes through a copy of the same switches, both to inn.
* When p2d opens at the decision, both plates take the same switch charge,
* which then moves gp and gn together instead of turning the latch.
xmholdc_n bn p1d inn vssa sg13_hv_nmos w=1u l=0.6u
xmholdc_p bn p1db inn vdda sg13_hv_pmos w=1u l=0.5u
xmrampc_n bn p2d inn vssa sg13_hv_nmos w=1u l=0.6u
xmrampc_p bn p2db inn vdda sg13_hv_pmos w=1u l=0.5u

* preamplifier, sp rises with inp
* 4 uA tail, eight units of the mirror diode
xmtail tail nbias vssa vssa sg13_hv_nmos w=8u l=2u ng=2
* gm/ID 18 at 2 uA
xmin_p drain_n gp tail vssa sg13_hv_nmos w=8u l=1u ng=2
xmin_n drain_p gn tail vssa sg13_hv_nmos w=8u l=1u ng=2
* cascodes, 1 uA a square like their bias diode
* At a ramp start inp can lie 2 V below inn, so p2d takes gp below ground (a
* junction clamps it near -0.46 V) and turns that input off. The cascode holds
* its drain near vb; without it the drain rose to VDDA, 4 V gate-drain.
xmcascode_p sn cascode drain_n vssa sg13_hv_nmos w=2u l=1u
xmcascode_n sp cascode drain_p vssa sg13_hv_nmos w=2u l=1u
* 0.5 uA diodes give a gain of about 10
xmld_p sn sn vdda vdda sg13_hv_pmos w=1u l=2u
xmld_n sp sp vdda vdda sg13_hv_pmos w=1u l=2u
* 1.5 uA of each side bypasses its diode, three mirror units
xmbl_p sn ib vdda vdda sg13_hv_pmos w=3u l=2u
xmbl_n sp ib vdda vdda sg13_hv_pmos w=3u l=2u


* clocked latch, reset while lat is low
* tail wider than the inputs, so they set the current, full-swing L 0.6u
xmlt tl lat vssa vssa sg13_hv_nmos w=4u l=0.6u
* 1 um inputs keep the latch's kick on sp and sn under 0.5 V
xmli_p xp sp tl vssa sg13_hv_nmos w=1u l=0.6u
xmli_n xn sn tl vssa sg13_hv_nmos w=1u l=0.6u
* cross-coupled pair, decides in about 1 ns
* At reset the rising low side drags up the channel of the high side's NMOS,
* which kicks the high output past VDDA. 1 um NMOS and 4 um PMOS, which hold
* that output, keep the kick near 0.1 V.
xmlcn_p op on xp vssa sg13_hv_nmos w=1u l=0.6u
xmlcn_n on op xn vssa sg13_hv_nmos w=1u l=0.6u
xmlcp_p op on vdda vdda sg13_hv_pmos w=4u l=0.5u
xmlcp_n on op vdda vdda sg13_hv_pmos w=4u l=0.5u
* smallest reset devices: lat's rise kicks the reset latch through their gates;
* latch at 90 % within 1.3 ns
xmlr_op op lat vdda vdda sg13_hv_pmos w=0.3u l=0.5u
xmlr_on on lat vdda vdda sg13_hv_pmos w=0.3u l=0.5u
xmlr_xp xp lat vdda vdda sg13_hv_pmos w=0.3u l=0.5u
xmlr_xn xn lat vdda vdda sg13_hv_pmos w=0.3u l=0.5u

* decision inverters, op falls when inp is above inn
* The dummy on on loads both latch outputs alike.
xmsi_n set op vssa vssa sg13_hv_nmos w=1u l=0.6u
xmsi_p set op vdda vdda sg13_hv_pmos w=2u l=0.5u
xmdi_n dummy on vssa vssa sg13_hv_nmos w=1u l=0.6u
xmdi_p dummy on vdda vdda sg13_hv_pmos w=2u l=0.5u

* set-reset latch, clr wins
* Cross-coupled inverters that set and clr pull down against their PMOS. With
* no stacked PMOS, no inner node floats at VDDA for a gate edge to kick past it.
* trip side, 2 um PMOS pulls trip up early as tripb falls, dip near 0.1 V
xmq_n trip tripb vssa vssa sg13_hv_nmos w=0.5u l=0.6u
xmq_p trip tripb vdda vdda sg13_hv_pmos w=2u l=0.5u
* tripb side, weak PMOS
xmqb_n tripb trip vssa vssa sg13_hv_nmos w=1u l=0.6u
xmqb_p tripb trip vdda vdda sg13_hv_pmos w=0.5u l=0.5u
* set and clr, about five times the current of the PMOS they pull against
xmset tripb set vssa vssa sg13_hv_nmos w=1u l=0.6u
xmclr trip clr vssa vssa sg13_hv_nmos w=4u l=0.6u
* 10 fF from tripb to VDDA: the strong trip-side PMOS would start the latch
* set while VDDA ramps up; tripb follows VDDA instead, so it starts cleared
xcpower tripb vdda cap_cmim w=2.6u l=2.6u

.ends
