* host references and sensor

* Each reference is a host buffer modelled as 50 ohm with 100 nF at the pin.
.subckt rg_host vcm vexl vexh vg0 vr0 vrsl vrsh vss
vcm_src vcm_i vss dc 1.000
rcm vcm_i vcm 50
ccm vcm vss 100n
vexl_src vexl_i vss dc 0.500
rexl vexl_i vexl 50
cexl vexl vss 100n
vexh_src vexh_i vss dc 1.462
rexh vexh_i vexh 50
cexh vexh vss 100n
vg0_src vg0_i vss dc 0.445
rg0 vg0_i vg0 50
cg0 vg0 vss 100n
vr0_src vr0_i vss dc 0.350
rr0 vr0_i vr0 50
cr0 vr0 vss 100n
vrsl_src vrsl_i vss dc 0.600
rrsl vrsl_i vrsl 50
crsl vrsl vss 100n
vrsh_src vrsh_i vss dc 0.980
rrsh vrsh_i vrsh 50
crsh vrsh vss 100n
.ends rg_host

* Cx stays a plain capacitor because the sensor is off chip and does not follow
* the cap corner. Each pad has a reverse-biased junction to either rail as ESD
* leakage, the drain of an off HV NMOS to VSS and of an off HV PMOS to VDDA.
* The kit's antenna diodes stall the transient: dantenna steps its reverse
* current by 37 pA near 78 mV through ngspice's fit of its breakdown, and a
* conversion stopped on the corner diode of dpantenna, which has no
* capacitance at the inner node behind its 473 kohm.
.subckt rg_sensor exc sense vdda vss cx=6p
csensor exc sense {cx}
cpad_exc exc vss 1p
cpad_sense sense vss 1p
xesdn_exc exc vss vss vss sg13_hv_nmos w=10u l=0.6u
xesdp_exc exc vdda vdda vdda sg13_hv_pmos w=2u l=0.5u
xesdn_sense sense vss vss vss sg13_hv_nmos w=10u l=0.6u
xesdp_sense sense vdda vdda vdda sg13_hv_pmos w=2u l=0.5u
.ends rg_sensor

* Cr and Coff of a second array at the run's corner and temperature, by 1 kHz
* AC currents into the Cr and Coff plates with every other plate grounded
.subckt rg_capmeter ipr ipo vss
xarray vss vss ipr ipo vss vss vss vss rg_caparray
.ends rg_capmeter
