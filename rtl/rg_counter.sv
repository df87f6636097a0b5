// Raven-Gauge ramp counter

module rg_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    output logic [10:0] count
);

    // count up and hold at full scale
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (clear)
            count <= '0;
        else if (enable && count != 11'h7ff)
            count <= count + 11'd1;
    end

endmodule
