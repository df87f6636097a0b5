* supplies, host, sensor, circuit and capacitance meter
* The deck sets the parameter cx.
.include benches/host.inc
.include netlist/rg_top.spice
.param tclk=125n

* solver settings: reltol 1e-3 with ngspice's trtol of 7 and a 2 ns step kept
* VHOLD within 0.01 mV and the ramp step within 0.06 % of a reltol 1e-4 run
* (design notes, whole-circuit run time)
* ngspice's own charge tolerance (1e-14 C). The first cut needed 1e-15 C,
* because Newton iterates at the edges of its RC-slowed clock and latch delay
* stages reached 1e7 V; the second revision has none of those stages, runs
* through at the default, and agrees with the reltol 1e-4 reference run
* (design notes, default charge tolerance).
.option reltol=1e-3 trtol=7
* KLU in place of ngspice's sparse solver: the same Newton iterations within
* 0.1 % and 9 % less wall time; against the reltol 1e-4 reference run VHOLD
* lies within 0.01 mV and the ramp step within 0.001 % (design notes,
* whole-circuit run time).
.option klu

* supplies, VDDD first, started from zero
vdda vdda 0 pwl(0 0 0.2u 0 1.2u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})

* host references and sensor
xhost vcm vexl vexh vg0 vr0 vrsl vrsh 0 rg_host
xsensor exc sense vdda 0 rg_sensor cx={cx}
vcxval cxval 0 {cx*1e12}
.ic v(vcm)=1.000 v(vexl)=0.500 v(vexh)=1.462 v(vg0)=0.445 v(vr0)=0.350 v(vrsl)=0.600 v(vrsh)=0.980

* circuit
xtop exc sense vcm vexl vexh vg0 vr0 vrsl vrsh rclk rst1 rst2 smp drv selr selx rstr clr fastq trip
+ vdda vddd 0 rg_top

* Cr and Coff meter, 1 V/us ramps on the plates
vmpr mpr 0 pwl(0 0 0.5u 0 1.5u 1)
vmpo mpo 0 pwl(0 0 0.5u 0 1.5u 1)
xmeter mpr mpo 0 rg_capmeter
