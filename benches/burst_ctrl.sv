// =============================================================================
// burst_ctrl.sv  Controller ports packed for ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// d_cosim maps the first bit listed on the instance to the vector's MSB.
module burst_ctrl (
    input  logic [12:0] inputs,
    output logic [2:0]  outputs
);

    rastia_ctrl ctrl (
        .clk         (inputs[12]),
        .rst_n       (inputs[11]),
        .req         (inputs[10]),
        .range_sel   (inputs[9]),
        .done        (inputs[8]),
        .wake_cycles (inputs[7:0]),
        .en          (outputs[2]),
        .range_q     (outputs[1]),
        .ready       (outputs[0])
    );

endmodule
