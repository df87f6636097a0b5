* rg_bias constant-gm reference

.subckt rg_bias vdda vssa ib_ctov ib_gain ib_ramp ib_comp

* PMOS mirror, 2.5 uA at gm/ID 12 (L 2u)
xp1 ng pg vdda vdda sg13_hv_pmos w=10u l=2u ng=2
xp2 pg pg vdda vdda sg13_hv_pmos w=10u l=2u ng=2

* NMOS pair, K = 4, five 0.5 uA units in the diode
xn1 ng ng vssa vssa sg13_hv_nmos w=10u l=2u ng=5
xn2 pg ng ns vssa sg13_hv_nmos w=40u l=2u ng=20
xr ns vssa vssa rppd w=1u l=108u

* outputs, one unit each
xo1 ib_ctov ng vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xo2 ib_gain ng vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xo3 ib_ramp ng vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xo4 ib_comp ng vssa vssa sg13_hv_nmos w=2u l=2u ng=1

* start-up
* A weak pull-up holds su high while ng is low, so xs3 pulls current from pg
* into ng. Once the reference runs, xs2 pulls su to ground and xs3 turns off.
xs1 su vssa vdda vdda sg13_hv_pmos w=0.5u l=40u ng=1
xs2 su ng vssa vssa sg13_hv_nmos w=4u l=1u ng=1
xs3 pg su ng vssa sg13_hv_nmos w=1u l=1u ng=1
.ends rg_bias
