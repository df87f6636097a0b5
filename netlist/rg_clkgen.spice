* rg_clkgen

.subckt rg_clkgen clk p1 p2 p1d p2d p1db p2db lat vdda vssa

* clock copies, one gate apart
xclk1 clk1 clk vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xclk2 clk2 clk1 vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xclk3 clk3 clk2 vdda vssa rg_clkgen_inv wn=1u wp=2.5u

* phases, each waits for the other half's delayed phase to fall
xp1 p1 clk p2d vdda vssa rg_clkgen_nor2 wn=5u wp=5u
xp1d p1d clk2 p2d vdda vssa rg_clkgen_nor2 wn=5u wp=5u
xp2 p2 clk1 p1d vdda vssa rg_clkgen_nor2 wn=5u wp=5u
xp2d p2d clk3 p1d vdda vssa rg_clkgen_nor2 wn=5u wp=5u

* complements for the comparator's PMOS switches, one gate behind
xp1db p1db p1d vdda vssa rg_clkgen_inv wn=1u wp=2.5u
xp2db p2db p2d vdda vssa rg_clkgen_inv wn=1u wp=2.5u

* latch clock, from the falling edge of clk until p1d rises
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
