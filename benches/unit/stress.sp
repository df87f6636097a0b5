stress: node voltages of every device through four phases
.option method=gear
.param cx=7p
.include benches/frame.inc
.include benches/sequence.inc

.control
save all
listing e
tran 2n 20u uic
rusage all
write stress.raw all
.endc
.end
