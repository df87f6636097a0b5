* rg_ramp

.subckt rg_ramp vramp vr0 vrsl vrsh rstr p1 p2 p1d p2d p1x p2x p1xd p2xd ib vdda vssa

* integrator op-amp, summing node at VR0
xaramp vr0 s3 vramp vdda vssa ib rg_ota ntail=16 nout=40 cc=0.8p rz=20k

* Ci3, 16 x 2.5 pF, 40.77 um squares with their perimeter
xci0 s3 vramp cap_cmim w=40.77u l=40.77u
xci1 s3 vramp cap_cmim w=40.77u l=40.77u
xci2 s3 vramp cap_cmim w=40.77u l=40.77u
xci3 s3 vramp cap_cmim w=40.77u l=40.77u
xci4 s3 vramp cap_cmim w=40.77u l=40.77u
xci5 s3 vramp cap_cmim w=40.77u l=40.77u
xci6 s3 vramp cap_cmim w=40.77u l=40.77u
xci7 s3 vramp cap_cmim w=40.77u l=40.77u
xci8 s3 vramp cap_cmim w=40.77u l=40.77u
xci9 s3 vramp cap_cmim w=40.77u l=40.77u
xci10 s3 vramp cap_cmim w=40.77u l=40.77u
xci11 s3 vramp cap_cmim w=40.77u l=40.77u
xci12 s3 vramp cap_cmim w=40.77u l=40.77u
xci13 s3 vramp cap_cmim w=40.77u l=40.77u
xci14 s3 vramp cap_cmim w=40.77u l=40.77u
xci15 s3 vramp cap_cmim w=40.77u l=40.77u

* ramp reset, 4/0.6
xmrst s3 rstr vramp vssa sg13_hv_nmos w=4u l=0.6u

* Cs3 unit, 8.11 um square is 0.100 pF at tt: 38 fC a step from VRSH - VRSL
xcs0 lp0 rp0 cap_cmim w=8.11u l=8.11u
* summing-node side opens first, 0.5/0.6 keeps its channel charge near 1.5 fC
xmr1_0 rp0 p1 vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_0 rp0 p2 s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_0 lp0 p1d vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_0 lp0 p2d vrsl vssa sg13_hv_nmos w=1u l=0.6u

* fast-test units, parked on VRSH and VR0 while FAST is low
xcs1 lp1 rp1 cap_cmim w=8.11u l=8.11u
xmr1_1 rp1 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_1 rp1 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_1 lp1 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_1 lp1 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs2 lp2 rp2 cap_cmim w=8.11u l=8.11u
xmr1_2 rp2 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_2 rp2 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_2 lp2 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_2 lp2 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs3 lp3 rp3 cap_cmim w=8.11u l=8.11u
xmr1_3 rp3 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_3 rp3 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_3 lp3 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_3 lp3 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs4 lp4 rp4 cap_cmim w=8.11u l=8.11u
xmr1_4 rp4 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_4 rp4 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_4 lp4 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_4 lp4 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs5 lp5 rp5 cap_cmim w=8.11u l=8.11u
xmr1_5 rp5 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_5 rp5 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_5 lp5 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_5 lp5 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs6 lp6 rp6 cap_cmim w=8.11u l=8.11u
xmr1_6 rp6 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_6 rp6 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_6 lp6 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_6 lp6 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs7 lp7 rp7 cap_cmim w=8.11u l=8.11u
xmr1_7 rp7 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_7 rp7 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_7 lp7 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_7 lp7 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs8 lp8 rp8 cap_cmim w=8.11u l=8.11u
xmr1_8 rp8 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_8 rp8 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_8 lp8 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_8 lp8 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs9 lp9 rp9 cap_cmim w=8.11u l=8.11u
xmr1_9 rp9 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_9 rp9 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_9 lp9 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_9 lp9 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs10 lp10 rp10 cap_cmim w=8.11u l=8.11u
xmr1_10 rp10 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_10 rp10 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_10 lp10 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_10 lp10 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs11 lp11 rp11 cap_cmim w=8.11u l=8.11u
xmr1_11 rp11 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_11 rp11 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_11 lp11 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_11 lp11 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs12 lp12 rp12 cap_cmim w=8.11u l=8.11u
xmr1_12 rp12 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_12 rp12 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_12 lp12 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_12 lp12 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs13 lp13 rp13 cap_cmim w=8.11u l=8.11u
xmr1_13 rp13 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_13 rp13 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_13 lp13 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_13 lp13 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs14 lp14 rp14 cap_cmim w=8.11u l=8.11u
xmr1_14 rp14 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_14 rp14 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_14 lp14 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_14 lp14 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u
xcs15 lp15 rp15 cap_cmim w=8.11u l=8.11u
xmr1_15 rp15 p1x vr0 vssa sg13_hv_nmos w=0.5u l=0.6u
xmr2_15 rp15 p2x s3 vssa sg13_hv_nmos w=0.5u l=0.6u
xml1_15 lp15 p1xd vrsh vssa sg13_hv_nmos w=1u l=0.6u
xml2_15 lp15 p2xd vrsl vssa sg13_hv_nmos w=1u l=0.6u

* estimated wire loads
xws3 s3 vssa cparasitic c=60f
xwvr vramp vssa cparasitic c=80f

.ends rg_ramp
