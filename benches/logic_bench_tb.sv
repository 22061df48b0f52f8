// ----------------------------------------------------------------------------
// logic_bench_tb.sv : self-checking search testbench with a behavioural VCO
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench_tb;

    localparam real CLK_PERIOD    = 40.0;
    localparam real WINDOW        = 320.0;   // ns
    localparam real COARSE_WINDOW = 160.0;   // ns
    localparam real TARGET_MHZ    = 200.0;
    localparam real THRESHOLD     = 129.0;   // TARGET_COUNT + ROUND_OFFSET
    localparam real COARSE_KEEP   = 68.0;    // THRESHOLD / 2 + 3, rounded up
    localparam int  DONE_CYCLE    = 96;
    localparam real DONE_LIMIT    = 3880.0;  // ns from enable, 97 cycles with an asynchronous enable
    localparam int  KICK_CYCLE    = 3;
    localparam int  KICK_LENGTH   = 2 + 6 * 1;   // start kick, then one cycle opening each bit trial
    localparam int  TIMEOUT       = 200;

    // ------------------------------------------------------------------------
    // DUT and clock
    // ------------------------------------------------------------------------

    `include "logic_dut.svh"

    initial begin
        clk = 1'b0;
        forever #(CLK_PERIOD / 2.0) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // VCO model
    // ------------------------------------------------------------------------

    typedef enum int {EXPONENTIAL, LINEAR, FIXED, DEAD} vco_kind_t;

    vco_kind_t vco_kind   = EXPONENTIAL;
    real       vco_base   = 120.0;   // MHz
    real       vco_slope  = 2.25;    // ratio over 63 codes, or fraction per code
    real       vco_centre = 0.0;     // code at vco_base for LINEAR
    real       vco_start  = 0.0;     // ns
    real       vco_stop   = 1.0e12;  // ns
    real       vco_gain   = 1.18;    // frequency ratio with the segments out
    real       gap_start  = -1.0;    // ns, a stop of the VCO from here
    real       gap_end    = -1.0;    // ns, to here

    function automatic real vco_mhz(input int value, input bit segments_out);
        real frequency;
        case (vco_kind)
            EXPONENTIAL: frequency = vco_base * (vco_slope ** (real'(value) / 63.0));
            LINEAR:      frequency = vco_base * (1.0 + vco_slope * (real'(value) - vco_centre));
            FIXED:       frequency = vco_base;
            default:     frequency = 0.0;
        endcase
        return segments_out ? frequency * vco_gain : frequency;
    endfunction

    // The odd start keeps VCO edges off the clock grid.
    initial begin
        vco_clk = 1'b0;
        #0.037;
        forever begin
            if (vco_kind != DEAD && $realtime >= vco_start && $realtime < vco_stop
                    && !($realtime >= gap_start && $realtime < gap_end))
                #(500.0 / vco_mhz(int'(code), coarse)) vco_clk = ~vco_clk;
            else
                #0.1;
        end
    end

    // ------------------------------------------------------------------------
    // expected results
    // ------------------------------------------------------------------------

    function automatic real true_count(input int value, input bit segments_out);
        return 2.0 * vco_mhz(value, segments_out) * WINDOW * 1.0e-3;
    endfunction

    function automatic real coarse_count();
        return 2.0 * vco_mhz(63, 1'b0) * COARSE_WINDOW * 1.0e-3;
    endfunction

    // A count reads as the floor or the ceiling of its true value, so codes
    // within one edge of the threshold may go either way.
    function automatic int lowest_result(input bit segments_out);
        int result = 0;
        for (int value = 0; value < 64; value++)
            if (true_count(value, segments_out) < THRESHOLD - 1.0) result = value;
        return result;
    endfunction

    function automatic int highest_result(input bit segments_out);
        int result = 0;
        for (int value = 0; value < 64; value++)
            if (true_count(value, segments_out) <= THRESHOLD) result = value;
        return result;
    endfunction

    // coarse results allowed: bit 0 segments in, bit 1 segments out
    function automatic logic [1:0] coarse_allowed();
        if (coarse_count() >= COARSE_KEEP)       return 2'b01;
        if (coarse_count() < COARSE_KEEP - 1.0)  return 2'b10;
        return 2'b11;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int nearest_code(input bit segments_out);
        int result = 0;
        for (int value = 1; value < 64; value++)
            if (magnitude(vco_mhz(value, segments_out) - TARGET_MHZ)
                    < magnitude(vco_mhz(result, segments_out) - TARGET_MHZ))
                result = value;
        return result;
    endfunction

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // ------------------------------------------------------------------------
    // one calibration
    // ------------------------------------------------------------------------

    real enable_time, done_time;
    int  done_cycle, kick_first, kick_cycles;

    initial forever @(posedge done) done_time = $realtime;

    // Reset, then a rising enable phase ns after a clock edge. A VCO delay
    // below zero runs the VCO from the start.
    task automatic calibrate(input real phase, input real vco_delay);
        int cycle = 0;

        rst_n  = 1'b0;
        enable = 1'b0;
        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #(phase);

        enable_time = $realtime;
        done_time   = 0.0;
        vco_start   = vco_delay < 0.0 ? 0.0 : enable_time + vco_delay;
        enable      = 1'b1;

        done_cycle  = 0;
        kick_first  = 0;
        kick_cycles = 0;
        while (done_cycle == 0 && cycle < TIMEOUT) begin
            @(posedge clk);
            cycle++;
            #1;
            if (kick) begin
                if (kick_first == 0) kick_first = cycle;
                kick_cycles++;
            end
            if (done) done_cycle = cycle;
        end
    endtask

    task automatic check_sequence(input string name);
        check(done_cycle == DONE_CYCLE,
              $sformatf("%s: done at cycle %0d, expected %0d", name, done_cycle, DONE_CYCLE));
        check(done_time > enable_time && done_time - enable_time <= DONE_LIMIT,
              $sformatf("%s: done %0.1f ns after enable", name, done_time - enable_time));
        check(kick_first == KICK_CYCLE && kick_cycles == KICK_LENGTH,
              $sformatf("%s: kick from cycle %0d for %0d cycles", name, kick_first, kick_cycles));
    endtask

    // The error flag must be set exactly when the search rails at the top with
    // the segments out or at the bottom with them in.
    task automatic search_case(input string name, input real phase);
        int         low, high;
        logic [1:0] allowed;
        bit         railed;

        allowed = coarse_allowed();
        calibrate(phase, -1.0);
        low    = lowest_result(coarse);
        high   = highest_result(coarse);
        railed = coarse ? code == 6'd63 : code == 6'd0;
        check_sequence(name);
        check(allowed[coarse] == 1'b1,
              $sformatf("%s: coarse %0d at a coarse count of %0.2f", name, coarse, coarse_count()));
        check(error == railed, $sformatf("%s: error %0d with code %0d coarse %0d", name, error, code, coarse));
        check(int'(code) >= low && int'(code) <= high,
              $sformatf("%s: code %0d, expected %0d to %0d", name, code, low, high));
        $display("  %-28s coarse %0d  code %2d  expected %2d..%2d  %7.2f MHz  error %0d  done %0d  %6.1f ns",
                 name, coarse, code, low, high, vco_mhz(int'(code), coarse), error, done_cycle,
                 done_time - enable_time);
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------

    int         late_runs, late_flagged, late_low, late_high;
    real        late_delay;
    real        count_read;
    int         split_read;
    real        frequencies [5] = '{90.0, 150.0, 200.0, 333.3, 450.0};
    real        late_bases [2]  = '{120.0, 150.0};
    real        edge_tops [8]   = '{205.0, 209.0, 210.5, 211.5, 212.0, 213.0, 215.0, 220.0};
    real        phases [6]      = '{0.002, 0.5, 13.0, 20.0, 39.5, 39.998};
    logic [5:0] held_code;
    logic       held_coarse;
    logic [7:0] held_rise, held_fall;

    // A stop of the VCO placed against the window of one bit trial: trial 0
    // is bit 5. Each trial's kick rises 4 cycles (160 ns) before its window.
    task automatic gap_case(input string name, input int trial, input real from_ns, input real to_ns,
                            input bit flagged);
        int low, high;
        fork
            calibrate(6.4, -1.0);
            begin
                repeat (trial + 2) @(posedge kick);
                gap_start = $realtime + 4.0 * CLK_PERIOD + from_ns;
                gap_end   = $realtime + 4.0 * CLK_PERIOD + to_ns;
            end
        join
        low  = lowest_result(coarse);
        high = highest_result(coarse);
        check(done == 1'b1, $sformatf("%s: done not set", name));
        if (flagged)
            check(error == 1'b1, $sformatf("%s: error not set, code %0d", name, code));
        else
            check(error == 1'b0 && int'(code) >= low && int'(code) <= high,
                  $sformatf("%s: error %0d, code %0d, expected %0d to %0d", name, error, code, low, high));
        $display("  %-28s code %2d  expected %2d..%2d  error %0d", name, code, low, high, error);
        gap_start = -1.0;
        gap_end   = -1.0;
    endtask

    // count of the first bit window, after the coarse trial
    task automatic read_first_count();
        fork
            calibrate(9.0, -1.0);
            begin
                repeat (2) @(negedge dut.gate);
                #(CLK_PERIOD - 1.0);
                count_read = real'(dut.count);
                split_read = int'(dut.split);
            end
        join
    endtask

    initial begin
        rst_n  = 1'b0;
        enable = 1'b0;

        // nominal
        vco_kind  = EXPONENTIAL;
        vco_base  = 120.0;
        vco_slope = 2.25;
        search_case("nominal", 7.3);
        // The count resolves one edge (1.56 MHz at the target), so the code
        // next to the nearest one is taken when it lies within that of it.
        check(magnitude(vco_mhz(int'(code), coarse) - TARGET_MHZ)
                  <= magnitude(vco_mhz(nearest_code(coarse), coarse) - TARGET_MHZ) + TARGET_MHZ / 128.0,
              $sformatf("nominal: code %0d is more than one edge worse than the nearest %0d",
                        code, nearest_code(coarse)));
        check(coarse == 1'b0, "nominal: segments taken out");
        $display("done_cycles = %0d", done_cycle);
        $display("done_ns = %0.1f", done_time - enable_time);

        for (int i = 0; i < 8; i++)
            search_case($sformatf("nominal phase %0d", i), 1.0 + 4.9 * i);

        // rails, both flagged
        vco_base = 60.0;
        search_case("slow, rails high", 11.0);
        check(code == 6'd63 && coarse && error, "slow: not railed at 63 with the segments out and error set");

        vco_base = 250.0;
        search_case("fast, rails low", 13.0);
        check(code == 6'd0 && !coarse && error, "fast: not railed at 0 with the segments in and error set");

        // segments kept, and taken out for a slow master
        vco_base = 100.0;
        search_case("segments kept", 6.1);
        check(!coarse && !error, "segments kept: coarse or error set");

        vco_base = 85.0;
        search_case("segments out", 8.2);
        check(coarse && !error, "segments out: coarse clear or error set");

        // a master that barely reaches the target at 111111 with the segments in
        vco_base = 202.0 / 2.25;
        search_case("barely reaching, 202 MHz", 10.4);
        check(coarse && !error, "barely reaching: segments kept or error set");

        // coarse decision either side of threshold plus 3
        foreach (edge_tops[i]) begin
            vco_base = edge_tops[i] / 2.25;
            search_case($sformatf("coarse edge, top %5.1f MHz", edge_tops[i]), 2.3 + 4.7 * i);
        end

        // a flat master above the target: bottom rail with the segments out is no error
        vco_kind = FIXED;
        vco_base = 205.0;
        search_case("flat 205 MHz", 12.5);
        check(coarse && code == 6'd0 && !error, "flat 205 MHz: expected coarse 1, code 0, no error");
        vco_kind = EXPONENTIAL;

        // across the range, 1.3 % steps
        for (int i = 0; i < 24; i++) begin
            vco_base = 90.0 + 4.6 * i;
            search_case($sformatf("range %6.2f MHz", vco_base), 3.0 + 1.3 * i);
        end

        // 1.6 % steps, the largest of the graded string
        vco_kind  = LINEAR;
        vco_slope = 0.016;
        for (int i = 0; i < 10; i++) begin
            vco_base   = 200.0;
            vco_centre = 30.0 + 0.1 * i;
            search_case($sformatf("large steps, centre %4.1f", vco_centre), 5.0 + 3.1 * i);
        end

        // A truncating search would take code 29, 2.4 edges below the target,
        // whenever code 30 reads one edge high.
        vco_centre = 30.0 + 0.4 / 2.048;
        search_case("large steps, rounding", 17.0);
        check(code == 6'd30, "rounding: the code 0.4 edges below target is not taken");

        // asynchronous enable, on both sides of a clock edge
        vco_kind  = EXPONENTIAL;
        vco_base  = 120.0;
        vco_slope = 2.25;
        foreach (phases[i])
            search_case($sformatf("enable %6.3f ns after clk", phases[i]), phases[i]);

        // count of both edges, segments not acting
        vco_kind = FIXED;
        vco_gain = 1.0;
        foreach (frequencies[i]) begin
            vco_base = frequencies[i];
            read_first_count();
            check(split_read >= -2 && split_read <= 2,
                  $sformatf("split at %0.1f MHz: %0d, expected -2 to 2", vco_base, split_read));
            check(magnitude(count_read - true_count(0, 1'b0)) < 1.0,
                  $sformatf("count at %0.1f MHz: %0.0f, expected %0.1f", vco_base, count_read, true_count(0, 1'b0)));
            $display("  count at %6.1f MHz        %4.0f  expected %6.1f", vco_base, count_read, true_count(0, 1'b0));
        end

        // over range, saturates, and rails low with the segments in
        vco_base = 1400.0;
        read_first_count();
        check(count_read == 510.0, $sformatf("1.4 GHz: count %0.0f, expected 510", count_read));
        check(code == 6'd0 && !coarse && error == 1'b1,
              $sformatf("1.4 GHz: code %0d coarse %0d error %0d", code, coarse, error));
        $display("  count at 1400.0 MHz        %4.0f  saturated", count_read);
        vco_gain = 1.18;

        // dead VCO
        vco_kind = DEAD;
        calibrate(21.0, -1.0);
        check_sequence("dead");
        check(error == 1'b1, "dead: error not set");
        check(done == 1'b1, "dead: done not set");
        check(code == 6'd63 && coarse, $sformatf("dead: code %0d coarse %0d, expected 63 and 1", code, coarse));
        $display("  %-28s code %2d  error %0d  done %0d", "dead", code, error, done_cycle);

        // VCO lost between the window of bit 3 and the clear of bit 2, so a
        // clear that waits for VCO edges would leave the last count in place
        vco_kind  = EXPONENTIAL;
        vco_base  = 120.0;
        vco_slope = 2.25;
        fork
            calibrate(7.0, -1.0);
            begin
                repeat (4) @(negedge dut.gate);
                #(30.0);
                vco_stop = $realtime;
            end
        join
        vco_stop = 1.0e12;
        check(done == 1'b1 && error == 1'b1, $sformatf("stopped VCO: done %0d error %0d", done, error));
        $display("  %-28s code %2d  error %0d  done %0d", "VCO stopped before bit 2", code, error, done_cycle);

        // late VCO, from the coarse trial's settle to the last window, with
        // the code above and below the first trial
        vco_kind  = EXPONENTIAL;
        vco_slope = 2.25;
        foreach (late_bases[j]) begin
            vco_base     = late_bases[j];
            late_low     = lowest_result(1'b0);
            late_high    = highest_result(1'b0);
            late_runs    = 0;
            late_flagged = 0;
            for (int i = 0; 9.0 * CLK_PERIOD + 23.7 * i < 90.0 * CLK_PERIOD; i++) begin
                late_delay = 9.0 * CLK_PERIOD + 23.7 * i;
                calibrate(15.0, late_delay);
                late_runs++;
                late_flagged += int'(error);
                check(done == 1'b1, $sformatf("late %0.1f ns: done not set", late_delay));
                check(error == 1'b1 || (!coarse && int'(code) >= late_low && int'(code) <= late_high),
                      $sformatf("late %0.1f ns: code %0d coarse %0d without error, expected %0d to %0d",
                                late_delay, code, coarse, late_low, late_high));
            end
            $display("  late VCO, %5.1f MHz base     %0d runs, %0d flagged, the rest code %0d..%0d",
                     vco_base, late_runs, late_flagged, late_low, late_high);
        end

        // A stop that overlaps the start or the end of a window loses edges
        // from the first or the last two cycles and sets error. One that ends
        // before the window opens costs nothing.
        vco_kind  = EXPONENTIAL;
        vco_base  = 120.0;
        vco_slope = 2.25;
        gap_case("stop over a window's start", 0, -20.0, 10.0, 1'b1);
        gap_case("stop into bit 2's window", 3, -60.0, 30.0, 1'b1);
        gap_case("stop over a window's end", 1, 300.0, 340.0, 1'b1);
        gap_case("stop before the window", 0, -100.0, -40.0, 1'b0);
        gap_case("stop before bit 2's window", 3, -120.0, -30.0, 1'b0);

        // held after done
        vco_base = 120.0;
        calibrate(3.0, -1.0);
        held_code   = code;
        held_coarse = coarse;
        held_rise   = dut.rise_count;
        held_fall   = dut.fall_count;
        vco_base    = 300.0;
        repeat (3) begin
            #(500.0) enable = 1'b0;
            #(500.0) enable = 1'b1;
        end
        check(done && !error && code == held_code && coarse == held_coarse, "after done: code or flags moved");
        check(dut.rise_count == held_rise && dut.fall_count == held_fall,
              "after done: counters moved");

        // no start without an enable edge
        vco_base = 120.0;
        rst_n  = 1'b0;
        enable = 1'b0;
        #(100.0) rst_n = 1'b1;
        #(4000.0);
        check(!done && !kick && !error && !coarse && code == 6'b100000, "idle: outputs moved without enable");

        // reset in the middle of a search
        fork
            calibrate(5.0, -1.0);
            begin
                #(2000.0);
                rst_n = 1'b0;
                #(1.0);
                check(!done && !kick && !error && !coarse && code == 6'b100000,
                      $sformatf("reset mid-search: code %0d coarse %0d done %0d error %0d kick %0d",
                                code, coarse, done, error, kick));
                #(50.0);
            end
        join_any
        disable fork;

        search_case("after reset", 9.0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
