* rg_clkgen

.subckt rg_clkgen clk p1 p2 p1d p2d p1db p2db lat vdda vssa

* Switch orders and the gaps they need (benches/unit/clkgen_phases.sp, 50 %
* points, tt, ss_cold and ff_hot):
* - p1 before p1d, p2 before p2d: the summing-node side opens first, so the
*   sampled charge is set by the plate side alone; one gate delay, 0.39 to
*   0.56 ns between mid-swings.
* - p1d before p2, p2d before p1: both switches of one phase off before either
*   of the other turns on, or VRSH and VRSL meet through a Cs3 plate; at least
*   1 ns and longer than the opening phase's 10 to 90 % fall (0.34 to 0.41 ns):
*   1.08 to 1.50 ns.
* - p1db and p2db turn their PMOS on 1.17 to 1.57 ns after the other phase's
*   NMOS turns off, and 1.08 to 1.46 ns after its PMOS.
* - lat high from the falling edge until p1d rises: the latch decides before
*   the plates return to vb.
* The last edge comes 2.89, 3.89 and 2.81 ns after a rising 1.2 V clock edge
* and 2.74, 3.84 and 2.57 ns after a falling one.

* The clock shifter's rise slows with every device on clk, so clk drives only
* p1, lat, the first copy and p2's keeper. In each phase NOR the pull-down on
* the other half's delayed phase never switches the output, because the clock
* input is already high when that phase rises; it only holds the level, 1 um
* in p1 and 3 um in the three NORs whose other phase sits at the supply end.

* clock copies
* light load on clk
xclk1 clk1 clk vdda vssa rg_clkgen_inv wn=1.5u wp=3.5u
* slow rise, p1d one gate after p1
xclk2 clk2 clk1 vdda vssa rg_clkgen_inv wn=1.5u wp=3u
* slow rise, p2d one gate after p2
xclk3 clk3 clk2 vdda vssa rg_clkgen_inv wn=1u wp=2.2u

* phases, each waits for the other half's delayed phase to fall
* In p1d, p2 and p2d the clock input's PMOS sits at the output end: with the
* other phase's PMOS there, the output's fall dragged that PMOS's channel down
* and kicked the other phase, held only by its 1 um device, 0.27 V below
* ground. A 0.5 um keeper on the clock's complement holds the stack node at
* VDDA while the clock input is high; left floating, the other phase's rise
* kicked it 0.18 V above VDDA. In p1, p2d is still held by clk3's 8 um
* pull-down when p1 falls, so clk stays at the VDDA end and needs no keeper.
* 0.25 pF of ramp switch gates and wire each; the stacked pull-ups set the
* gaps, 4.7 um for 1.08 ns at ff_hot
xp1 p1 clk p2d vdda vssa rg_clkgen_nor2 wna=8u wnb=1u wp=4.7u
* pull-ups 5.7 um for three more NOR inputs, rises with p1
xp1d p1d p2d clk2 clk1 vdda vssa rg_clkgen_nor2k wna=3u wnb=8u wp=5.7u
* 6 um pull-down, light on clk1; falls two gates ahead of p2d
xp2 p2 p1d clk1 clk vdda vssa rg_clkgen_nor2k wna=3u wnb=6u wp=4.7u
* pull-ups 5.7 um for two more NOR inputs, rises with p2
xp2d p2d p1d clk3 clk2 vdda vssa rg_clkgen_nor2k wna=3u wnb=8u wp=5.7u

* complements for the comparator's PMOS switches
* 1.5/2.5, falls with its phase's rise
xp1db p1db p1d vdda vssa rg_clkgen_inv wn=1.5u wp=2.5u
xp2db p2db p2d vdda vssa rg_clkgen_inv wn=1.5u wp=2.5u

* latch clock, from the falling edge of clk until p1d rises
* 4/4 into the latch's 15 fF tail and reset gates, clk at the output end;
* 2 um on clk holds lat low while p1d falls
xlat lat p1d clk vdda vssa rg_clkgen_nor2 wna=4u wnb=2u wp=4u

.ends

* inverter
.subckt rg_clkgen_inv y a vdda vssa wn=1u wp=2.5u
xmn y a vssa vssa sg13_hv_nmos w={wn} l=0.6u
xmp y a vdda vdda sg13_hv_pmos w={wp} l=0.5u
.ends

* two-input NOR, b at the output end of the pull-up stack
.subckt rg_clkgen_nor2 y a b vdda vssa wna=1u wnb=1u wp=4u
xmna y a vssa vssa sg13_hv_nmos w={wna} l=0.6u
xmnb y b vssa vssa sg13_hv_nmos w={wnb} l=0.6u
xmpa mid a vdda vdda sg13_hv_pmos w={wp} l=0.5u
xmpb y b mid vdda sg13_hv_pmos w={wp} l=0.5u
.ends

* the same with a keeper on the stack node, k low while b is high
.subckt rg_clkgen_nor2k y a b k vdda vssa wna=1u wnb=1u wp=4u
xmna y a vssa vssa sg13_hv_nmos w={wna} l=0.6u
xmnb y b vssa vssa sg13_hv_nmos w={wnb} l=0.6u
xmpa mid a vdda vdda sg13_hv_pmos w={wp} l=0.5u
xmpb y b mid vdda sg13_hv_pmos w={wp} l=0.5u
xmk mid k vdda vdda sg13_hv_pmos w=0.5u l=0.5u
.ends
