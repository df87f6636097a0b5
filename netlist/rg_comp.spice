* rg_comp

* The preamplifier sees the inputs only through two 0.1 pF capacitors. While
* lat is high their preamplifier plates are reset to vb and the inp capacitor
* samples inn, and while lat is low the inp capacitor sits on inp. The pair
* then always works at vb, whatever the input level, so its offset and gain
* no longer follow the level. The inn capacitor stays on inn, so the decision
* compares inp with inn as they are at the latch edge.

.subckt rg_comp inp inn lat clr trip vdda vssa ib

* bias, ib is the 0.5 uA reference diode, 1/2 mirror units
xmbias ib ib vdda vdda sg13_hv_pmos w=1u l=2u
* one unit into the tail mirror diode
xmbn_p nbias ib vdda vdda sg13_hv_pmos w=1u l=2u
xmbn_n nbias nbias vssa vssa sg13_hv_nmos w=1u l=2u
* 1.5 uA, three mirror units, so vb settles within 30 ns after a plate reset
xmbv_p vb ib vdda vdda sg13_hv_pmos w=3u l=2u
* long diode, vb 1.0 to 1.16 V leaves the tail 0.35 V at every corner
xmbv_n vb vb vssa vssa sg13_hv_nmos w=1.5u l=10u

* input capacitors, 8.11 um squares of 0.1 pF for 0.26 mV rms of reset noise
xcin_p bp gp cap_cmim w=8.11u l=8.11u
xcin_n bn gn cap_cmim w=8.11u l=8.11u

* reset of the preamplifier plates, smallest full-swing switch, 0.12 pF in 2 ns
xmaz_p gp az vb vssa sg13_hv_nmos w=0.5u l=0.6u
xmaz_n gn az vb vssa sg13_hv_nmos w=0.5u l=0.6u

* inp capacitor to inn while held, to inp otherwise
* Both devices are needed to pass 0.35 to 2.3 V at 2.7 V. At 1 um the plate
* settles within a few ns at every level, and the switch charge stays small.
xmhold_n bp hold inn vssa sg13_hv_nmos w=1u l=0.6u
xmhold_p bp holdb inn vdda sg13_hv_pmos w=1u l=0.5u
xmramp_n bp holdb inp vssa sg13_hv_nmos w=1u l=0.6u
xmramp_p bp hold inp vdda sg13_hv_pmos w=1u l=0.5u

* The inn capacitor goes through a copy of the same switches, both to inn, so
* that both plates see the same impedance and the same switch charge.
xmholdc_n bn hold inn vssa sg13_hv_nmos w=1u l=0.6u
xmholdc_p bn holdb inn vdda sg13_hv_pmos w=1u l=0.5u
xmrampc_n bn holdb inn vssa sg13_hv_nmos w=1u l=0.6u
xmrampc_p bn hold inn vdda sg13_hv_pmos w=1u l=0.5u

* preamplifier, sp rises with inp
* 4 uA tail, eight units of the mirror diode
xmtail tail nbias vssa vssa sg13_hv_nmos w=8u l=2u ng=2
* gm/ID 18 at 2 uA
xmin_p sn gp tail vssa sg13_hv_nmos w=8u l=1u ng=2
xmin_n sp gn tail vssa sg13_hv_nmos w=8u l=1u ng=2
* 0.5 uA diodes give a gain of about 10
xmld_p sn sn vdda vdda sg13_hv_pmos w=1u l=2u
xmld_n sp sp vdda vdda sg13_hv_pmos w=1u l=2u
* 1.5 uA of each side bypasses its diode, three mirror units
xmbl_p sn ib vdda vdda sg13_hv_pmos w=3u l=2u
xmbl_n sp ib vdda vdda sg13_hv_pmos w=3u l=2u

