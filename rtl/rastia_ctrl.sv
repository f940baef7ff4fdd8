// =============================================================================
// rastia_ctrl.sv  Burst controller of the RASTIA front end
// =============================================================================
`timescale 1ns / 1ps

module rastia_ctrl #(
    parameter int unsigned WAKE_BITS    = 8,
    parameter int unsigned WAKE_DEFAULT = 60      // 3 us at 20 MHz
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 req,
    input  logic                 range_sel,
    input  logic                 done,
    input  logic [WAKE_BITS-1:0] wake_cycles,
    output logic                 en,
    output logic                 range_q,
    output logic                 ready
);

    typedef enum logic [1:0] {IDLE, SETUP, WAKE, HOLD} state_t;

    state_t               state;
    logic [WAKE_BITS-1:0] count;
    logic [WAKE_BITS-1:0] wake_load;

    // a wake time of zero selects the default
    assign wake_load = (wake_cycles == '0) ? WAKE_BITS'(WAKE_DEFAULT) : wake_cycles;

    // ---------------------------------------------------------------- sequence
    // RANGE is taken one cycle ahead of EN, so the range switches move while
    // the front end is still powered down.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state   <= IDLE;
            count   <= '0;
            en      <= 1'b0;
            range_q <= 1'b0;
            ready   <= 1'b0;
        end else begin
            case (state)
                IDLE: if (req) begin
                    range_q <= range_sel;
                    state   <= SETUP;
                end

                // A done in the cycle after the request cancels the burst
                // before EN rises. Ignored here, it would leave EN high.
                SETUP: if (done) begin
                    state <= IDLE;
                end else begin
                    en    <= 1'b1;
                    count <= wake_load - 1'b1;
                    state <= WAKE;
                end

                WAKE: if (done) begin
                    en    <= 1'b0;
                    state <= IDLE;
                end else if (count == '0) begin
                    ready <= 1'b1;
                    state <= HOLD;
                end else begin
                    count <= count - 1'b1;
                end

                HOLD: if (done) begin
                    en    <= 1'b0;
                    ready <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
