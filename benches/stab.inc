* stability bench parts

* Gate level at VDDA or VSSA through 1 kohm.
.subckt stab_gate g high=0
vlevel level 0 {high*vdd}
rout level g 1k
.ends stab_gate
