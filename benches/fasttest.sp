fasttest: whole circuit, fast-test mode
.model rg_cosim d_cosim simulation="$ROOT/build/cosim/rg_cosim.so" delay=10p
.param fast=1

* Stop at the longest conversion, three phases of 34 + 129 + 3 cycles after
* START at 3 us.
.csparam tstop_s={3u + 3*166*125n + 2u}

.include benches/whole.inc
.include benches/convert.inc
.end
