* supplies, host, sensor, circuit and capacitance meter
* The deck sets the parameter cx.
.include benches/host.inc
.include netlist/rg_top.spice
.param tclk=125n

* solver settings, held values within 0.02 mV of a reltol 1e-4 reference run
* Trtol 20 was as close, but 5 of 13 mismatch samples of the accuracy deck
* stopped with 'timestep too small' a few ns after a clock edge.
.option reltol=1e-3 trtol=10

* supplies, VDDD first, started from zero
vdda vdda 0 pwl(0 0 0.2u 0 1.2u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})

* host references and sensor
xhost vcm vexl vexh vg0 vr0 vrsl vrsh 0 rg_host
xsensor exc sense vdda 0 rg_sensor cx={cx}
vcxval cxval 0 {cx*1e12}
.ic v(vcm)=1.000 v(vexl)=0.500 v(vexh)=1.462 v(vg0)=0.445 v(vr0)=0.350 v(vrsl)=0.600 v(vrsh)=0.980

* circuit
xtop exc sense vcm vexl vexh vg0 vr0 vrsl vrsh clk rst1 rst2 smp drv selr selx rstr clr fastq trip
+ vdda vddd 0 rg_top

* Cr and Coff meter, 1 V/us ramps on the plates
vmpr mpr 0 pwl(0 0 0.5u 0 1.5u 1)
vmpo mpo 0 pwl(0 0 0.5u 0 1.5u 1)
xmeter mpr mpo 0 rg_capmeter
