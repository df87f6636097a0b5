accuracy: held front-end outputs of the Z, R and X phases
.param cx=6p
.include benches/frame.inc

.include benches/sequence.inc

* current tolerance 10 pA: at ngspice's 1 pA, mismatch sample 6 at tt stopped
* with 'timestep too small' 0.6 ns into a clock edge, with Newton failing to
* converge at a node that does not move, even with itl4 40 (design notes,
* accuracy run stopped at a clock edge)
.option abstol=1e-11

.control
save i(vmpr) i(vmpo) v(xtop.vhold) v(xtop.smp_h) v(xtop.xcore.v1) v(sense) v(exc)

* run four phases from power-up, largest step 4 ns
* Against a reltol 1e-4 run at 2 ns (tt, nominal), the held levels lie 0.28 to
* 0.39 mV above it at 4 ns and 0.35 to 0.61 mV above it at the 2 ns used
* before, much the same in the three phases, and cx_error_fF agrees within
* 0.01 fF;
* 4 ns takes 13 % fewer Newton iterations (design notes, accuracy run stopped
* at a clock edge)
tran 4n 20u uic

* measure Cr and Coff from the plate currents
meas tran icr avg i(vmpr) from=0.8u to=1.3u
meas tran icoff avg i(vmpo) from=0.8u to=1.3u
let cr_pf = abs(icr)/1e6*1e12
let coff_pf = abs(icoff)/1e6*1e12
print cr_pf coff_pf
write accuracy.raw v(xtop.vhold) v(xtop.smp_h) v(xtop.xcore.v1) v(sense) v(exc)
rusage all
let points = length(time)
let points_a_cycle = points/160
print points points_a_cycle
.endc
.end
