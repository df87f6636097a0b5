* rg_core

.subckt rg_core sense exc vhold vcm vexl vexh vg0 rst1 rst2 smp smpb drv drvb selr selrb selx selxb
+ ib_ctov ib_gain vdda vssa

* C-to-V integrator, summing node is the SENSE pad
xactov vcm sense v1 vdda vssa ib_ctov rg_ota_ctov
xreset sense v1 vcm rst1 vssa rg_core_reset

* plate drives
xdrives pr po exc drv drvb selr selrb selx selxb vexl vexh vssa rg_core_drives

* gain stage, Av = Cs2/Cf2 = 4
xagain vg0 s2 vhold vdda vssa ib_gain rg_ota_gain
xhold s2 vhold c2b vg0 rst2 smp smpb vssa rg_core_hold

* capacitor array
xarray sense v1 pr po c2b s2 vhold vssa rg_caparray

.ends rg_core

* The op-amps and groups below are also instantiated by the stability benches,
* which open one op-amp loop between its output and the groups' side of the net.
* They sit in this file because signoff builds a cell's netlist from its own
* file and from the cells that it names.

* C-to-V op-amp, 10 uA tail and 24 uA second stage
.subckt rg_ota_ctov inp inn out vdda vssa ib
* 2 pF Miller and 12 kohm for reset, SENSE and Cs2 on the output
xamp inp inn out vdda vssa ib rg_ota ntail=20 nout=48 cc=2p rz=12k
.ends rg_ota_ctov

* gain-stage op-amp, 6 uA tail and 14 uA second stage
.subckt rg_ota_gain inp inn out vdda vssa ib
* 1.2 pF Miller and 24 kohm for ARM, Cs2 and the comparator on the output
xamp inp inn out vdda vssa ib rg_ota ntail=12 nout=28 cc=1.2p rz=24k
.ends rg_ota_gain

* C-to-V reset
.subckt rg_core_reset sense v1 vcm rst1 vssa
* Cf1 reset, 4/0.6: 3 kohm into 4.4 pF settles in ARM
xmrst1 sense rst1 v1 vssa sg13_hv_nmos w=4u l=0.6u
* SENSE-to-VCM, 10/0.6: holds the 16 pF pad at VCM so the reset loop sees a low feedback factor
xmsvcm sense rst1 vcm vssa sg13_hv_nmos w=10u l=0.6u
.ends rg_core_reset

* Cr, Coff and EXC plate drives
.subckt rg_core_drives pr po exc drv drvb selr selrb selx selxb vexl vexh vssa

* Cr plate drive: rest VEXL, step VEXH in phase R
xmpr_rest pr drvb vexl vssa sg13_hv_nmos w=10u l=0.6u
xmpr_step pr drv stpr vssa sg13_hv_nmos w=10u l=0.6u
xmpr_hi stpr selr vexh vssa sg13_hv_nmos w=10u l=0.6u
xmpr_lo stpr selrb vexl vssa sg13_hv_nmos w=10u l=0.6u

* Coff plate drive: rest VEXH, step VEXL in phase X
xmpo_rest po drvb vexh vssa sg13_hv_nmos w=20u l=0.6u ng=2
xmpo_step po drv stpo vssa sg13_hv_nmos w=20u l=0.6u ng=2
xmpo_lo stpo selx vexl vssa sg13_hv_nmos w=20u l=0.6u ng=2
xmpo_hi stpo selxb vexh vssa sg13_hv_nmos w=20u l=0.6u ng=2

* EXC pad drive, matched to the Coff drive: rest VEXL, step VEXH in phase X
xmex_rest exc drvb vexl vssa sg13_hv_nmos w=20u l=0.6u ng=2
xmex_step exc drv stex vssa sg13_hv_nmos w=20u l=0.6u ng=2
xmex_hi stex selx vexh vssa sg13_hv_nmos w=20u l=0.6u ng=2
xmex_lo stex selxb vexl vssa sg13_hv_nmos w=20u l=0.6u ng=2
.ends rg_core_drives

* Cf2 short and Cs2 hold switch
.subckt rg_core_hold s2 vhold c2b vg0 rst2 smp smpb vssa
* Cf2 short, NMOS only on the held node
xmrst2 s2 rst2 vhold vssa sg13_hv_nmos w=2u l=0.6u

* Cs2 T-switch, inner node driven to VG0 while holding
xmts1 c2b smp tmid vssa sg13_hv_nmos w=2u l=0.6u
xmts2 tmid smp s2 vssa sg13_hv_nmos w=1u l=0.6u
xmtsh tmid smpb vg0 vssa sg13_hv_nmos w=1u l=0.6u
.ends rg_core_hold
