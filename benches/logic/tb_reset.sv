// ============================================================================
// tb_reset.sv    Control logic outputs through reset with unknown inputs
// ============================================================================
`timescale 1ns / 1ps

module tb_reset;
    localparam real PERIOD        = 72.3;
    localparam real HALF          = 36.15;
    localparam int  PHASES        = 16;
    localparam int  BEFORE_CLOCKS = 3;
    localparam int  HOLD_CLOCKS   = 4;
    localparam int  AFTER_CLOCKS  = 40;
    localparam real SETTLE        = 0.5;
    localparam int  SHOWN         = 8;

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       tx_en = 1'bx;
    logic [2:0] level = 3'bxxx;
    logic [1:0] ramp  = 2'bxx;
    logic       ovp   = 1'bx;

    logic [7:0] seg;
    logic       tripped;
    logic       busy;

    tramp19_ctrl dut (
        .clk(clk), .rst_n(rst_n), .tx_en(tx_en), .level(level), .ramp(ramp), .ovp(ovp),
        .seg(seg), .tripped(tripped), .busy(busy)
    );

    always #(HALF) clk = ~clk;

    int clocks;
    int clock_limit;

    always @(posedge clk) begin
        clocks++;
        if (clocks > clock_limit) begin
            $display("clock limit of %0d reached", clock_limit);
            $fatal(1, "clock limit");
        end
    end

    // ------------------------------------------------------------------------
    // Random numbers
    // ------------------------------------------------------------------------
    int unsigned stimulus_state = 32'h5EED0019;

    function automatic int pick(int n);
        stimulus_state = stimulus_state ^ (stimulus_state << 13);
        stimulus_state = stimulus_state ^ (stimulus_state >> 17);
        stimulus_state = stimulus_state ^ (stimulus_state << 5);
        return int'(stimulus_state % n);
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    string section_name = "none";
    int    section_checks;
    int    section_unknowns;
    int    total_checks;
    int    total_unknowns;
    int    shown;
    logic  checking = 1'b0;

    task automatic check_known(string where);
        section_checks += 3;
        if ($isunknown(seg))
            section_unknowns++;
        if ($isunknown(tripped))
            section_unknowns++;
        if ($isunknown(busy))
            section_unknowns++;
        if ($isunknown({seg, tripped, busy}) && shown < SHOWN) begin
            shown++;
            $display("unknown at %0.3f ns in %s, %s: seg %b tripped %b busy %b",
                     $realtime, section_name, where, seg, tripped, busy);
        end
    endtask

    // Sampled just after each edge and at each falling edge, and at every
    // output event while checking
    always @(posedge clk)
        if (checking) begin
            #(SETTLE);
            if (checking)
                check_known("after the rising edge");
        end

    always @(negedge clk)
        if (checking)
            check_known("at the falling edge");

    always @(seg or tripped or busy)
        if (checking)
            #0 check_known("at an output event");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic unknown_inputs();
        tx_en = 1'bx;
        level = 3'bxxx;
        ramp  = 2'bxx;
        ovp   = 1'bx;
    endtask

    task automatic known_inputs();
        tx_en = (pick(4) != 0);
        level = pick(8);
        ramp  = pick(4);
        ovp   = (pick(6) == 0);
    endtask

    // One run a phase. The previous run's state is first spoilt by unknown
    // inputs out of reset; reset is asserted at a phase of its own and
    // released at the phase under test, and the inputs become known at the
    // release.
    task automatic reset_at_phase(int phase);
        real assert_at;
        real release_at;

        section_name     = $sformatf("release_phase_%0d", phase);
        section_checks   = 0;
        section_unknowns = 0;

        assert_at  = PERIOD * ((phase * 7 + 3) % PHASES) / PHASES + 0.1;
        release_at = PERIOD * phase / PHASES;

        unknown_inputs();
        repeat (BEFORE_CLOCKS)
            @(posedge clk);

        #(assert_at);
        rst_n = 1'b0;
        #(SETTLE);
        checking = 1'b1;
        check_known("after assertion");

        repeat (HOLD_CLOCKS)
            @(posedge clk);
        #(release_at);
        rst_n = 1'b1;
        known_inputs();

        for (int j = 0; j < AFTER_CLOCKS; j++) begin
            @(posedge clk);
            #(PERIOD * 0.25);
            known_inputs();
        end
        @(posedge clk);
        checking = 1'b0;
        #(SETTLE + 0.1);

        $display("section %s checks = %0d unknowns = %0d", section_name, section_checks,
                 section_unknowns);
        total_checks   += section_checks;
        total_unknowns += section_unknowns;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("clock_limit=%d", clock_limit))
            clock_limit = 100000;

        repeat (2)
            @(posedge clk);
        for (int phase = 0; phase < PHASES; phase++)
            reset_at_phase(phase);

        $display("unknowns = %0d", total_unknowns);
        $display("checks = %0d", total_checks);
        $display("end of reset bench");
        $finish(0);
    end
endmodule
