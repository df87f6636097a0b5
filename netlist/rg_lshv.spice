* rg_lshv

* shifter with both outputs, taken straight from the latch
* wp sets the drive: 0.3u up to 50 fF a side, 1u up to 130 fF and for the clock.
* The pull-downs are 20 times wp, because at sf and -40 C an HV NMOS with 1.08 V
* of gate drive carries 28 uA/um against 250 uA/um of the PMOS at full drive.
* Each pull-down has its gate on VDDD and its source on an inverter: a switched
* gate dumps channel charge into the latch node and kicked it 0.4 V past a rail.
.subckt rg_lshv in out outb absent vdda vddd vss wp=0.3u

* two inverters on VDDD, 4 times wp, each sinks one pull-down's current
xmin_n inb in vss vss sg13_lv_nmos w={4*wp} l=0.13u
xmin_p inb in vddd vddd sg13_lv_pmos w=2u l=0.13u
xmina_n ina inb vss vss sg13_lv_nmos w={4*wp} l=0.13u
xmina_p ina inb vddd vddd sg13_lv_pmos w=2u l=0.13u

* pull-downs, 2.2 times the pull-up current at sf and -40 C
xmdn_b outb vddd inb vss sg13_hv_nmos w={20*wp} l=0.6u
xmdn_a out vddd ina vss sg13_hv_nmos w={20*wp} l=0.6u

* cross-coupled pull-ups, 118 uA/um at ss and 2.7 V into the load
xmup_b outb out vdda vdda sg13_hv_pmos w={wp} l=0.5u
xmup_a out outb vdda vdda sg13_hv_pmos w={wp} l=0.5u

* hold out low while VDDD is absent, twice the pull-up width
xmrst out absent vss vss sg13_hv_nmos w={2*wp} l=0.6u
.ends

* shifter with one output, the same latch
.subckt rg_lshv1 in out absent vdda vddd vss wp=0.3u

* two inverters on VDDD, 4 times wp, each sinks one pull-down's current
xmin_n inb in vss vss sg13_lv_nmos w={4*wp} l=0.13u
xmin_p inb in vddd vddd sg13_lv_pmos w=2u l=0.13u
xmina_n ina inb vss vss sg13_lv_nmos w={4*wp} l=0.13u
xmina_p ina inb vddd vddd sg13_lv_pmos w=2u l=0.13u

* pull-downs, 2.2 times the pull-up current at sf and -40 C
xmdn_b nb vddd inb vss sg13_hv_nmos w={20*wp} l=0.6u
xmdn_a out vddd ina vss sg13_hv_nmos w={20*wp} l=0.6u

* cross-coupled pull-ups, 118 uA/um at ss and 2.7 V into the load
xmup_b nb out vdda vdda sg13_hv_pmos w={wp} l=0.5u
xmup_a out nb vdda vdda sg13_hv_pmos w={wp} l=0.5u

* load the inner node, 9 fF at wp 0.3u and 30 fF at wp 1u
* Unloaded, it took a 0.12 V kick above VDDA from the pull-down's charge as it
* turned on.
xcnb nb vss cap_cmim w=4.5u l={4.5*wp}

* hold out low while VDDD is absent, twice the pull-up width
xmrst out absent vss vss sg13_hv_nmos w={2*wp} l=0.6u
.ends

* VDDD-absent detector, one for every shifter
* The pull-up stays on with VDDD present, because its gate sits 2.1 V below
* VDDA; its single 20 um channel leaves no inner node for a kick to strand.
.subckt rg_lshv_detect absent vdda vddd vss

* pull-up, a fraction of a microampere with VDDD present
xmdet_p absent vddd vdda vdda sg13_hv_pmos w=0.15u l=20u

* pull-down, holds absent near VSS against the pull-up at sf and -40 C
xmdet_n absent vddd vss vss sg13_hv_nmos w=2u l=0.6u

* load absent, 20 fF
* The gates on absent couple a VDDD step and the shifters' edges into it; the
* capacitor keeps absent inside the rails.
xcabs absent vss cap_cmim w=3.65u l=3.65u
.ends
