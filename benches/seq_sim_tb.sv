`timescale 1ns/1ps

module seq_sim_tb;

    localparam real PERIOD      = 5.0;      // 200 MHz
    localparam real TPULL_DELAY = 0.2;      // kit buffer to the pixel
    localparam real PULSE_DELAY = 0.1;      // down-shifter and bridge
    localparam int  BURST_LIMIT = 2000;     // clock cycles a burst may take
    localparam real WATCHDOG    = 100000.0; // the whole run, ns

    logic       clk = 1'b0, rst_n, test = 1'b0;
    logic       tpull, pass, done;
    logic [4:0] count;

    // pixels: typical times, and the longest dead time (IBDT = 1 uA)
    logic en = 1'b0, photon = 1'b0;
    logic pixel_tpull = 1'b0, slow_pixel = 1'b0, extra = 1'b0;
    logic typical_pulse, slow_pulse, typical_armed, slow_armed;
    int   typical_events, slow_events;
    real  typical_cross, typical_start, slow_cross, slow_start;

    lamqr_model typical (
        .en, .photon, .tpull(pixel_tpull & ~slow_pixel), .pulse(typical_pulse), .armed(typical_armed),
        .events(typical_events), .t_cross(typical_cross), .t_start(typical_start)
    );

    lamqr_model #(.T_DEAD(60.0)) slow (
        .en, .photon, .tpull(pixel_tpull & slow_pixel), .pulse(slow_pulse), .armed(slow_armed),
        .events(slow_events), .t_cross(slow_cross), .t_start(slow_start)
    );

    wire pixel_pulse = slow_pixel ? slow_pulse : typical_pulse;
    wire sequencer_pulse;
    assign #PULSE_DELAY sequencer_pulse = pixel_pulse | extra;

    lamqr_seq sequencer (
        .clk, .rst_n, .test, .pulse(sequencer_pulse), .tpull, .pass, .done, .count
    );

    always #(PERIOD / 2) clk = ~clk;

    int    failures = 0;
    string phase = "time zero";
    string unknown_phase = "";
    bit    watching = 1'b0;

    task automatic fail(input string label, input string message);
        failures++;
        $display("FAIL %s: %s", label, message);
    endtask

    // one failure for each phase with an unknown output, at its first sight; each output is
    // tested on its own, because Icarus 13 gives $isunknown of a concatenation as 1 even when known
    task automatic check_known(input string moment);
        if (($isunknown(tpull) || $isunknown(pass) || $isunknown(done) || $isunknown(count))
            && unknown_phase != phase) begin
            unknown_phase = phase;
            fail(phase, $sformatf("unknown output at %s: tpull %b, pass %b, done %b, count %b (%0.3f ns)",
                                  moment, tpull, pass, done, count, $realtime));
        end
    endtask

    function automatic string off_reset_values;
        if (tpull !== 1'b0 || pass !== 1'b0 || done !== 1'b0 || count !== 5'd0)
            return $sformatf("not at reset values: tpull %b, pass %b, done %b, count %b (%0.3f ns)",
                             tpull, pass, done, count, $realtime);
        return "";
    endfunction

    task automatic check_reset_values(input string label);
        string found;
        found = off_reset_values();
        if (found != "") fail(label, found);
    endtask

    // the reset values on each of the next `number` clock edges, one failure at the first miss
    task automatic hold_reset_values(input string label, input int number);
        string found = "";
        repeat (number) begin
            @(posedge clk);
            if (found == "") found = off_reset_values();
        end
        if (found != "") fail(label, found);
    endtask

    always @(posedge clk) if (watching) check_known("a clock edge");
    always @(tpull, pass, done, count) if (watching) check_known("an output change");
    always @(rst_n) if (watching) check_known("a reset edge");

    // tpull buffer; a missing-pull pixel never sees pull number `swallow`
    int pull_number = 0;
    int swallow = 0;
    always @(tpull) begin
        if (tpull === 1'b1) pull_number++;
        pixel_tpull <= #TPULL_DELAY (tpull === 1'b1 && pull_number != swallow);
    end

    // an extra pulse, extra_gap after the pixel's pulse for pull number extra_after ends
    int  extra_after = 0;
    real extra_gap = 2.0, extra_width = 1.0;
    always @(negedge pixel_pulse)
        if (extra_after != 0 && pull_number == extra_after) begin
            #(extra_gap) extra = 1'b1;
            #(extra_width) extra = 1'b0;
        end

    task automatic cycles(input int number);
        repeat (number) @(posedge clk);
    endtask

    // a TEST pulse away from the clock edges
    task automatic start_burst;
        @(posedge clk) #1.7 test = 1'b1;
        #20 test = 1'b0;
    endtask

    task automatic burst(input string label, input int want_count, input bit want_pass,
                         input int want_pulls);
        int         events_before, pulls, given, taken;
        logic [4:0] latched_count;
        logic       latched_pass;
        bit         started, finished;
        phase = label;
        pull_number = 0;
        events_before = slow_pixel ? slow_events : typical_events;
        start_burst();

        started = 1'b0;
        for (int i = 0; i < 10 && !started; i++) begin
            if (done === 1'b0) started = 1'b1;
            else @(posedge clk);
        end
        if (!started) fail(label, "done did not fall after the TEST edge");

        finished = 1'b0;
        for (int i = 0; i < BURST_LIMIT && !finished; i++) begin
            @(posedge clk);
            if (done === 1'b1) finished = 1'b1;
        end
        if (!finished) begin
            fail(label, $sformatf("no done within %0d clock cycles", BURST_LIMIT));
            return;
        end

        $display("%s: count %0d, pass %b, done %b, pulls %0d", label, count, pass, done, pull_number);
        if (count !== want_count) fail(label, $sformatf("count %0d, expected %0d", count, want_count));
        if (pass !== want_pass) fail(label, $sformatf("pass %b, expected %b", pass, want_pass));
        if (pull_number != want_pulls)
            fail(label, $sformatf("%0d pulls, expected %0d", pull_number, want_pulls));

        // the result holds, with no further pull, until the next burst
        latched_count = count;
        latched_pass = pass;
        pulls = pull_number;
        cycles(40);
        if (count !== latched_count || pass !== latched_pass || done !== 1'b1 || tpull !== 1'b0)
            fail(label, "the latched result did not hold");
        if (pull_number != pulls) fail(label, "a pull after the burst ended");

        // the pixel fired on every pull it was given
        given = pulls - (swallow != 0 && swallow <= pulls);
        taken = (slow_pixel ? slow_events : typical_events) - events_before;
        if (taken != given) fail(label, $sformatf("the pixel fired %0d times on %0d pulls", taken, given));
    endtask

    initial begin : watchdog
        #(WATCHDOG);
        fail("watchdog", "the run did not end");
        $display("failures = %0d", failures);
        $finish;
    end

    int pulls_at_reset;

    initial begin
        // reset at time zero, once every process waits on its events
        #0 rst_n = 1'b0;
        #0.001;
        check_known("time zero");
        check_reset_values("time zero");
        watching = 1'b1;
        phase = "first reset";
        #11.3 rst_n = 1'b1;
        check_reset_values("first reset");
        #5 en = 1'b1;
        cycles(10);

        burst("typical", 16, 1'b1, 16);

        swallow = 7;
        burst("missed pull", 6, 1'b0, 7);
        swallow = 0;

        extra_after = 5;
        extra_width = 6.0;
        burst("extra pulse", 17, 1'b0, 16);

        extra_after = 16;
        extra_width = 1.0;
        burst("short extra pulse", 17, 1'b0, 16);
        extra_after = 0;

        slow_pixel = 1'b1;
        burst("long dead time", 16, 1'b1, 16);
        slow_pixel = 1'b0;

        // PULSE held high, as with IBDT open: one pull times out, done with pass low
        extra = 1'b1;
        burst("pulse held high", 0, 1'b0, 1);
        extra = 1'b0;
        cycles(10);

        // reset in the middle of a burst, while the eighth pull is high
        phase = "reset in a burst";
        pull_number = 0;
        start_burst();
        for (int i = 0; i < BURST_LIMIT && !(pull_number == 8 && tpull === 1'b1) && done !== 1'b1; i++)
            @(posedge clk);
        if (pull_number != 8 || tpull !== 1'b1) fail(phase, "the burst never reached its eighth pull");
        #3 rst_n = 1'b0;
        #0.001 check_reset_values("reset asserted");
        hold_reset_values("reset held", 4);
        #1.2 rst_n = 1'b1;
        check_reset_values("reset released");
        #0.001 check_reset_values("just after reset release");
        phase = "after reset";
        pulls_at_reset = pull_number;
        hold_reset_values("after reset", 40);
        if (pull_number != pulls_at_reset) fail("after reset", "a pull without a TEST edge");

        burst("burst after reset", 16, 1'b1, 16);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
