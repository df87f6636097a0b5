* rg_core stability configuration

.include benches/stab.inc

* rg_core's op-amps and switch groups, from the product's own file
.include netlist/rg_core.spice

* rg_core in one switched configuration, in phase X, with its own references,
* bias, sensor and comparator load. The C-to-V op-amp drives ctov_out and the
* network sees v1, the gain op-amp drives gain_out and the network sees vhold.
* A bench joins one pair and opens the other with its loop probe.
.subckt stab_core ctov_out v1 gain_out vhold vdda cx=7p reset=0 short=0 sample=1 drive=1

* references, bias and sensor
xhost vcm vexl vexh vg0 vr0 vrsl vrsh 0 rg_host
xbias vdda 0 ib_ctov ib_gain ib_ramp ib_comp rg_bias
xspare ib_ramp ib_ramp vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xsensor exc sense vdda 0 rg_sensor cx={cx}

* gate levels
xrst1 rst1 stab_gate high={reset}
xrst2 rst2 stab_gate high={short}
xsmp smp stab_gate high={sample}
xsmpb smpb stab_gate high={1-sample}
xdrv drv stab_gate high={drive}
xdrvb drvb stab_gate high={1-drive}
xselr selr stab_gate high=0
xselrb selrb stab_gate high=1
xselx selx stab_gate high=1
xselxb selxb stab_gate high=0

* rg_core, its groups wired as in the cell
xactov vcm sense ctov_out vdda 0 ib_ctov rg_ota_ctov
xreset sense v1 vcm rst1 0 rg_core_reset
xdrives pr po exc drv drvb selr selrb selx selxb vexl vexh 0 rg_core_drives
xagain vg0 s2 gain_out vdda 0 ib_gain rg_ota_gain
xhold s2 vhold c2b vg0 rst2 smp smpb 0 rg_core_hold
xarray sense v1 pr po c2b s2 vhold 0 rg_caparray
xwires sense v1 pr po s2 vhold 0 rg_core_wires

* comparator on VHOLD with rg_top's wire load, cleared, its other input at VR0,
* in its stop state: plates in offset storage on VHOLD, latch in reset
xcomp vr0 vhold p1 p1d p1db p2d p2db lat clr trip vdda 0 ib_comp rg_comp
xcp1 p1 stab_gate high=1
xcp1d p1d stab_gate high=1
xcp1db p1db stab_gate high=0
xcp2d p2d stab_gate high=0
xcp2db p2db stab_gate high=1
xlat lat stab_gate high=0
xclr clr stab_gate high=1
xwvhold vhold 0 cparasitic c=150f

* Close both DC loops through chokes so the operating point exists with the
* switches open. Each is 60 Gohm at 10 Hz, so the AC loops are untouched.
ldc_ctov sense v1 1g
ldc_gain s2 vhold 1g
.ends stab_core

* estimated wire loads of rg_core, kept here for the schematic's loop
.subckt rg_core_wires sense v1 pr po s2 vhold vssa
xws1 sense vssa cparasitic c=40f
xwv1 v1 vssa cparasitic c=30f
xwpr pr vssa cparasitic c=20f
xwpo po vssa cparasitic c=30f
xws2 s2 vssa cparasitic c=10f
xwvh vhold vssa cparasitic c=60f
.ends rg_core_wires
