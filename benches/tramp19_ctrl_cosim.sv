// ============================================================================
// tramp19_ctrl_cosim.sv    tramp19_ctrl with one input and one output vector
// ============================================================================
`timescale 1ns / 1ps

// ngspice's d_cosim takes the ports of the top module as vectors, so the
// logic's ports are packed into one of each, listed in the deck's instance
// most significant bit first.
module tramp19_ctrl_cosim (
    input  logic [8:0] controls,              // clk rst_n tx_en level[2:0] ramp[1:0] ovp
    output logic [9:0] status                 // seg[7:0] tripped busy
);

    tramp19_ctrl ctrl (
        .clk     (controls[8]),
        .rst_n   (controls[7]),
        .tx_en   (controls[6]),
        .level   (controls[5:3]),
        .ramp    (controls[2:1]),
        .ovp     (controls[0]),
        .seg     (status[9:2]),
        .tripped (status[1]),
        .busy    (status[0])
    );

endmodule
