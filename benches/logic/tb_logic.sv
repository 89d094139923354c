// ============================================================================
// tb_logic.sv    Control logic against its behavioural model
// ============================================================================
`timescale 1ns / 1ps

module tb_logic;
    localparam real PERIOD        = 72.3;
    localparam real HALF          = 36.15;
    localparam real INPUT_DELAY   = 2.0;
    localparam real OVP_MARGIN    = 8.0;
    localparam int  BLANK         = 6;
    localparam int  RANDOM_CLOCKS = 40000;
    localparam int  SHOWN         = 8;
    localparam int  WAIT_LIMIT    = 400;
    localparam int  OFF           = -1;

    localparam int OVP_NONE      = 0;
    localparam int OVP_PULSE     = 1;
    localparam int OVP_THRESHOLD = 2;
    localparam int OVP_HELD      = 3;
    localparam int OVP_TOGGLE    = 4;

    // ------------------------------------------------------------------------
    // Device and model
    // ------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       tx_en = 1'b0;
    logic [2:0] level = 3'd0;
    logic [1:0] ramp  = 2'd0;
    logic       ovp   = 1'b0;

    logic [7:0] seg;
    logic       tripped;
    logic       busy;
    logic [7:0] seg_model;
    logic       tripped_model;
    logic       busy_model;

    tramp19_ctrl #(.BLANK(BLANK)) dut (
        .clk(clk), .rst_n(rst_n), .tx_en(tx_en), .level(level), .ramp(ramp), .ovp(ovp),
        .seg(seg), .tripped(tripped), .busy(busy)
    );

    tramp19_ctrl_model #(.BLANK(BLANK)) model (
        .clk(clk), .rst_n(rst_n), .tx_en(tx_en), .level(level), .ramp(ramp), .ovp(ovp),
        .seg(seg_model), .tripped(tripped_model), .busy(busy_model)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Random numbers
    // ------------------------------------------------------------------------
    int unsigned stimulus_state = 32'h1F2E3D4C;
    int unsigned timing_state   = 32'h00C0FFEE;

    function automatic int unsigned xorshift(int unsigned x);
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        return x;
    endfunction

    function automatic int pick(int n);
        stimulus_state = xorshift(stimulus_state);
        return int'(stimulus_state % n);
    endfunction

    function automatic int between(int low, int high);
        return low + pick(high - low + 1);
    endfunction

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------
    string section_name = "none";
    int    section_checks;
    int    section_failures;
    int    total_checks;
    int    total_failures;
    int    shown;
    int    clocks;
    int    clock_limit;

    always @(posedge clk) begin
        clocks++;
        if (clocks > clock_limit) begin
            $display("clock limit of %0d reached in section %s", clock_limit, section_name);
            $fatal(1, "clock limit");
        end
    end

    task automatic section_begin(string name);
        section_name     = name;
        section_checks   = 0;
        section_failures = 0;
    endtask

    task automatic section_end();
        $display("section %s checks = %0d failures = %0d", section_name, section_checks,
                 section_failures);
        total_checks   += section_checks;
        total_failures += section_failures;
        section_name    = "none";
    endtask

    function automatic int seg_level(logic [7:0] bits);
        int found;
        found = OFF;
        for (int k = 0; k < 8; k++)
            if (bits[k] === 1'b1)
                found = k;
        return found;
    endfunction

    function automatic logic [7:0] thermometer(int x);
        logic [7:0] bits;
        bits = '0;
        for (int k = 0; k < 8; k++)
            if (k <= x)
                bits[k] = 1'b1;
        return bits;
    endfunction

    function automatic int ones(logic [7:0] bits);
        int count;
        count = 0;
        for (int k = 0; k < 8; k++)
            if (bits[k] !== 1'b0)
                count++;
        return count;
    endfunction

    task automatic expect_that(bit condition, string what);
        section_checks++;
        if (!condition) begin
            section_failures++;
            if (shown < SHOWN) begin
                shown++;
                $display("failure at %0.3f ns in %s: %s (seg %b tripped %b busy %b)",
                         $realtime, section_name, what, seg, tripped, busy);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Comparison every clock
    // ------------------------------------------------------------------------
    // Outputs are compared at the falling edge, half a period after the edge
    // that set them. The inputs shown with a mismatch are those sampled at
    // the last rising edge.
    logic       comparing = 1'b0;
    logic       sampled_tx_en;
    logic [2:0] sampled_level;
    logic [1:0] sampled_ramp;
    logic       sampled_ovp;
    logic [7:0] seg_before;
    logic       reset_since = 1'b1;

    always @(posedge clk) begin
        sampled_tx_en = tx_en;
        sampled_level = level;
        sampled_ramp  = ramp;
        sampled_ovp   = ovp;
    end

    always @(negedge rst_n)
        reset_since = 1'b1;

    always @(negedge clk)
        if (comparing)
            compare();

    task automatic compare();
        bit mismatch;

        mismatch = (seg !== seg_model) || (tripped !== tripped_model) || (busy !== busy_model);
        section_checks += 3;
        if (seg !== seg_model)
            section_failures++;
        if (tripped !== tripped_model)
            section_failures++;
        if (busy !== busy_model)
            section_failures++;
        if (mismatch && shown < SHOWN) begin
            shown++;
            $display("mismatch at %0.3f ns in %s: tx_en %b level %0d ramp %0d ovp %b, expected seg %b tripped %b busy %b, actual seg %b tripped %b busy %b",
                     $realtime, section_name, sampled_tx_en, sampled_level, sampled_ramp,
                     sampled_ovp, seg_model, tripped_model, busy_model, seg, tripped, busy);
        end

        expect_that(seg === thermometer(seg_level(seg)), "seg is not a thermometer code");
        if (!reset_since)
            expect_that(ones(seg ^ seg_before) <= 1, "more than one seg bit changed in a step");
        seg_before  = seg;
        reset_since = 1'b0;
    endtask

    // Every output must come from a flop, so it may only move at a rising
    // clock edge or at the assertion of reset.
    realtime last_edge  = -1.0;
    realtime last_reset = -1.0;

    always @(posedge clk)
        last_edge = $realtime;

    always @(negedge rst_n)
        last_reset = $realtime;

    always @(seg or tripped or busy)
        if (comparing)
            expect_that($realtime == last_edge || $realtime == last_reset,
                        "an output moved between clock edges");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // ovp is asynchronous, so it changes at a random time inside the period.
    // It is kept OVP_MARGIN clear of the rising edge on both sides, because
    // the model can't predict which value a metastable synchroniser flop
    // resolves to. The other inputs change INPUT_DELAY after the edge, as
    // from a flop of the radio on the same clock.
    int ovp_mode      = OVP_NONE;
    int ovp_threshold = 0;
    bit ovp_want      = 1'b0;

    always @(posedge clk) begin : ovp_driver
        real delay;

        timing_state = xorshift(timing_state);
        delay = OVP_MARGIN + (PERIOD - 2.0 * OVP_MARGIN) * ((timing_state % 10000) / 10000.0);
        #(delay);
        if (ovp_mode == OVP_THRESHOLD)
            ovp = (seg_level(seg) >= ovp_threshold);
        else
            ovp = ovp_want;
    end

    task automatic next_clock();
        @(posedge clk);
        #(INPUT_DELAY);
    endtask

    task automatic run_clocks(int count);
        repeat (count)
            next_clock();
    endtask

    task automatic quiet_inputs();
        tx_en    = 1'b0;
        ovp_mode = OVP_NONE;
        ovp_want = 1'b0;
    endtask

    // Reset asserted and released a third of a period after the edge
    task automatic assert_reset();
        next_clock();
        #(PERIOD / 3.0 - INPUT_DELAY);
        rst_n = 1'b0;
        #1.0;
        expect_that(seg === 8'h00 && tripped === 1'b0 && busy === 1'b0,
                    "outputs not cleared at once by reset");
    endtask

    task automatic release_reset();
        next_clock();
        #(PERIOD / 3.0 - INPUT_DELAY);
        rst_n = 1'b1;
    endtask

    task automatic fresh_start();
        quiet_inputs();
        assert_reset();
        run_clocks(3);
        release_reset();
        run_clocks(4);
    endtask

    // Waits at most WAIT_LIMIT clocks for seg to show a level
    task automatic wait_for_level(int wanted);
        int waited;
        waited = 0;
        while (seg_level(seg) != wanted && waited < WAIT_LIMIT) begin
            next_clock();
            waited++;
        end
        expect_that(seg_level(seg) == wanted, $sformatf("level %0d not reached", wanted));
    endtask

    // ------------------------------------------------------------------------
    // Coverage of the random part
    // ------------------------------------------------------------------------
    logic collecting = 1'b0;
    int   cover_clocks;
    int   cover_trips;
    int   cover_trips_at[9];
    int   cover_trips_in_ramp;
    int   cover_trips_with_rise;
    int   cover_trips_with_level_change;
    int   cover_cap_rises;
    int   cover_recoveries;
    int   cover_full_ramps[4];
    int   cover_held_off_clocks;
    int   cover_bursts;
    int   cover_long_bursts;
    bit   burst_tripped;
    bit   busy_last;
    bit   climbing;
    int   climb_ramp;
    bit   cap_was_low;
    int   burst_clocks;
    logic [2:0] level_last;

    always @(negedge clk)
        if (collecting)
            collect();

    task automatic collect();
        cover_clocks++;
        if (model.trip) begin
            cover_trips++;
            cover_trips_at[model.trip_level + 1]++;
            burst_tripped = 1'b1;
            if (busy_last)
                cover_trips_in_ramp++;
            if (model.rise)
                cover_trips_with_rise++;
            if (sampled_level != level_last)
                cover_trips_with_level_change++;
        end
        if (model.rise && model.cap > model.cap_before)
            cover_cap_rises++;

        if (model.cap <= 2)
            cap_was_low = 1'b1;
        if (model.cap == 7 && cap_was_low) begin
            cover_recoveries++;
            cap_was_low = 1'b0;
        end

        if (model.present_before == OFF && model.present == 0) begin
            climbing   = 1'b1;
            climb_ramp = sampled_ramp;
        end else if (model.present < model.present_before || sampled_ramp != climb_ramp) begin
            climbing = 1'b0;
        end
        if (climbing && model.present == 7 && model.present_before == 6) begin
            cover_full_ramps[climb_ramp]++;
            climbing = 1'b0;
        end

        if (sampled_tx_en && model.cap == OFF)
            cover_held_off_clocks++;
        if (sampled_tx_en) begin
            burst_clocks++;
            if (burst_clocks == 200)
                cover_long_bursts++;
        end else begin
            burst_clocks = 0;
        end
        if (model.rise)
            cover_bursts++;

        busy_last  = busy_model;
        level_last = sampled_level;
    endtask

    task automatic report_coverage();
        $display("coverage random_clocks = %0d", cover_clocks);
        $display("coverage bursts = %0d", cover_bursts);
        $display("coverage long_bursts = %0d", cover_long_bursts);
        for (int code = 0; code < 4; code++)
            $display("coverage full_ramps_code_%0d = %0d", code, cover_full_ramps[code]);
        $display("coverage trips = %0d", cover_trips);
        $display("coverage trips_at_off = %0d", cover_trips_at[0]);
        for (int k = 0; k < 8; k++)
            $display("coverage trips_at_level_%0d = %0d", k, cover_trips_at[k + 1]);
        $display("coverage trips_in_ramp = %0d", cover_trips_in_ramp);
        $display("coverage trips_with_rise = %0d", cover_trips_with_rise);
        $display("coverage trips_with_level_change = %0d", cover_trips_with_level_change);
        $display("coverage held_off_clocks = %0d", cover_held_off_clocks);
        $display("coverage cap_rises = %0d", cover_cap_rises);
        $display("coverage recoveries = %0d", cover_recoveries);
    endtask

    // ------------------------------------------------------------------------
    // Random bursts
    // ------------------------------------------------------------------------
    // Burst lengths, gaps and ovp modes are weighted so that long bursts,
    // full ramps at every code, trips at every level and during ramps, and
    // runs of clean bursts after a trip (recovery of the cap) all occur.
    task automatic random_stimulus(int count);
        int done;
        int quiet;
        int gap;
        int length;
        int burst_level;
        int burst_ramp;
        int mode;
        int start;
        int width;

        done  = 0;
        quiet = 0;
        while (done < count) begin
            case (pick(4))
                0:       gap = 1;
                1:       gap = between(2, 5);
                default: gap = between(6, 40);
            endcase
            case (pick(20))
                0, 1, 2, 3, 4, 5, 6:              length = between(1, 12);
                7, 8, 9, 10, 11, 12, 13, 14:      length = between(13, 100);
                default:                          length = between(120, 300);
            endcase
            burst_ramp  = pick(4);
            burst_level = (pick(3) == 0) ? 7 : pick(8);

            mode = pick(50);
            if (quiet > 0) begin
                mode  = OVP_NONE;
                quiet = quiet - 1;
                if (pick(4) != 0)
                    burst_level = 7;
                length = between(10, 90);
            end else if (mode < 24) mode = OVP_NONE;
            else if (mode < 35)     mode = OVP_PULSE;
            else if (mode < 44)     mode = OVP_THRESHOLD;
            else if (mode < 46)     mode = OVP_HELD;
            else                    mode = OVP_TOGGLE;

            ovp_threshold = pick(8);
            start = between((gap > 3) ? gap - 3 : 0, gap + length - 1);
            width = between(1, 4);
            burst_tripped = 1'b0;

            for (int j = 0; j < gap + length && done < count; j++) begin
                next_clock();
                done++;

                tx_en = (j >= gap);
                if (j == gap) begin
                    level = burst_level[2:0];
                    ramp  = burst_ramp[1:0];
                end else if (mode != OVP_NONE && pick(24) == 0) begin
                    level = pick(8);
                end else if (pick(80) == 0) begin
                    level = pick(8);
                end
                if (pick(200) == 0)
                    ramp = pick(4);

                ovp_mode = (mode == OVP_THRESHOLD) ? OVP_THRESHOLD : OVP_NONE;
                case (mode)
                    OVP_PULSE:  ovp_want = (j >= start && j < start + width);
                    OVP_HELD:   ovp_want = (j >= start);
                    OVP_TOGGLE: ovp_want = ovp_want ? (pick(3) != 0) : (pick(30) == 0);
                    default:    ovp_want = 1'b0;
                endcase
            end

            if (burst_tripped && quiet == 0 && pick(4) != 0)
                quiet = between(3, 9);
        end
        quiet_inputs();
    endtask

    // ------------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------------
    // ovp must be high at the edge before the rise for the synchroniser to
    // show it at the rise.
    task automatic ovp_at_rise();
        // History off at the rise: the cap falls to off and holds the burst off
        fresh_start();
        level    = 3'd7;
        ramp     = 2'd0;
        ovp_want = 1'b1;
        run_clocks(2);
        tx_en = 1'b1;
        next_clock();
        ovp_want = 1'b0;
        expect_that(tripped === 1'b1, "trip at the rise did not set tripped");
        expect_that(seg === 8'h00, "trip at the rise let the level up");
        for (int j = 0; j < 30; j++) begin
            next_clock();
            expect_that(seg === 8'h00, "burst after a trip at the rise not held off");
            expect_that(tripped === 1'b1, "tripped lost during the burst");
        end

        // The next rise clears tripped without raising the cap, the one after
        // raises it to 0, and the one after that to 1
        tx_en = 1'b0;
        run_clocks(10);
        tx_en = 1'b1;
        next_clock();
        expect_that(tripped === 1'b0, "tripped not cleared at the rise");
        run_clocks(20);
        expect_that(seg === 8'h00, "cap rose at the rise after a tripped burst");
        tx_en = 1'b0;
        run_clocks(10);
        tx_en = 1'b1;
        run_clocks(20);
        expect_that(seg === 8'h01, "cap did not recover to level 0");
        tx_en = 1'b0;
        run_clocks(10);
        tx_en = 1'b1;
        run_clocks(20);
        expect_that(seg === 8'h03, "cap did not recover to level 1");
        tx_en = 1'b0;
        run_clocks(10);

        // A trip at level 4 leaves the cap at 3 and a clean burst clears
        // tripped. ovp sampled on the burst's last clock then trips on the
        // next rise, which would have raised the cap to 4. The trip wins and
        // sets the cap one under the sampled level 3.
        fresh_start();
        tx_en = 1'b1;
        wait_for_level(4);
        ovp_want = 1'b1;
        next_clock();
        ovp_want = 1'b0;
        run_clocks(20);
        expect_that(seg === 8'h0F && tripped === 1'b1, "fold from level 4 did not stop at 3");
        tx_en = 1'b0;
        run_clocks(10);
        tx_en = 1'b1;
        run_clocks(20);
        expect_that(seg === 8'h0F && tripped === 1'b0, "clean burst not at the cap of 3");
        ovp_want = 1'b1;
        next_clock();
        tx_en    = 1'b0;
        ovp_want = 1'b0;
        next_clock();
        tx_en = 1'b1;
        next_clock();
        expect_that(tripped === 1'b1, "trip on the rise after a clean burst lost");
        for (int j = 0; j < 30; j++) begin
            next_clock();
            expect_that(seg_level(seg) <= 2, "cap rose on a rise with a trip");
        end
        expect_that(seg === 8'h07, "trip on the rise did not fold to level 2");
        quiet_inputs();
        run_clocks(10);
    endtask

    // The trip falls three edges after the edge that samples ovp
    task automatic ovp_with_level_change();
        // Level down on the edge of the trip: the cap is 5, the target 2
        fresh_start();
        level = 3'd6;
        tx_en = 1'b1;
        run_clocks(12);
        ovp_want = 1'b1;
        next_clock();
        ovp_want = 1'b0;
        next_clock();
        level = 3'd2;
        next_clock();
        expect_that(tripped === 1'b1, "trip with a level change lost");
        run_clocks(10);
        expect_that(seg === 8'h07, "trip with the level down did not settle at 2");
        level = 3'd7;
        for (int j = 0; j < 20; j++) begin
            next_clock();
            expect_that(seg_level(seg) <= 5, "cap above 5 after a trip from 6");
        end
        expect_that(seg === 8'h3F, "level up after the trip did not stop at the cap of 5");
        quiet_inputs();
        run_clocks(10);

        // Level up on the edge of the trip: the cap is 2 from level 3
        fresh_start();
        level = 3'd3;
        tx_en = 1'b1;
        run_clocks(12);
        ovp_want = 1'b1;
        next_clock();
        ovp_want = 1'b0;
        next_clock();
        level = 3'd7;
        next_clock();
        for (int j = 0; j < 20; j++) begin
            next_clock();
            expect_that(seg_level(seg) <= 3, "level rose past 3 with a trip from 3");
        end
        expect_that(seg === 8'h07, "trip with the level up did not settle at 2");
        quiet_inputs();
        run_clocks(10);

        // Level up while ovp is in the synchroniser: the cap comes from the
        // level that stood at the sample (6), not from the 7 reached since
        fresh_start();
        level = 3'd6;
        tx_en = 1'b1;
        run_clocks(12);
        ovp_want = 1'b1;
        level    = 3'd7;
        next_clock();
        ovp_want = 1'b0;
        run_clocks(20);
        expect_that(seg === 8'h3F && tripped === 1'b1, "cap not one under the sampled level 6");
        quiet_inputs();
        run_clocks(10);
    endtask

    task automatic ovp_held_at_level_0();
        int code;

        for (code = 0; code < 4; code++) begin
            // Held from level 0: the cap goes to off and stays there
            fresh_start();
            level = 3'd0;
            ramp  = code[1:0];
            tx_en = 1'b1;
            wait_for_level(0);
            ovp_want = 1'b1;
            wait_for_level(OFF);
            for (int j = 0; j < 200; j++) begin
                next_clock();
                expect_that(seg === 8'h00, "output not held off with ovp held at level 0");
                expect_that(tripped === 1'b1, "tripped lost with ovp held");
            end
            quiet_inputs();
            run_clocks(10);
        end

        // Held across the rise: the burst never leaves off
        fresh_start();
        level    = 3'd0;
        ovp_want = 1'b1;
        run_clocks(3);
        tx_en = 1'b1;
        for (int j = 0; j < 200; j++) begin
            next_clock();
            expect_that(seg === 8'h00, "output left off with ovp held across the rise");
        end
        quiet_inputs();
        run_clocks(10);
    endtask

    // A one-clock ovp raised while seg shows level L sets the cap to L - 1.
    // With ramp 1 and ovp high from level 5 up, the level folds once to 4.
    task automatic ovp_during_ramp();
        int code;
        int sampled;
        int peak;
        int previous;
        bit fallen;
        bit rose_again;

        for (code = 0; code < 4; code++) begin
            for (sampled = 0; sampled < 7; sampled++) begin
                fresh_start();
                level = 3'd7;
                ramp  = code[1:0];
                tx_en = 1'b1;
                wait_for_level(sampled);
                ovp_want = 1'b1;
                next_clock();
                ovp_want = 1'b0;
                run_clocks(12 * (1 << code));
                expect_that(seg === thermometer(sampled - 1) && tripped === 1'b1,
                            $sformatf("ramp %0d: cap not one under sampled level %0d",
                                      code, sampled));
                quiet_inputs();
                run_clocks(10);
            end
        end

        fresh_start();
        level         = 3'd7;
        ramp          = 2'd1;
        ovp_threshold = 5;
        ovp_mode      = OVP_THRESHOLD;
        tx_en         = 1'b1;
        peak          = OFF;
        previous      = OFF;
        fallen        = 1'b0;
        rose_again    = 1'b0;
        for (int j = 0; j < 120; j++) begin
            next_clock();
            if (seg_level(seg) > peak)
                peak = seg_level(seg);
            if (fallen && seg_level(seg) > previous)
                rose_again = 1'b1;
            if (seg_level(seg) < peak)
                fallen = 1'b1;
            previous = seg_level(seg);
        end
        expect_that(peak <= 6, "ramp 1 with ovp from level 5 climbed to 7");
        expect_that(!rose_again, "ramp 1 with ovp from level 5 rose again after the fold");
        expect_that(seg === 8'h1F, "ramp 1 with ovp from level 5 did not stay at 4");
        quiet_inputs();
        run_clocks(10);
    endtask

    task automatic reset_mid_ramp();
        // Reset during a ramp, released with tx_en low
        fresh_start();
        level = 3'd7;
        ramp  = 2'd1;
        tx_en = 1'b1;
        wait_for_level(3);
        assert_reset();
        tx_en = 1'b0;
        run_clocks(3);
        release_reset();
        for (int j = 0; j < 6; j++) begin
            next_clock();
            expect_that(seg === 8'h00 && busy === 1'b0, "output left off after reset, tx_en low");
        end
        tx_en = 1'b1;
        run_clocks(20);
        expect_that(seg === 8'hFF, "ramp after reset did not reach 7");
        quiet_inputs();
        run_clocks(10);

        // Reset after a trip, with ovp in the synchroniser, released while
        // tx_en is high: the third edge after release starts the ramp from a
        // cap of 7 and no stale trip follows
        fresh_start();
        level = 3'd7;
        ramp  = 2'd0;
        tx_en = 1'b1;
        wait_for_level(6);
        ovp_want = 1'b1;
        next_clock();
        ovp_want = 1'b0;
        run_clocks(10);
        expect_that(seg === 8'h3F && tripped === 1'b1, "fold from 6 did not stop at 5");
        ovp_want = 1'b1;
        assert_reset();
        ovp_want = 1'b0;
        run_clocks(3);
        release_reset();
        next_clock();
        expect_that(seg === 8'h00, "output left off at the first edge after release");
        next_clock();
        expect_that(seg === 8'h00, "output left off at the second edge after release");
        next_clock();
        expect_that(seg === 8'h01 && tripped === 1'b0 && busy === 1'b1,
                    "third edge after release did not step to level 0");
        run_clocks(7);
        expect_that(seg === 8'hFF && busy === 1'b0, "cap not back at 7 after reset");
        quiet_inputs();
        run_clocks(10);

        // ovp high through reset and its release, tx_en high: the ovp
        // synchroniser stays cleared until the logic leaves reset, so the
        // ramp reaches level 1 before the trip, from a history of off, folds
        // the burst to off
        fresh_start();
        level = 3'd7;
        tx_en = 1'b1;
        run_clocks(10);
        ovp_want = 1'b1;
        assert_reset();
        run_clocks(3);
        release_reset();
        run_clocks(3);
        expect_that(seg === 8'h01 && tripped === 1'b0, "ovp seen before the logic left reset");
        next_clock();
        expect_that(seg === 8'h03 && tripped === 1'b0, "no step to level 1 before the trip");
        run_clocks(2);
        expect_that(seg === 8'h00 && tripped === 1'b1, "ovp through the release did not fold to off");
        quiet_inputs();
        run_clocks(10);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("clock_limit=%d", clock_limit))
            clock_limit = 100000;

        comparing = 1'b1;

        section_begin("random");
        fresh_start();
        collecting = 1'b1;
        random_stimulus(RANDOM_CLOCKS);
        collecting = 1'b0;
        run_clocks(2);
        section_end();

        section_begin("ovp_at_rise");
        ovp_at_rise();
        section_end();

        section_begin("ovp_with_level_change");
        ovp_with_level_change();
        section_end();

        section_begin("ovp_held_at_level_0");
        ovp_held_at_level_0();
        section_end();

        section_begin("ovp_during_ramp");
        ovp_during_ramp();
        section_end();

        section_begin("reset_mid_ramp");
        reset_mid_ramp();
        section_end();

        report_coverage();
        $display("failures = %0d", total_failures);
        $display("checks = %0d", total_checks);
        $display("end of logic bench");
        $finish(0);
    end
endmodule
