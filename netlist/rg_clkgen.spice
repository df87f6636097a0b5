* rg_clkgen

.subckt rg_clkgen clk p1 p2 p1d p2d p1db p2db lat vdda vssa

* Switch orders and the gaps they need (benches/unit/clkgen_phases.sp, 50 %
* points, tt, ss_cold and ff_hot):
* - p1 before p1d, p2 before p2d: the summing-node side opens first, so the
*   sampled charge is set by the plate side alone; one gate delay, 0.52 to
*   0.59 ns between mid-swings.
* - p1d before p2, p2d before p1: both switches of one phase off before either
*   of the other turns on, or VRSH and VRSL meet through a Cs3 plate; at least
*   1 ns and longer than the opening phase's 10 to 90 % fall (0.5 to 0.6 ns):
*   1.10 to 1.48 ns.
* - lat high from the falling edge until p1d rises: the latch decides before
*   the plates return to vb.

* clock copies, one gate apart; 1/2.5 for equal edges into one NOR input each
xclk1 clk1 clk vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xclk2 clk2 clk1 vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xclk3 clk3 clk2 vdda vssa rg_clkgen_inv wn=1u wp=2.5u

* phases, each waits for the other half's delayed phase to fall
* 5/5 with the PMOS stacked: 0.25 pF of ramp switch gates and wire each,
* falls of 0.5 to 0.7 ns, rising edges slow enough to keep the gaps above 1 ns
xp1 p1 clk p2d vdda vssa rg_clkgen_nor2 wn=5u wp=5u
xp1d p1d clk2 p2d vdda vssa rg_clkgen_nor2 wn=5u wp=5u
xp2 p2 clk1 p1d vdda vssa rg_clkgen_nor2 wn=5u wp=5u
xp2d p2d clk3 p1d vdda vssa rg_clkgen_nor2 wn=5u wp=5u

* complements for the comparator's PMOS switches, one gate behind
* 1/2.5 into 3 fF of switch gates, about 0.1 ns behind their phase
xp1db p1db p1d vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xp2db p2db p2d vdda vssa rg_clkgen_inv wn=1u wp=2.5u

* latch clock, from the falling edge of clk until p1d rises
* 1/4 into the latch's 15 fF tail and reset gates
xlat lat clk p1d vdda vssa rg_clkgen_nor2 wn=1u wp=4u

.ends

* inverter
.subckt rg_clkgen_inv y a vdda vssa wn=1u wp=2.5u
xmn y a vssa vssa sg13_hv_nmos w={wn} l=0.6u
xmp y a vdda vdda sg13_hv_pmos w={wp} l=0.5u
.ends

* two-input NOR, b switches the output faster
.subckt rg_clkgen_nor2 y a b vdda vssa wn=1u wp=4u
xmna y a vssa vssa sg13_hv_nmos w={wn} l=0.6u
xmnb y b vssa vssa sg13_hv_nmos w={wn} l=0.6u
xmpa mid a vdda vdda sg13_hv_pmos w={wp} l=0.5u
xmpb y b mid vdda sg13_hv_pmos w={wp} l=0.5u
.ends
