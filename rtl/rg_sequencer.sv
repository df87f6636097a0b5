// Raven-Gauge conversion sequencer

module rg_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    output logic        reset_sync_n,
    input  logic        start,
    input  logic        fast,
    input  logic        trip,
    input  logic [10:0] count,
    output logic        count_clear,
    output logic        count_enable,
    output logic        store,
    output logic        store_ovf,
    output logic        store_under,
    output logic        results_clear,
    output logic [1:0]  phase,
    output logic        rst1,
    output logic        rst2,
    output logic        smp,
    output logic        drv,
    output logic        selr,
    output logic        selx,
    output logic        rstr,
    output logic        clr,
    output logic        fastq,
    output logic        done
);

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        ARM    = 3'd1,
        EXCITE = 3'd2,
        HOLD   = 3'd3,
        RAMP   = 3'd4
    } state_t;

    localparam logic [1:0] PHASE_Z = 2'd0;
    localparam logic [1:0] PHASE_R = 2'd1;
    localparam logic [1:0] PHASE_X = 2'd2;

    localparam logic [3:0] ARM_LAST = 4'd15;
    localparam logic [3:0] EXCITE_LAST = 4'd15;
    localparam logic [3:0] HOLD_LAST = 4'd1;
    // the C-to-V reset opens eight cycles before Cf2: its release transient
    // (about 150 ns a time constant) settles before Cs2 takes its level
    localparam logic [3:0] RST1_OPEN = 4'd6;
    localparam logic [3:0] RST2_OPEN = 4'd14;
    localparam logic [3:0] TRIP_LATENCY = 4'd3;
    localparam logic [10:0] LAST_NORMAL = 11'd2047;
    localparam logic [10:0] LAST_FAST = 11'd128;

    logic       reset_meta;
    logic       start_meta, start_sync, start_last;
    logic       fast_meta, fast_sync;
    logic       trip_meta, trip_sync;
    state_t     state, state_next;
    logic [3:0] step, step_next;
    logic [1:0] phase_next;
    logic       accept, finish, done_next;
    logic [10:0] last_count;

    // release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // synchronise start, fast and trip
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            fast_meta <= 1'b0;
            fast_sync <= 1'b0;
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
            fast_meta <= fast;
            fast_sync <= fast_meta;
            trip_meta <= trip;
            trip_sync <= trip_meta;
        end
    end

    assign accept = (state == IDLE) && start_sync && !start_last;
    assign last_count = fastq ? LAST_FAST : LAST_NORMAL;

    // The ramp clock first rises one cycle into RAMP and the comparator decides
    // at its falling edge. The counter starts TRIP_LATENCY cycles into RAMP, so
    // its value when the synchronised trip is seen is the count of the decision
    // that tripped, and the first decision after the release counts 0.
    assign finish = (state == RAMP)
                 && (trip_sync || (step == TRIP_LATENCY && count == last_count));
    assign count_clear = (state != RAMP);
    assign count_enable = (state == RAMP) && (step == TRIP_LATENCY);
    assign store = finish;
    assign store_ovf = !trip_sync;
    assign store_under = trip_sync && (count == 11'd0);
    assign results_clear = accept;

    // step through the phases
    always_comb begin
        state_next = state;
        step_next = step;
        phase_next = phase;
        done_next = done;
        case (state)
            IDLE: begin
                if (accept) begin
                    state_next = ARM;
                    step_next = '0;
                    phase_next = PHASE_Z;
                    done_next = 1'b0;
                end
            end
            ARM: begin
                if (step == ARM_LAST) begin
                    state_next = EXCITE;
                    step_next = '0;
                end else begin
                    step_next = step + 4'd1;
                end
            end
            EXCITE: begin
                if (step == EXCITE_LAST) begin
                    state_next = HOLD;
                    step_next = '0;
                end else begin
                    step_next = step + 4'd1;
                end
            end
            HOLD: begin
                if (step == HOLD_LAST) begin
                    state_next = RAMP;
                    step_next = '0;
                end else begin
                    step_next = step + 4'd1;
                end
            end
            RAMP: begin
                if (finish) begin
                    step_next = '0;
                    if (phase == PHASE_X) begin
                        state_next = IDLE;
                        phase_next = PHASE_Z;
                        done_next = 1'b1;
                    end else begin
                        state_next = ARM;
                        phase_next = phase + 2'd1;
                    end
                end else if (step != TRIP_LATENCY) begin
                    step_next = step + 4'd1;
                end
            end
            default: begin
                state_next = IDLE;
                step_next = '0;
                phase_next = PHASE_Z;
            end
        endcase
    end

    // state registers
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state <= IDLE;
            step <= '0;
            phase <= PHASE_Z;
            done <= 1'b0;
            fastq <= 1'b0;
        end else begin
            state <= state_next;
            step <= step_next;
            phase <= phase_next;
            done <= done_next;
            if (accept)
                fastq <= fast_sync;
        end
    end

    // Register the switch controls from the next state so that every
    // control leaves a flop and changes on the cycle's own edge.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            rst1 <= 1'b1;
            rst2 <= 1'b1;
            smp <= 1'b1;
            drv <= 1'b0;
            rstr <= 1'b1;
            clr <= 1'b1;
            selr <= 1'b0;
            selx <= 1'b0;
        end else begin
            selr <= (state_next != IDLE) && (phase_next == PHASE_R);
            selx <= (state_next != IDLE) && (phase_next == PHASE_X);
            case (state_next)
                ARM: begin
                    rst1 <= (step_next < RST1_OPEN);
                    rst2 <= (step_next < RST2_OPEN);
                    smp <= 1'b1;
                    drv <= 1'b0;
                    rstr <= 1'b1;
                    clr <= 1'b1;
                end
                EXCITE: begin
                    rst1 <= 1'b0;
                    rst2 <= 1'b0;
                    smp <= 1'b1;
                    drv <= 1'b1;
                    rstr <= 1'b1;
                    clr <= 1'b1;
                end
                HOLD: begin
                    rst1 <= (step_next == HOLD_LAST);
                    rst2 <= 1'b0;
                    smp <= 1'b0;
                    drv <= 1'b1;
                    rstr <= 1'b1;
                    clr <= 1'b1;
                end
                RAMP: begin
                    rst1 <= 1'b1;
                    rst2 <= 1'b0;
                    smp <= 1'b0;
                    drv <= 1'b0;
                    rstr <= 1'b0;
                    clr <= 1'b0;
                end
                default: begin
                    rst1 <= 1'b1;
                    rst2 <= 1'b1;
                    smp <= 1'b1;
                    drv <= 1'b0;
                    rstr <= 1'b1;
                    clr <= 1'b1;
                end
            endcase
        end
    end

endmodule
