// ----------------------------------------------------------------------------
// logic_bench_tb.sv : self-checking search testbench with a behavioural VCO
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench_tb;

    localparam real CLK_PERIOD   = 40.0;
    localparam real WINDOW       = 400.0;   // ns
    localparam real TARGET_MHZ   = 200.0;
    localparam real THRESHOLD    = 162.0;   // TARGET_COUNT + ROUND_OFFSET
    localparam int  DONE_CYCLE   = 97;
    localparam int  KICK_CYCLE   = 3;
    localparam int  KICK_LENGTH  = 2 + 5 * 2;   // start kick, then two cycles opening each later trial
    localparam int  TIMEOUT      = 200;

    // ------------------------------------------------------------------------
    // DUT and clock
    // ------------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       vco_clk;
    logic [5:0] code;
    logic       done, error, kick;

    frost_search dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .vco_clk (vco_clk),
        .code    (code),
        .done    (done),
        .error   (error),
        .kick    (kick)
    );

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

    function automatic real vco_mhz(input int value);
        case (vco_kind)
            EXPONENTIAL: return vco_base * (vco_slope ** (real'(value) / 63.0));
            LINEAR:      return vco_base * (1.0 + vco_slope * (real'(value) - vco_centre));
            FIXED:       return vco_base;
            default:     return 0.0;
        endcase
    endfunction

    // The odd start keeps VCO edges off the clock grid.
    initial begin
        vco_clk = 1'b0;
        #0.037;
        forever begin
            if (vco_kind != DEAD && $realtime >= vco_start && $realtime < vco_stop)
                #(500.0 / vco_mhz(int'(code))) vco_clk = ~vco_clk;
            else
                #0.1;
        end
    end

    // ------------------------------------------------------------------------
    // expected results
    // ------------------------------------------------------------------------

    function automatic real true_count(input int value);
        return 2.0 * vco_mhz(value) * WINDOW * 1.0e-3;
    endfunction

    // A count reads as the floor or the ceiling of its true value, so codes
    // within one edge of the threshold may go either way.
    function automatic int lowest_result();
        int result = 0;
        for (int value = 0; value < 64; value++)
            if (true_count(value) < THRESHOLD - 1.0) result = value;
        return result;
    endfunction

    function automatic int highest_result();
        int result = 0;
        for (int value = 0; value < 64; value++)
            if (true_count(value) <= THRESHOLD) result = value;
        return result;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int nearest_code();
        int result = 0;
        for (int value = 1; value < 64; value++)
            if (magnitude(vco_mhz(value) - TARGET_MHZ) < magnitude(vco_mhz(result) - TARGET_MHZ))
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

    real enable_time;
    int  done_cycle, kick_first, kick_cycles;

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
        check(kick_first == KICK_CYCLE && kick_cycles == KICK_LENGTH,
              $sformatf("%s: kick from cycle %0d for %0d cycles", name, kick_first, kick_cycles));
    endtask

    task automatic search_case(input string name, input real phase);
        int low, high;

        low  = lowest_result();
        high = highest_result();
        calibrate(phase, -1.0);
        check_sequence(name);
        check(error == 1'b0, $sformatf("%s: error set", name));
        check(int'(code) >= low && int'(code) <= high,
              $sformatf("%s: code %0d, expected %0d to %0d", name, code, low, high));
        $display("  %-28s code %2d  expected %2d..%2d  %7.2f MHz  error %0d  done %0d",
                 name, code, low, high, vco_mhz(int'(code)), error, done_cycle);
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------

    int         late_runs, late_flagged, late_low, late_high;
    real        late_delay;
    real        count_read;
    real        frequencies [5] = '{90.0, 150.0, 200.0, 333.3, 450.0};
    real        late_bases [2]  = '{120.0, 150.0};
    logic [5:0] held_code;
    logic [8:0] held_rise, held_fall;

    task automatic read_first_count();
        fork
            calibrate(9.0, -1.0);
            begin
                @(negedge dut.gate);
                #(CLK_PERIOD - 1.0);
                count_read = real'(dut.count);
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
        check(int'(code) == nearest_code(),
              $sformatf("nominal: code %0d is not the nearest %0d", code, nearest_code()));
        $display("done_cycles = %0d", done_cycle);

        for (int i = 0; i < 8; i++)
            search_case($sformatf("nominal phase %0d", i), 1.0 + 4.9 * i);

        // rails
        vco_base = 60.0;
        search_case("slow, rails high", 11.0);
        check(code == 6'd63, "slow: code is not 63");

        vco_base = 250.0;
        search_case("fast, rails low", 13.0);
        check(code == 6'd0, "fast: code is not 0");

        // across the range, 1.3 % steps
        for (int i = 0; i < 24; i++) begin
            vco_base = 90.0 + 4.6 * i;
            search_case($sformatf("range %6.2f MHz", vco_base), 3.0 + 1.3 * i);
        end

        // 2.6 % steps, where rounding and truncating differ
        vco_kind  = LINEAR;
        vco_slope = 0.026;
        for (int i = 0; i < 10; i++) begin
            vco_base   = 200.0;
            vco_centre = 30.0 + 0.1 * i;
            search_case($sformatf("coarse steps, centre %4.1f", vco_centre), 5.0 + 3.1 * i);
        end
        vco_centre = 30.0 - 0.4 / 4.16;
        search_case("coarse steps, rounding", 17.0);
        check(code == 6'd30, "rounding: the code 0.4 edges above target is not taken");

        // count of both edges
        vco_kind = FIXED;
        foreach (frequencies[i]) begin
            vco_base = frequencies[i];
            read_first_count();
            check(magnitude(count_read - true_count(0)) <= 1.0,
                  $sformatf("count at %0.1f MHz: %0.0f, expected %0.1f", vco_base, count_read, true_count(0)));
            $display("  count at %6.1f MHz        %4.0f  expected %6.1f", vco_base, count_read, true_count(0));
        end

        // over range, saturates
        vco_base = 1400.0;
        read_first_count();
        check(count_read == 1022.0, $sformatf("1.4 GHz: count %0.0f, expected 1022", count_read));
        check(code == 6'd0 && error == 1'b0, $sformatf("1.4 GHz: code %0d error %0d", code, error));
        $display("  count at 1400.0 MHz        %4.0f  saturated", count_read);

        // dead VCO
        vco_kind = DEAD;
        calibrate(21.0, -1.0);
        check_sequence("dead");
        check(error == 1'b1, "dead: error not set");
        check(done == 1'b1, "dead: done not set");
        check(code == 6'd63, $sformatf("dead: code %0d, expected 63", code));
        $display("  %-28s code %2d  error %0d  done %0d", "dead", code, error, done_cycle);

        // VCO lost between the window of bit 3 and the clear of bit 2, so a
        // clear that waits for VCO edges would leave the last count in place
        vco_kind  = EXPONENTIAL;
        vco_base  = 120.0;
        vco_slope = 2.25;
        fork
            calibrate(7.0, -1.0);
            begin
                repeat (3) @(negedge dut.gate);
                #(30.0);
                vco_stop = $realtime;
            end
        join
        vco_stop = 1.0e12;
        check(done == 1'b1 && error == 1'b1, $sformatf("stopped VCO: done %0d error %0d", done, error));
        $display("  %-28s code %2d  error %0d  done %0d", "VCO stopped before bit 2", code, error, done_cycle);

        // late VCO, from the end of the start wait to the last window, with
        // the code above and below the first trial
        vco_kind  = EXPONENTIAL;
        vco_slope = 2.25;
        foreach (late_bases[j]) begin
            vco_base     = late_bases[j];
            late_low     = lowest_result();
            late_high    = highest_result();
            late_runs    = 0;
            late_flagged = 0;
            for (int i = 0; 11.0 * CLK_PERIOD + 23.7 * i < 92.0 * CLK_PERIOD; i++) begin
                late_delay = 11.0 * CLK_PERIOD + 23.7 * i;
                calibrate(15.0, late_delay);
                late_runs++;
                late_flagged += int'(error);
                check(done == 1'b1, $sformatf("late %0.1f ns: done not set", late_delay));
                check(error == 1'b1 || (int'(code) >= late_low && int'(code) <= late_high),
                      $sformatf("late %0.1f ns: code %0d without error, expected %0d to %0d",
                                late_delay, code, late_low, late_high));
            end
            $display("  late VCO, %5.1f MHz base     %0d runs, %0d flagged, the rest code %0d..%0d",
                     vco_base, late_runs, late_flagged, late_low, late_high);
        end

        // held after done
        vco_base = 120.0;
        calibrate(3.0, -1.0);
        held_code = code;
        held_rise = dut.rise_count;
        held_fall = dut.fall_count;
        vco_base  = 300.0;
        repeat (3) begin
            #(500.0) enable = 1'b0;
            #(500.0) enable = 1'b1;
        end
        check(done && !error && code == held_code, "after done: code or flags moved");
        check(dut.rise_count == held_rise && dut.fall_count == held_fall,
              "after done: counters moved");

        // no start without an enable edge
        vco_base = 120.0;
        rst_n  = 1'b0;
        enable = 1'b0;
        #(100.0) rst_n = 1'b1;
        #(4000.0);
        check(!done && !kick && !error && code == 6'b100000, "idle: outputs moved without enable");

        // reset in the middle of a search
        fork
            calibrate(5.0, -1.0);
            begin
                #(2000.0);
                rst_n = 1'b0;
                #(1.0);
                check(!done && !kick && !error && code == 6'b100000,
                      $sformatf("reset mid-search: code %0d done %0d error %0d kick %0d",
                                code, done, error, kick));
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
