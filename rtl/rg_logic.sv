// Raven-Gauge logic top

module rg_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fast,
    input  logic [1:0]  sel,
    input  logic        trip,
    output logic        rst1,
    output logic        rst2,
    output logic        smp,
    output logic        drv,
    output logic        selr,
    output logic        selx,
    output logic        rstr,
    output logic        clr,
    output logic        fastq,
    output logic        ramp_clock,
    output logic [10:0] code,
    output logic        ovf,
    output logic        under,
    output logic        done
);

    logic [10:0] count;
    logic        count_clear, count_enable;
    logic        store, store_ovf, store_under, results_clear;
    logic [1:0]  phase;
    logic        reset_sync_n;
    // Read by the co-simulation wrapper only
    /* verilator lint_off UNUSEDSIGNAL */
    logic [10:0] n0, nr, nx;
    logic [2:0]  ovf_all, under_all;
    /* verilator lint_on UNUSEDSIGNAL */

    rg_sequencer sequencer (
        .clk, .rst_n, .reset_sync_n, .start, .fast, .trip, .count,
        .count_clear, .count_enable,
        .store, .store_ovf, .store_under, .results_clear, .phase,
        .rst1, .rst2, .smp, .drv, .selr, .selx, .rstr, .clr, .fastq, .done
    );

    // clock the ramp and comparator only in RAMP
    rg_clock_gate ramp_gate (
        .clk,
        .enable(!rstr),
        .gclk(ramp_clock)
    );

    rg_counter counter (
        .clk,
        .rst_n(reset_sync_n),
        .clear(count_clear),
        .enable(count_enable),
        .count
    );

    rg_results results (
        .clk,
        .rst_n(reset_sync_n),
        .clear(results_clear),
        .store,
        .phase,
        .code_in(count),
        .ovf_in(store_ovf),
        .under_in(store_under),
        .sel,
        .code, .ovf, .under,
        .n0, .nr, .nx, .ovf_all, .under_all
    );

endmodule
