* rg_comp

.subckt rg_comp inp inn lat clr trip vdda vssa ib

* bias, ib is the 0.5 uA reference diode
xmbias ib ib vdda vdda sg13_hv_pmos w=1u l=2u
xmbn_p nbias ib vdda vdda sg13_hv_pmos w=1u l=2u
xmbn_n nbias nbias vssa vssa sg13_hv_nmos w=1u l=2u

* PMOS pair, 4 uA tail, gm/ID about 20 in weak inversion
xmtp tp ib vdda vdda sg13_hv_pmos w=8u l=2u ng=2
xmp1 dn1 inp tp vdda sg13_hv_pmos w=10u l=1u ng=2
xmp2 dn2 inn tp vdda sg13_hv_pmos w=10u l=1u ng=2
xmdn1 dn1 dn1 vssa vssa sg13_hv_nmos w=1u l=2u
xmdn2 dn2 dn2 vssa vssa sg13_hv_nmos w=1u l=2u

* NMOS pair, 4 uA tail, gm/ID about 20 in weak inversion
xmtn tn nbias vssa vssa sg13_hv_nmos w=8u l=2u ng=2
xmn1 dp1 inp tn vssa sg13_hv_nmos w=10u l=1u ng=2
xmn2 dp2 inn tn vssa sg13_hv_nmos w=10u l=1u ng=2
xmdp1 dp1 dp1 vdda vdda sg13_hv_pmos w=2u l=2u
xmdp2 dp2 dp2 vdda vdda sg13_hv_pmos w=2u l=2u

* current summing, sp rises with inp from either pair
xmpush_p sp dp1 vdda vdda sg13_hv_pmos w=2u l=2u
xmpush_n sn dp2 vdda vdda sg13_hv_pmos w=2u l=2u
xmpull_p sp dn1 vssa vssa sg13_hv_nmos w=1u l=2u
xmpull_n sn dn2 vssa vssa sg13_hv_nmos w=1u l=2u

* 3 uA floor keeps the loads on when only the PMOS pair conducts
xmfloor_p sp ib vdda vdda sg13_hv_pmos w=6u l=2u
xmfloor_n sn ib vdda vdda sg13_hv_pmos w=6u l=2u

* two stacked diodes per side lift the latch inputs to about 1.5 V
xmldp_a sp sp sp2 vssa sg13_hv_nmos w=1u l=1u
xmldp_b sp2 sp2 vssa vssa sg13_hv_nmos w=1u l=1u
xmldn_a sn sn sn2 vssa sg13_hv_nmos w=1u l=1u
xmldn_b sn2 sn2 vssa vssa sg13_hv_nmos w=1u l=1u

* clocked latch, reset while lat is low
xmlt tl lat vssa vssa sg13_hv_nmos w=4u l=0.6u
xmli_p xp sp tl vssa sg13_hv_nmos w=4u l=0.6u
xmli_n xn sn tl vssa sg13_hv_nmos w=4u l=0.6u
xmlcn_p op on xp vssa sg13_hv_nmos w=2u l=0.6u
xmlcn_n on op xn vssa sg13_hv_nmos w=2u l=0.6u
xmlcp_p op on vdda vdda sg13_hv_pmos w=2u l=0.5u
xmlcp_n on op vdda vdda sg13_hv_pmos w=2u l=0.5u
xmlr_op op lat vdda vdda sg13_hv_pmos w=1u l=0.5u
xmlr_on on lat vdda vdda sg13_hv_pmos w=1u l=0.5u
xmlr_xp xp lat vdda vdda sg13_hv_pmos w=1u l=0.5u
xmlr_xn xn lat vdda vdda sg13_hv_pmos w=1u l=0.5u

* decision inverters, op falls when inp is above inn
xmsi_n set op vssa vssa sg13_hv_nmos w=1u l=0.6u
xmsi_p set op vdda vdda sg13_hv_pmos w=2u l=0.5u
xmdi_n dummy on vssa vssa sg13_hv_nmos w=1u l=0.6u
xmdi_p dummy on vdda vdda sg13_hv_pmos w=2u l=0.5u

* NOR set-reset latch, clr wins
xmq_na trip clr vssa vssa sg13_hv_nmos w=1u l=0.6u
xmq_nb trip tripb vssa vssa sg13_hv_nmos w=1u l=0.6u
xmq_pa qm clr vdda vdda sg13_hv_pmos w=4u l=0.5u
xmq_pb trip tripb qm vdda sg13_hv_pmos w=4u l=0.5u
xmqb_na tripb set vssa vssa sg13_hv_nmos w=1u l=0.6u
xmqb_nb tripb trip vssa vssa sg13_hv_nmos w=1u l=0.6u
xmqb_pa qbm set vdda vdda sg13_hv_pmos w=4u l=0.5u
xmqb_pb tripb trip qbm vdda sg13_hv_pmos w=4u l=0.5u

.ends
