conversion: whole circuit, normal mode
.model rg_cosim d_cosim simulation="$ROOT/build/cosim/rg_cosim.so" delay=10p
.param cx=6p fast=0

* Stop at the longest conversion, three phases of 34 + 2048 + 3 cycles after
* START at 3 us, so that a conversion that ends in OVF still reaches DONE.
.csparam tstop_s={3u + 3*2085*125n + 2u}

.include benches/whole.inc
.include benches/convert.inc
.end