* phases of the reset
* Reset and hold follow lat three gates late, so the latch has taken its
* decision first. The reset ends with lat's fall, two gates before the inp
* capacitor leaves inn, so the switches' charge never reaches a plate that is
* still being reset.
xmc1_n latb lat vssa vssa sg13_hv_nmos w=0.5u l=0.6u
xmc1_p latb lat vdda vdda sg13_hv_pmos w=1u l=0.5u
* 1 um channels for the delay
xmc2_n latd latb vssa vssa sg13_hv_nmos w=0.5u l=1u
xmc2_p latd latb vdda vdda sg13_hv_pmos w=1u l=1u
xmc3_n holdb latd vssa vssa sg13_hv_nmos w=0.5u l=1u
xmc3_p holdb latd vdda vdda sg13_hv_pmos w=1u l=1u
* hold drives four switch gates and the four reset gates
xmc4_n hold holdb vssa vssa sg13_hv_nmos w=1u l=0.6u
xmc4_p hold holdb vdda vdda sg13_hv_pmos w=2u l=0.5u
* az is lat and hold, as a NOR of their complements
xmaz_na az latb vssa vssa sg13_hv_nmos w=0.5u l=0.6u
xmaz_nb az holdb vssa vssa sg13_hv_nmos w=0.5u l=0.6u
xmaz_pa azm latb vdda vdda sg13_hv_pmos w=2u l=0.5u
xmaz_pb az holdb azm vdda sg13_hv_pmos w=2u l=0.5u

* clocked latch
* tail wider than the inputs, so they set the current, full-swing L 0.6u
xmlt tl lat vssa vssa sg13_hv_nmos w=4u l=0.6u
* 1 um inputs keep the latch's kick on sp and sn under 0.5 V
xmli_p xp sp tl vssa sg13_hv_nmos w=1u l=0.6u
xmli_n xn sn tl vssa sg13_hv_nmos w=1u l=0.6u
* cross-coupled pair, decides in about 1 ns
xmlcn_p op on xp vssa sg13_hv_nmos w=2u l=0.6u
xmlcn_n on op xn vssa sg13_hv_nmos w=2u l=0.6u
xmlcp_p op on vdda vdda sg13_hv_pmos w=2u l=0.5u
xmlcp_n on op vdda vdda sg13_hv_pmos w=2u l=0.5u

* latch reset
* The reset starts only once hold has fallen, after the preamplifier plates
* are released, so its kick through sp and sn never reaches a plate that is
* still being reset. The lat device opens first at the rising edge. The
* smallest devices recharge the latch well within the 60 ns low half.
xmlr_op opm lat vdda vdda sg13_hv_pmos w=1u l=0.5u
xmlr_on onm lat vdda vdda sg13_hv_pmos w=1u l=0.5u
xmlr_xp xpm lat vdda vdda sg13_hv_pmos w=1u l=0.5u
xmlr_xn xnm lat vdda vdda sg13_hv_pmos w=1u l=0.5u
xmlh_op op hold opm vdda sg13_hv_pmos w=1u l=0.5u
xmlh_on on hold onm vdda sg13_hv_pmos w=1u l=0.5u
xmlh_xp xp hold xpm vdda sg13_hv_pmos w=1u l=0.5u
xmlh_xn xn hold xnm vdda sg13_hv_pmos w=1u l=0.5u

* decision inverters, op falls when inp is above inn
* The dummy on on loads both latch outputs alike.
xmsi_n set op vssa vssa sg13_hv_nmos w=1u l=0.6u
xmsi_p set op vdda vdda sg13_hv_pmos w=2u l=0.5u
xmdi_n dummy on vssa vssa sg13_hv_nmos w=1u l=0.6u
xmdi_p dummy on vdda vdda sg13_hv_pmos w=2u l=0.5u

* NOR set-reset latch, clr wins
* stacked 4 um PMOS against the 1 um NMOS for similar edges
xmq_na trip clr vssa vssa sg13_hv_nmos w=1u l=0.6u
xmq_nb trip tripb vssa vssa sg13_hv_nmos w=1u l=0.6u
xmq_pa qm clr vdda vdda sg13_hv_pmos w=4u l=0.5u
xmq_pb trip tripb qm vdda sg13_hv_pmos w=4u l=0.5u
xmqb_na tripb set vssa vssa sg13_hv_nmos w=1u l=0.6u
xmqb_nb tripb trip vssa vssa sg13_hv_nmos w=1u l=0.6u
xmqb_pa qbm set vdda vdda sg13_hv_pmos w=4u l=0.5u
xmqb_pb tripb trip qbm vdda sg13_hv_pmos w=4u l=0.5u

.ends
