* rg_lslv

.subckt rg_lslv in out vdda vddd vss

* input inverter on VDDA
xmin_n inb in vss vss sg13_hv_nmos w=1u l=0.6u
xmin_p inb in vdda vdda sg13_hv_pmos w=2u l=0.5u

* HV pull-downs into the VDDD latch, gates swing to VDDA
xmdn_b xb in vss vss sg13_hv_nmos w=2u l=0.6u
xmdn_a xa inb vss vss sg13_hv_nmos w=2u l=0.6u

* weak cross-coupled latch on VDDD
xmup_b xb xa vddd vddd sg13_lv_pmos w=0.3u l=0.5u
xmup_a xa xb vddd vddd sg13_lv_pmos w=0.3u l=0.5u

* output inverter
xmout_n out xb vss vss sg13_lv_nmos w=1u l=0.13u
xmout_p out xb vddd vddd sg13_lv_pmos w=2u l=0.13u

.ends
