accuracy: held front-end outputs of the Z, R and X phases
.param cx=6p
.include benches/frame.inc

.include benches/sequence.inc

.control
save i(vmpr) i(vmpo) v(xtop.vhold) v(xtop.smp_h) v(xtop.xcore.v1) v(sense) v(exc)

* run four phases from power-up
tran 2n 20u uic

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
