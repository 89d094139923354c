// ============================================================================
// tramp19_ctrl_model.sv    Behavioural model of the control logic
// ============================================================================
`timescale 1ns / 1ps

module tramp19_ctrl_model #(
    parameter int BLANK = 6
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
    // Levels are integers, off is -1, so the order off < 0 < ... < 7 is the
    // integer order and min() needs no special case.
    localparam int OFF = -1;
    localparam int TOP = 7;

    // Reset synchroniser
    logic reset_meta;
    logic reset_done;

    // State
    int   present;
    int   cap;
    int   history1;
    int   history2;
    int   blank_count;
    int   step_count;
    logic ovp_meta;
    logic ovp_sync;
    logic tx_en_before;
    logic tripped_state;

    // Values of the last updating edge, read by the bench for coverage
    logic rise;
    logic trip;
    logic step_due;
    int   target;
    int   present_before;
    int   cap_before;
    int   trip_level;

    // ------------------------------------------------------------------------
    // Level arithmetic
    // ------------------------------------------------------------------------
    function automatic int below(int x);
        return (x <= 0) ? OFF : x - 1;
    endfunction

    function automatic int inc(int x);
        return (x >= TOP) ? TOP : x + 1;
    endfunction

    function automatic int lesser(int a, int b);
        return (a < b) ? a : b;
    endfunction

    function automatic logic [7:0] thermometer(int x);
        logic [7:0] bits;
        bits = '0;
        for (int k = 0; k <= TOP; k++)
            if (k <= x)
                bits[k] = 1'b1;
        return bits;
    endfunction

    function automatic int ramp_clocks(logic [1:0] code);
        case (code)
            2'd0:    return 1;
            2'd1:    return 2;
            2'd2:    return 4;
            default: return 8;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Reset values
    // ------------------------------------------------------------------------
    task automatic clear();
        present       = OFF;
        cap           = TOP;
        history1      = OFF;
        history2      = OFF;
        blank_count   = 0;
        step_count    = 0;
        ovp_meta      = 1'b0;
        ovp_sync      = 1'b0;
        tx_en_before  = 1'b0;
        tripped_state = 1'b0;
        rise          = 1'b0;
        trip          = 1'b0;
        step_due      = 1'b0;
        target        = OFF;
        trip_level    = OFF;
        seg     <= '0;
        tripped <= 1'b0;
        busy    <= 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // One rising edge out of reset
    // ------------------------------------------------------------------------
    task automatic update();
        logic ovp_seen;

        present_before = present;
        cap_before     = cap;

        // ovp synchroniser
        ovp_seen = ovp_sync;
        ovp_sync = ovp_meta;
        ovp_meta = ovp;

        // rise and trip
        rise = tx_en && !tx_en_before;
        trip = tx_en && ovp_seen && (blank_count == 0);

        // cap
        trip_level = history2;
        if (trip)
            cap = lesser(cap, below(history2));
        else if (rise && !tripped_state)
            cap = inc(cap);

        // target
        if (tx_en)
            target = lesser(int'(level), cap);
        else
            target = OFF;

        // step
        step_due = (step_count + 1 >= ramp_clocks(ramp));
        if (step_due) begin
            if (present < target)
                present = present + 1;
            else if (present > target)
                present = present - 1;
        end
        if (target == present_before || step_due)
            step_count = 0;
        else
            step_count = step_count + 1;

        // blanking
        if (trip)
            blank_count = BLANK;
        else if (blank_count > 0)
            blank_count = blank_count - 1;

        // tripped
        if (trip)
            tripped_state = 1'b1;
        else if (rise)
            tripped_state = 1'b0;

        // history
        history2 = history1;
        history1 = present_before;

        tx_en_before = tx_en;

        // outputs
        seg     <= thermometer(present);
        tripped <= tripped_state;
        busy    <= (present != target);
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_done <= 1'b0;
            clear();
        end else begin
            reset_meta <= 1'b1;
            reset_done <= reset_meta;
            if (reset_done)
                update();
            else
                clear();
        end
    end
endmodule
