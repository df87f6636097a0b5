* rg_clkgen

.subckt rg_clkgen clk fast rstr p1 p2 p1d p2d p1x p2x p1xd p2xd lat vdda vssa

* stop the ramp phases, p1 high, while the ramp is held in reset
* rstr changes only after a rising edge of clk, while clk is high, so the OR
* passes no runt pulse at either end of a ramp.
xgate clkb clk rstr vdda vssa rg_clkgen_nor2 wn=1u wp=5u
xclkg clkg clkb vdda vssa rg_clkgen_inv wn=1u wp=2.5u

* non-overlap latch, each side waits for the other's delayed phase to fall
xnor1 a1 clkb f2 vdda vssa rg_clkgen_nor2 wn=0.5u wp=2u
xnor2 a2 clkg f1 vdda vssa rg_clkgen_nor2 wn=0.5u wp=2u

* feedback delay, a weak inverter into 120 fF for about 3 ns of gap behind the
* delayed phases
* A long-channel inverter gave the same delay, but its gate-drain capacitance
* pushed its output 2 V past the rails.
xf1a f1a p1d vdda vssa rg_clkgen_inv wn=0.3u wp=0.6u
xcf1 f1a vssa cap_cmim w=9u l=9u
xf1 f1 f1a vdda vssa rg_clkgen_inv wn=0.3u wp=0.6u
xf2a f2a p2d vdda vssa rg_clkgen_inv wn=0.3u wp=0.6u
xcf2 f2a vssa cap_cmim w=9u l=9u
xf2 f2 f2a vdda vssa rg_clkgen_inv wn=0.3u wp=0.6u

* phase drivers for 0.2 pF
xp1b p1b a1 vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xp1 p1 p1b vdda vssa rg_clkgen_inv wn=2u wp=5u
xp2b p2b a2 vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xp2 p2 p2b vdda vssa rg_clkgen_inv wn=2u wp=5u

* delayed phases fall about 2 ns after their own phase
xp1s p1s p1b vdda vssa rg_clkgen_slow
xp1dn p1db a1 p1s vdda vssa rg_clkgen_nor2 wn=1u wp=4u
xp1d p1d p1db vdda vssa rg_clkgen_inv wn=2u wp=5u
xp2s p2s p2b vdda vssa rg_clkgen_slow
xp2dn p2db a2 p2s vdda vssa rg_clkgen_nor2 wn=1u wp=4u
xp2d p2d p2db vdda vssa rg_clkgen_inv wn=2u wp=5u

* fast-test phases for 1 pF
xfastb fastb fast vdda vssa rg_clkgen_inv wn=0.5u wp=1u
xp1xn p1xn p1b fast vdda vssa rg_clkgen_nand2 wn=2u wp=2u
xp1xi p1xi p1xn vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xp1x p1x p1xi vdda vssa rg_clkgen_inv wn=6u wp=15u
xp2xn p2xn p2b fastb vdda vssa rg_clkgen_nor2 wn=1u wp=4u
xp2xi p2xi p2xn vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xp2x p2x p2xi vdda vssa rg_clkgen_inv wn=6u wp=15u
xp1xdn p1xdn p1db fast vdda vssa rg_clkgen_nand2 wn=2u wp=2u
xp1xdi p1xdi p1xdn vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xp1xd p1xd p1xdi vdda vssa rg_clkgen_inv wn=6u wp=15u
xp2xdn p2xdn p2db fastb vdda vssa rg_clkgen_nor2 wn=1u wp=4u
xp2xdi p2xdi p2xdn vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xp2xd p2xd p2xdi vdda vssa rg_clkgen_inv wn=6u wp=15u

* latch clock, high once clk has been high for the slow delay
* It runs on the ungated clock, because the comparator stores its offset at
* every decision and needs one before the first decision of a ramp.
xclkr clkr clk vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xlats lats clk vdda vssa rg_clkgen_slow
xlatn latq clkr lats vdda vssa rg_clkgen_nor2 wn=1u wp=4u
xlatb latb latq vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xlat lat latb vdda vssa rg_clkgen_inv wn=2u wp=5u

.ends

* inverter
.subckt rg_clkgen_inv y a vdda vssa wn=1u wp=2.5u lengthn=0.6u lengthp=0.5u
xmn y a vssa vssa sg13_hv_nmos w={wn} l={lengthn}
xmp y a vdda vdda sg13_hv_pmos w={wp} l={lengthp}
.ends

* two-input NOR
.subckt rg_clkgen_nor2 y a b vdda vssa wn=1u wp=4u
xmna y a vssa vssa sg13_hv_nmos w={wn} l=0.6u
xmnb y b vssa vssa sg13_hv_nmos w={wn} l=0.6u
xmpa mid a vdda vdda sg13_hv_pmos w={wp} l=0.5u
xmpb y b mid vdda sg13_hv_pmos w={wp} l=0.5u
.ends

* two-input NAND
.subckt rg_clkgen_nand2 y a b vdda vssa wn=2u wp=2u
xmna y a mid vssa sg13_hv_nmos w={wn} l=0.6u
xmnb mid b vssa vssa sg13_hv_nmos w={wn} l=0.6u
xmpa y a vdda vdda sg13_hv_pmos w={wp} l=0.5u
xmpb y b vdda vdda sg13_hv_pmos w={wp} l=0.5u
.ends

* slow inverting delay, a minimum inverter into 80 fF, then two inverters to
* restore the edge
* Three 3 um inverters gave the same delay, but their gate-drain capacitance
* drove their outputs up to 5.3 V at ff_hot, 3.6 V (make stress).
.subckt rg_clkgen_slow y a vdda vssa
xm1 m a vdda vssa rg_clkgen_inv wn=0.3u wp=0.6u
* 7.3 um square, 80 fF: about 2 ns with the 0.3/0.6 inverter at tt
xcm m vssa cap_cmim w=7.3u l=7.3u
xm2 k m vdda vssa rg_clkgen_inv wn=0.3u wp=0.6u
* full-size output, so the 4 um NOR input that it drives cannot kick it past a rail
xm3 y k vdda vssa rg_clkgen_inv wn=1u wp=2.5u
.ends
