// =============================================================================
// rastia_ctrl.sv  Burst and range controller of the RASTIA front end
// =============================================================================
`timescale 1ns / 1ps

module rastia_ctrl #(
    parameter int unsigned COUNT_BITS           = 8,
    parameter int unsigned WAKE_DEFAULT_50K     = 60,     // 3 us at 20 MHz
    parameter int unsigned WAKE_DEFAULT_5K      = 60,     // 3 us
    parameter int unsigned WAKE_DEFAULT_500K    = 160,    // 8 us
    parameter int unsigned RERANGE_DEFAULT_50K  = 60,
    parameter int unsigned RERANGE_DEFAULT_5K   = 60,
    parameter int unsigned RERANGE_DEFAULT_500K = 160
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  req,
    input  logic [1:0]            range_sel,
    input  logic                  done,
    input  logic                  auto,
    input  logic                  rerange,
    input  logic [1:0]            next_range,
    input  logic [11:0]           code,
    input  logic [10:0]           over_threshold,
    input  logic [10:0]           under_threshold,
    input  logic [COUNT_BITS-1:0] wake_cycles_50k,
    input  logic [COUNT_BITS-1:0] wake_cycles_5k,
    input  logic [COUNT_BITS-1:0] wake_cycles_500k,
    input  logic [COUNT_BITS-1:0] rerange_cycles_50k,
    input  logic [COUNT_BITS-1:0] rerange_cycles_5k,
    input  logic [COUNT_BITS-1:0] rerange_cycles_500k,
    output logic                  en,
    output logic [1:0]            range_q,
    output logic                  ready,
    output logic [1:0]            steps
);

    // ---------------------------------------------------------------- ranges
    // RANGE1 overrides RANGE, so 2'b11 is also 500 kOhm. Only 2'b10 is driven.
    localparam logic [1:0] RANGE_50K  = 2'b00;
    localparam logic [1:0] RANGE_5K   = 2'b01;
    localparam logic [1:0] RANGE_500K = 2'b10;

    localparam logic [11:0] MID_SCALE = 12'd2048;

    function automatic logic [1:0] canonical(input logic [1:0] range);
        return range[1] ? RANGE_500K : {1'b0, range[0]};
    endfunction

    function automatic logic [1:0] lower_gain(input logic [1:0] range);
        return (range == RANGE_500K) ? RANGE_50K : RANGE_5K;
    endfunction

    function automatic logic [1:0] higher_gain(input logic [1:0] range);
        return (range == RANGE_5K) ? RANGE_50K : RANGE_500K;
    endfunction

    function automatic logic [COUNT_BITS-1:0] cycles_of(input logic [1:0]            range,
                                                        input logic [COUNT_BITS-1:0] at_50k,
                                                        input logic [COUNT_BITS-1:0] at_5k,
                                                        input logic [COUNT_BITS-1:0] at_500k,
                                                        input int unsigned           default_50k,
                                                        input int unsigned           default_5k,
                                                        input int unsigned           default_500k);
        logic [COUNT_BITS-1:0] setting;
        logic [COUNT_BITS-1:0] fallback;
        case (range)
            RANGE_50K: begin setting = at_50k;  fallback = COUNT_BITS'(default_50k);  end
            RANGE_5K:  begin setting = at_5k;   fallback = COUNT_BITS'(default_5k);   end
            default:   begin setting = at_500k; fallback = COUNT_BITS'(default_500k); end
        endcase
        return (setting == '0) ? fallback : setting;
    endfunction

    // ---------------------------------------------------------------- state
    typedef enum logic [1:0] {IDLE, SETUP, SETTLE, HOLD} state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic                  done_q;
    logic                  stepped_lower;

    logic                  done_rise;
    logic [11:0]           distance;
    logic                  over_range;
    logic                  under_range;
    logic                  at_end;
    logic                  reverses;
    logic                  auto_step;
    logic [1:0]            auto_range;
    logic                  step;
    logic [1:0]            step_range;
    logic [COUNT_BITS-1:0] wake_load;
    logic [COUNT_BITS-1:0] rerange_load;

    assign done_rise = done && !done_q;

    // ---------------------------------------------------------------- auto-ranging
    // Over-range wins when crossed thresholds flag both, because a clipped
    // sample is worse than a small one.
    assign distance    = code[11] ? {1'b0, code[10:0]} : MID_SCALE - code;
    assign over_range  = distance > {1'b0, over_threshold};
    assign under_range = distance < {1'b0, under_threshold};

    assign at_end     = over_range ? (range_q == RANGE_5K) : (range_q == RANGE_500K);
    assign reverses   = (steps != 2'd0) && (stepped_lower != over_range);
    assign auto_step  = (over_range || under_range) && !at_end && !reverses && steps != 2'd2;
    assign auto_range = over_range ? lower_gain(range_q) : higher_gain(range_q);

    assign step       = auto ? auto_step : rerange;
    assign step_range = auto ? auto_range : canonical(next_range);

    // ---------------------------------------------------------------- counts
    assign wake_load    = cycles_of(range_q, wake_cycles_50k, wake_cycles_5k, wake_cycles_500k,
                                    WAKE_DEFAULT_50K, WAKE_DEFAULT_5K, WAKE_DEFAULT_500K);
    assign rerange_load = cycles_of(step_range, rerange_cycles_50k, rerange_cycles_5k,
                                    rerange_cycles_500k, RERANGE_DEFAULT_50K,
                                    RERANGE_DEFAULT_5K, RERANGE_DEFAULT_500K);

    // ---------------------------------------------------------------- sequence
    // RANGE is taken one cycle ahead of EN, so the range switches move while
    // the front end is still powered down. A re-range step is the one time
    // RANGE moves with EN high, and READY stays low for the entered range's
    // count afterwards.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            done_q        <= 1'b0;
            stepped_lower <= 1'b0;
            en            <= 1'b0;
            range_q       <= RANGE_50K;
            ready         <= 1'b0;
            steps         <= 2'd0;
        end else begin
            done_q <= done;

            case (state)
                IDLE: if (req) begin
                    range_q <= canonical(range_sel);
                    steps   <= 2'd0;
                    state   <= SETUP;
                end

                // A done in the cycle after the request cancels the burst
                // before EN rises. Ignored here, it would leave EN high.
                SETUP: if (done_rise) begin
                    state <= IDLE;
                end else begin
                    en    <= 1'b1;
                    count <= wake_load - 1'b1;
                    state <= SETTLE;
                end

                SETTLE: if (done_rise) begin
                    en    <= 1'b0;
                    state <= IDLE;
                end else if (count == '0) begin
                    ready <= 1'b1;
                    state <= HOLD;
                end else begin
                    count <= count - 1'b1;
                end

                HOLD: if (done_rise) begin
                    ready <= 1'b0;
                    if (step) begin
                        range_q <= step_range;
                        count   <= rerange_load - 1'b1;
                        state   <= SETTLE;
                        if (auto) begin
                            steps         <= steps + 2'd1;
                            stepped_lower <= over_range;
                        end
                    end else begin
                        en    <= 1'b0;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
