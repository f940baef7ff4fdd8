// =============================================================================
// rastia_ctrl_reset_tb.sv  Reset test of rastia_ctrl from an unknown state
// =============================================================================
`timescale 1ns / 1ps

module rastia_ctrl_reset_tb;

    localparam real PERIOD_NS   = 50.0;
    localparam int  RESET_EDGES = 3;
    localparam int  OUTPUTS     = 6;

    // ---------------------------------------------------------------- device
    // Every register starts at X. The inputs are unknown or floating for the
    // whole reset, so only the reset itself can set the outputs.
    logic        clk                 = 1'b0;
    logic        rst_n               = 1'b0;
    logic        req                 = 1'bx;
    logic [1:0]  range_sel           = 2'bzx;
    logic        done                = 1'bx;
    logic        auto                = 1'bz;
    logic        rerange             = 1'bx;
    logic [1:0]  next_range          = 2'bxz;
    logic [11:0] code                = 12'bzzzz_xxxx_zzxx;
    logic [10:0] over_threshold      = 11'bxxx_zzzz_xxxx;
    logic [10:0] under_threshold     = 11'bzzz_xxxx_zzzz;
    logic [7:0]  wake_cycles_50k     = 8'bzzzz_xxxx;
    logic [7:0]  wake_cycles_5k      = 8'bxxxx_zzzz;
    logic [7:0]  wake_cycles_500k    = 8'bxzxz_xzxz;
    logic [7:0]  rerange_cycles_50k  = 8'bzzzz_xxxx;
    logic [7:0]  rerange_cycles_5k   = 8'bxxxx_zzzz;
    logic [7:0]  rerange_cycles_500k = 8'bzxzx_zxzx;
    logic        en;
    logic [1:0]  range_q;
    logic        ready;
    logic [1:0]  steps;

    rastia_ctrl dut (
        .clk                 (clk),
        .rst_n               (rst_n),
        .req                 (req),
        .range_sel           (range_sel),
        .done                (done),
        .auto                (auto),
        .rerange             (rerange),
        .next_range          (next_range),
        .code                (code),
        .over_threshold      (over_threshold),
        .under_threshold     (under_threshold),
        .wake_cycles_50k     (wake_cycles_50k),
        .wake_cycles_5k      (wake_cycles_5k),
        .wake_cycles_500k    (wake_cycles_500k),
        .rerange_cycles_50k  (rerange_cycles_50k),
        .rerange_cycles_5k   (rerange_cycles_5k),
        .rerange_cycles_500k (rerange_cycles_500k),
        .en                  (en),
        .range_q             (range_q),
        .ready               (ready),
        .steps               (steps)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ---------------------------------------------------------------- checks
    // Bits are numbered from the right of {en, range_q, ready, steps}.
    logic [OUTPUTS-1:0] unknown = '0;
    int                 unknowns;
    int                 high_bits = 0;

    task automatic check_outputs(input string when);
        logic [OUTPUTS-1:0] outputs;
        outputs = {en, range_q, ready, steps};
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown[bit_index] = 1'b1;
                $display("%s: output bit %0d of {en, range_q, ready, steps} is %b", when, bit_index,
                         outputs[bit_index]);
            end else if (outputs[bit_index] !== 1'b0) begin
                high_bits++;
                $display("%s: output bit %0d of {en, range_q, ready, steps} is high", when, bit_index);
            end
        end
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        repeat (RESET_EDGES) @(posedge clk);
        @(negedge clk);
        check_outputs("in reset");

        // one idle cycle after release, which must keep every output low
        rst_n               = 1'b1;
        req                 = 1'b0;
        range_sel           = 2'b00;
        done                = 1'b0;
        auto                = 1'b0;
        rerange             = 1'b0;
        next_range          = 2'b00;
        code                = 12'd2048;
        over_threshold      = 11'd0;
        under_threshold     = 11'd0;
        wake_cycles_50k     = 8'd0;
        wake_cycles_5k      = 8'd0;
        wake_cycles_500k    = 8'd0;
        rerange_cycles_50k  = 8'd0;
        rerange_cycles_5k   = 8'd0;
        rerange_cycles_500k = 8'd0;
        @(negedge clk);
        check_outputs("after release");

        unknowns = 0;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            unknowns += unknown[bit_index];

        $display("high_bits = %0d", high_bits);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
