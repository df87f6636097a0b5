* rg_lshv

* shifter with both outputs, for the plate drives and the hold switch
.subckt rg_lshv in out outb absent vdda vddd vss
xcore in na nb absent vdda vddd vss rg_lshv_core
xdrv na out vdda vss rg_lshv_driver
xdrvb nb outb vdda vss rg_lshv_driver
.ends

* shifter with one output
.subckt rg_lshv1 in out absent vdda vddd vss
xcore in na nb absent vdda vddd vss rg_lshv_core
xdrv na out vdda vss rg_lshv_driver
.ends

* level-shifting latch, na follows in
.subckt rg_lshv_core in na nb absent vdda vddd vss

* input inverter on VDDD
xmin_n inb in vss vss sg13_lv_nmos w=1u l=0.13u
xmin_p inb in vddd vddd sg13_lv_pmos w=2u l=0.13u

* pull-downs, 13 uA/um at ss cold with 1.08 V on the gate
xmdn_b nb in vss vss sg13_hv_nmos w=10u l=0.6u ng=2
xmdn_a na inb vss vss sg13_hv_nmos w=10u l=0.6u ng=2

* cross-coupled pair, kept weak so the pull-downs win at sf and -40 C
xmup_b nb na vdda vdda sg13_hv_pmos w=0.5u l=1u
xmup_a na nb vdda vdda sg13_hv_pmos w=0.5u l=1u

* hold na low while VDDD is absent
xmrst na absent vss vss sg13_hv_nmos w=1u l=0.6u
.ends

* driver for 1 pF, non-inverting
.subckt rg_lshv_driver a y vdda vss
xmn1 yi a vss vss sg13_hv_nmos w=1u l=0.6u
xmp1 yi a vdda vdda sg13_hv_pmos w=2.5u l=0.5u
xmn2 y yi vss vss sg13_hv_nmos w=6u l=0.6u
xmp2 y yi vdda vdda sg13_hv_pmos w=15u l=0.5u ng=2
.ends

* VDDD-absent detector, one for every shifter
* The two 0.15/20 pull-ups stay on with VDDD present, because their gates sit
* 2.1 V below VDDA, so the detector draws about 0.7 uA at tt.
.subckt rg_lshv_detect absent vdda vddd vss
xmdet_pa detm vddd vdda vdda sg13_hv_pmos w=0.15u l=20u
xmdet_pb absent vddd detm vdda sg13_hv_pmos w=0.15u l=20u
xmdet_n absent vddd vss vss sg13_hv_nmos w=1u l=0.6u
.ends
