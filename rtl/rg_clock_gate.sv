// Raven-Gauge ramp clock gate

module rg_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    // use the kit's latch-based gate
    sg13g2_lgcp_1 gate (.GCLK(gclk), .CLK(clk), .GATE(enable));
`else
    // model the kit cell, enable latched while the clock is low
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gclk = clk & enable_latched;
`endif

endmodule
