// =============================================================================
// burst_ctrl.sv  Controller ports packed for ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// Instance input bits in order: clk rst_n req range_sel[1:0] done auto rerange
// next_range[1:0] code[11:0] over_threshold[10:0] under_threshold[10:0].
// Output bits in order: en range_q[1:0] ready steps[1:0].
module burst_ctrl (
    input  logic [9:0]  control,
    input  logic [11:0] code,
    input  logic [21:0] thresholds,
    output logic [5:0]  outputs
);

    // Ports are split because the Icarus shim moves each port as one 32-bit
    // word. d_cosim fills the ports in the order declared, each from its MSB,
    // so the instance still lists one flat vector.

    logic        ready;
    logic [11:0] adc_code;

    // The ADC samples VOUT as READY rises, so the code is held from that edge
    // and the comparator bits need only be valid there.
    always_ff @(posedge ready)
        adc_code <= code;

    // Every count is tied to zero and takes its default.
    rastia_ctrl ctrl (
        .clk                 (control[9]),
        .rst_n               (control[8]),
        .req                 (control[7]),
        .range_sel           (control[6:5]),
        .done                (control[4]),
        .auto                (control[3]),
        .rerange             (control[2]),
        .next_range          (control[1:0]),
        .code                (adc_code),
        .over_threshold      (thresholds[21:11]),
        .under_threshold     (thresholds[10:0]),
        .wake_cycles_50k     (8'd0),
        .wake_cycles_5k      (8'd0),
        .wake_cycles_500k    (8'd0),
        .rerange_cycles_50k  (8'd0),
        .rerange_cycles_5k   (8'd0),
        .rerange_cycles_500k (8'd0),
        .en                  (outputs[5]),
        .range_q             (outputs[4:3]),
        .ready               (ready),
        .steps               (outputs[1:0])
    );

    assign outputs[2] = ready;

endmodule
