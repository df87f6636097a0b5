// Raven-Gauge co-simulation wrapper

// The outputs are split in two vectors of 31 bits because the vlnggen shim
// tests each bit with a 32-bit int shift, which misreads bit 31 and above.
// The d_cosim instance in rg_logic.inc lists dout_hi, then dout_lo, each from
// the most significant bit down.
module rg_cosim (
    input  logic [6:0]  din,
    output logic [30:0] dout_hi,
    output logic [30:0] dout_lo
);

    logic        rst1, rst2, smp, drv, selr, selx, rstr, clr, fastq;
    // The deck builds the ramp clock from rstr with the kit's transistor cell
    /* verilator lint_off UNUSEDSIGNAL */
    logic        ramp_clock;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [10:0] code;
    logic        ovf, under, done;

    rg_logic logic_top (
        .clk(din[6]),
        .rst_n(din[5]),
        .start(din[4]),
        .fast(din[3]),
        .sel(din[2:1]),
        .trip(din[0]),
        .rst1, .rst2, .smp, .drv, .selr, .selx, .rstr, .clr, .fastq, .ramp_clock,
        .code, .ovf, .under, .done
    );

    // show the stored results to the bench
    assign {dout_hi, dout_lo} = {rst1, rst2, smp, drv, selr, selx, rstr, clr, fastq,
                   done, ovf, under, code,
                   logic_top.n0, logic_top.nr, logic_top.nx,
                   logic_top.ovf_all[0], logic_top.ovf_all[1], logic_top.ovf_all[2],
                   logic_top.under_all[0], logic_top.under_all[1], logic_top.under_all[2]};

endmodule
