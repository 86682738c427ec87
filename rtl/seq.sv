// ============================================================================
// seq.sv  Power-up and gain sequencer of the PGA
// ============================================================================

`timescale 1ns / 1ps

module seq (
    input  logic p1,
    input  logic pd,
    input  logic g1,
    input  logic g0,
    output logic en,
    output logic byp,
    output logic hold,
    output logic clk_en,
    output logic ready,
    output logic gs1,
    output logic gs0
);

    // ------------------------------------------------------------------------
    // Interval lengths in p1 cycles
    // ------------------------------------------------------------------------

    localparam int N_BIAS     = 4;
    localparam int N_GAIN     = 2;
    localparam int N_OPEN     = 2;
    localparam int N_LONGEST  = N_BIAS > N_GAIN ? (N_BIAS > N_OPEN ? N_BIAS : N_OPEN)
                                                : (N_GAIN > N_OPEN ? N_GAIN : N_OPEN);
    localparam int COUNT_BITS = $clog2(N_LONGEST + 1);

    localparam logic [COUNT_BITS-1:0] BIAS_LAST = COUNT_BITS'(N_BIAS - 1);
    localparam logic [COUNT_BITS-1:0] GAIN_LAST = COUNT_BITS'(N_GAIN - 1);
    localparam logic [COUNT_BITS-1:0] OPEN_LAST = COUNT_BITS'(N_OPEN - 1);

    typedef enum logic [2:0] {
        OFF   = 3'd0,
        BIAS  = 3'd1,
        OPEN  = 3'd2,
        RUN   = 3'd3,
        GAIN  = 3'd4
    } state_t;

    state_t                state,      state_next;
    logic [COUNT_BITS-1:0] count,      count_next;
    logic [1:0]            gain,       gain_next;
    logic                  wake_meta,  wake_sync;
    logic [1:0]            gain_meta,  gain_sync;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    always_ff @(posedge p1 or posedge pd) begin
        if (pd) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
            gain_meta <= 2'b00;
            gain_sync <= 2'b00;
        end else begin
            wake_meta <= 1'b1;
            wake_sync <= wake_meta;
            gain_meta <= {g1, g0};
            gain_sync <= gain_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    // A synchronised code that differs from gs while hold is high reloads gs
    // and restarts the interval. A skewed two-bit change passes through a
    // third code, and ready must not rise on it. Ready waits N_OPEN cycles
    // after hold drops, so the common-mode feedback has corrected the
    // output common mode that hold leaves before the first sample.
    always_comb begin
        state_next = state;
        count_next = count;
        gain_next  = gain;

        case (state)
            OFF: begin
                if (wake_sync) begin
                    state_next = BIAS;
                    count_next = BIAS_LAST;
                    gain_next  = gain_sync;
                end
            end

            BIAS, GAIN: begin
                if (gain_sync != gain) begin
                    count_next = (state == BIAS) ? BIAS_LAST : GAIN_LAST;
                    gain_next  = gain_sync;
                end else if (count == '0) begin
                    state_next = OPEN;
                    count_next = OPEN_LAST;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            OPEN, RUN: begin
                if (gain_sync != gain) begin
                    state_next = GAIN;
                    count_next = GAIN_LAST;
                    gain_next  = gain_sync;
                end else if (state == RUN || count == '0) begin
                    state_next = RUN;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            default: state_next = OFF;
        endcase
    end

    // ------------------------------------------------------------------------
    // State and registered outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge p1 or posedge pd) begin
        if (pd) begin
            state  <= OFF;
            count  <= '0;
            gain   <= 2'b00;
            en     <= 1'b0;
            byp    <= 1'b0;
            hold   <= 1'b0;
            clk_en <= 1'b0;
            ready  <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            gain   <= gain_next;
            en     <= state_next != OFF;
            byp    <= state_next == BIAS || state_next == GAIN;
            hold   <= state_next == BIAS || state_next == GAIN;
            clk_en <= state_next == OPEN || state_next == RUN || state_next == GAIN;
            ready  <= state_next == RUN;
        end
    end

    assign gs1 = gain[1];
    assign gs0 = gain[0];

endmodule
