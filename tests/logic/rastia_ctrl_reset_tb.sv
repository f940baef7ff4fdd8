// =============================================================================
// rastia_ctrl_reset_tb.sv  Reset test of rastia_ctrl from an unknown state
// =============================================================================
`timescale 1ns / 1ps

module rastia_ctrl_reset_tb;

    localparam real PERIOD_NS   = 50.0;
    localparam int  RESET_EDGES = 3;
    localparam int  OUTPUTS     = 3;

    // ---------------------------------------------------------------- device
    // Every register starts at X. The inputs are unknown or floating for the
    // whole reset, so only the reset itself can set the outputs.
    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       req       = 1'bx;
    logic       range_sel = 1'bz;
    logic       done      = 1'bx;
    logic [7:0] wake_cycles = 8'bzzzz_xxxx;
    logic       en;
    logic       range_q;
    logic       ready;

    rastia_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .req         (req),
        .range_sel   (range_sel),
        .done        (done),
        .wake_cycles (wake_cycles),
        .en          (en),
        .range_q     (range_q),
        .ready       (ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ---------------------------------------------------------------- checks
    logic [OUTPUTS-1:0] unknown = '0;
    int                 unknowns;
    int                 high_bits = 0;

    task automatic check_outputs(input string when);
        logic [OUTPUTS-1:0] outputs;
        outputs = {en, range_q, ready};
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown[bit_index] = 1'b1;
                $display("%s: output bit %0d of {en, range_q, ready} is %b", when, bit_index,
                         outputs[bit_index]);
            end else if (outputs[bit_index] !== 1'b0) begin
                high_bits++;
                $display("%s: output bit %0d of {en, range_q, ready} is high", when, bit_index);
            end
        end
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        repeat (RESET_EDGES) @(posedge clk);
        @(negedge clk);
        check_outputs("in reset");

        // one idle cycle after release, which must keep every output low
        rst_n       = 1'b1;
        req         = 1'b0;
        range_sel   = 1'b0;
        done        = 1'b0;
        wake_cycles = 8'd0;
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
