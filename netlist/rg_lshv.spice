* rg_lshv

.subckt rg_lshv in out outb vdda vddd vss

* input inverter on VDDD
xmin_n inb in vss vss sg13_lv_nmos w=1u l=0.13u
xmin_p inb in vddd vddd sg13_lv_pmos w=2u l=0.13u

* pull-downs, 13 uA/um at ss cold with 1.08 V on the gate
xmdn_b nb in vss vss sg13_hv_nmos w=10u l=0.6u ng=2
xmdn_a na inb vss vss sg13_hv_nmos w=10u l=0.6u ng=2

* cross-coupled pair, kept weak so the pull-downs win at sf and -40 C
xmup_b nb na vdda vdda sg13_hv_pmos w=0.5u l=1u
xmup_a na nb vdda vdda sg13_hv_pmos w=0.5u l=1u

* VDDD-absent detector, two 0.15/20 pull-ups in series draw tens of nA with VDDD present
xmdet_pa detm vddd vdda vdda sg13_hv_pmos w=0.15u l=20u
xmdet_pb absent vddd detm vdda sg13_hv_pmos w=0.15u l=20u
xmdet_n absent vddd vss vss sg13_hv_nmos w=1u l=0.6u
xmrst na absent vss vss sg13_hv_nmos w=1u l=0.6u

* drivers for 1 pF
xmout1_n outi na vss vss sg13_hv_nmos w=1u l=0.6u
xmout1_p outi na vdda vdda sg13_hv_pmos w=2.5u l=0.5u
xmout2_n out outi vss vss sg13_hv_nmos w=6u l=0.6u
xmout2_p out outi vdda vdda sg13_hv_pmos w=15u l=0.5u ng=2
xmoutb1_n outbi nb vss vss sg13_hv_nmos w=1u l=0.6u
xmoutb1_p outbi nb vdda vdda sg13_hv_pmos w=2.5u l=0.5u
xmoutb2_n outb outbi vss vss sg13_hv_nmos w=6u l=0.6u
xmoutb2_p outb outbi vdda vdda sg13_hv_pmos w=15u l=0.5u ng=2

.ends
