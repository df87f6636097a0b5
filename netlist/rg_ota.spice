* rg_ota two-stage Miller op-amp

* Currents are multiples of the 0.5 uA bias: ntail for the tail and nout for
* the second stage (multiples of 4). cc is the Miller capacitor, rz the nulling
* resistor in series with it. Fingers are 5 to 10 um wide, because the extracted
* layout carries one device a finger and each one costs a whole-circuit run
* as much as a whole schematic device. Each use sets them once in its own wrapper,
* rg_ota_ctov and rg_ota_gain in rg_core.spice, rg_ota_ramp in rg_ramp.spice.
.subckt rg_ota inp inn out vdda vssa ib ntail=20 nout=48 cc=2p rz=10k

* bias diode, 0.5 uA at gm/ID 11 (L 2u)
xpb ib ib vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* tail, ntail x 0.5 uA
xpt tail ib vdda vdda sg13_hv_pmos w={ntail*2u} l=2u ng=4

* input pair, gm/ID 15 at tt (0.13 uA/um, L 1u), bulk on the tail
xp1 d1 inn tail tail sg13_hv_pmos w={ntail*1.9u} l=1u ng=4
xp2 d2 inp tail tail sg13_hv_pmos w={ntail*1.9u} l=1u ng=4

* mirror load, gm/ID 11 (L 2u), same density as the second stage
xn1 d1 d1 vssa vssa sg13_hv_nmos w={ntail*0.5u} l=2u ng=2
xn2 d2 d1 vssa vssa sg13_hv_nmos w={ntail*0.5u} l=2u ng=2

* second stage, nout x 0.5 uA
xn3 out d2 vssa vssa sg13_hv_nmos w={nout*1u} l=2u ng={ceil(nout/8)}
xp3 out ib vdda vdda sg13_hv_pmos w={nout*2u} l=2u ng={4*ceil(nout/16)}

* Miller compensation with nulling resistor
xcc out cz cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}
xrz cz d2 vssa rppd w=1u l={max(rz-70, 260)/260*1u}
.ends rg_ota
