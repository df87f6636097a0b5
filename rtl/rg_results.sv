// Raven-Gauge result registers

module rg_results (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        store,
    input  logic [1:0]  phase,
    input  logic [10:0] code_in,
    input  logic        ovf_in,
    input  logic        under_in,
    input  logic [1:0]  sel,
    output logic [10:0] code,
    output logic        ovf,
    output logic        under,
    output logic [10:0] n0,
    output logic [10:0] nr,
    output logic [10:0] nx,
    output logic [2:0]  ovf_all,
    output logic [2:0]  under_all
);

    localparam logic [1:0] PHASE_Z = 2'd0;
    localparam logic [1:0] PHASE_R = 2'd1;

    // store one phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n0 <= '0;
            nr <= '0;
            nx <= '0;
            ovf_all <= '0;
            under_all <= '0;
        end else if (clear) begin
            n0 <= '0;
            nr <= '0;
            nx <= '0;
            ovf_all <= '0;
            under_all <= '0;
        end else if (store) begin
            case (phase)
                PHASE_Z: begin
                    n0 <= code_in;
                    ovf_all[0] <= ovf_in;
                    under_all[0] <= under_in;
                end
                PHASE_R: begin
                    nr <= code_in;
                    ovf_all[1] <= ovf_in;
                    under_all[1] <= under_in;
                end
                default: begin
                    nx <= code_in;
                    ovf_all[2] <= ovf_in;
                    under_all[2] <= under_in;
                end
            endcase
        end
    end

    // read port, SEL = 3 gives the flags of any phase
    always_comb begin
        case (sel)
            2'd0: begin
                code = n0;
                ovf = ovf_all[0];
                under = under_all[0];
            end
            2'd1: begin
                code = nr;
                ovf = ovf_all[1];
                under = under_all[1];
            end
            2'd2: begin
                code = nx;
                ovf = ovf_all[2];
                under = under_all[2];
            end
            default: begin
                code = '0;
                ovf = |ovf_all;
                under = |under_all;
            end
        endcase
    end

endmodule
