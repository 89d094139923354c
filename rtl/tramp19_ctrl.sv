// ============================================================================
// tramp19_ctrl.sv    Burst ramp and fold-back of the segment enables
// ============================================================================
`timescale 1ns / 1ps

module tramp19_ctrl #(
    parameter int BLANK = 6                  // clocks of ovp ignored after a fold
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_en,
    input  logic [2:0] level,
    input  logic [1:0] ramp,
    input  logic       ovp,
    output logic [7:0] seg,
    output logic       tripped,
    output logic       busy
);

    // Level codes: off is 0, level k is k + 1, and 9 to 15 decode to off
    localparam logic [3:0] OFF = 4'd0;
    localparam logic [3:0] TOP = 4'd8;

    function automatic logic [3:0] legal(input logic [3:0] code);
        return (code > TOP) ? OFF : code;
    endfunction

    // The seg flops hold the present level. A pattern that is no thermometer
    // reads as off.
    function automatic logic [3:0] level_of(input logic [7:0] pattern);
        for (int code = 0; code <= 8; code++)
            if (pattern == 8'((1 << code) - 1)) return 4'(code);
        return OFF;
    endfunction

    function automatic logic [7:0] thermometer(input logic [3:0] code);
        logic [7:0] pattern;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            pattern[bit_index] = (code > 4'(bit_index));
        return pattern;
    endfunction

    function automatic logic [3:0] below(input logic [3:0] code);
        return (code <= 4'd1) ? OFF : code - 4'd1;
    endfunction

    function automatic logic [3:0] lower(input logic [3:0] a, input logic [3:0] b);
        return (a < b) ? a : b;
    endfunction

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // Asserted with rst_n at once, released on the second clock edge after it.
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------------
    // ovp synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] ovp_pipe;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) ovp_pipe <= 2'b00;
        else          ovp_pipe <= {ovp_pipe[0], ovp};

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    logic [3:0] cap;
    logic [3:0] stood, stood_before;          // present level one and two clocks back
    localparam int BLANK_BITS = (BLANK < 2) ? 1 : $clog2(BLANK + 1);

    logic [BLANK_BITS-1:0] blank_count;
    logic [2:0] step_count;
    logic       tx_before;

    logic [3:0] present_now, cap_now, cap_next, target, present_next;
    logic [3:0] clocks_a_step;
    logic       trip, rise, step_due;

    assign present_now   = level_of(seg);
    assign cap_now       = legal(cap);
    assign clocks_a_step = 4'd1 << ramp;

    // A trip is acted on two clocks after ovp was sampled, so the cap is set
    // from the level that stood at that sample and not from the present one.
    assign rise = tx_en && !tx_before;
    assign trip = tx_en && ovp_pipe[1] && (blank_count == '0);

    always_comb begin
        if (trip)
            cap_next = lower(cap_now, below(legal(stood_before)));
        else if (rise && !tripped && cap_now != TOP)
            cap_next = cap_now + 4'd1;
        else
            cap_next = cap_now;
    end

    assign target   = tx_en ? lower({1'b0, level} + 4'd1, cap_next) : OFF;
    assign step_due = ({1'b0, step_count} + 4'd1 >= clocks_a_step);

    always_comb begin
        present_next = present_now;
        if (step_due && target > present_now) present_next = present_now + 4'd1;
        if (step_due && target < present_now) present_next = present_now - 4'd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cap          <= TOP;
            stood        <= OFF;
            stood_before <= OFF;
            blank_count  <= '0;
            step_count   <= 3'd0;
            tx_before    <= 1'b0;
            tripped      <= 1'b0;
        end else begin
            cap          <= cap_next;
            stood        <= present_now;
            stood_before <= legal(stood);
            tx_before    <= tx_en;

            if (trip)                   blank_count <= BLANK_BITS'(BLANK);
            else if (blank_count != '0) blank_count <= blank_count - 1'b1;

            if (target == present_now || step_due) step_count <= 3'd0;
            else                                   step_count <= step_count + 3'd1;

            if (trip)      tripped <= 1'b1;
            else if (rise) tripped <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // Every seg bit and busy come straight from a flop of their own, so no
    // decoder glitch reaches the level shifters.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            seg  <= 8'h00;
            busy <= 1'b0;
        end else begin
            seg  <= thermometer(present_next);
            busy <= (present_next != target);
        end
    end

endmodule
