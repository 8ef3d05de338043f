// Self-checking testbench of clamp_selftest around the clamp's real-number model.
// One case a run, chosen by +case=NAME. The model reads its parameters from +clamp_params=FILE.

`timescale 1ns / 1ps

module clamp_selftest_tb;

    localparam real CYCLE = 1000.0;
    localparam real SUPPLY_V = 3.3;
    localparam real SUPPLY_OHM = 0.5;
    localparam real LOGIC_V = 1.8;
    localparam real RAIL_STEP = 5.0;
    localparam int RAIL_STEPS = 200_000;

    // budgets in cycles of the 1 MHz clock
    localparam int START_CYCLES = 5;     // start pin to test
    localparam int STATUS_CYCLES = 2;    // status within 2 us of test
    localparam int HOLD_CYCLES = 4;      // status seen high for 4 cycles
    localparam int RELEASE_CYCLES = 16;  // release within 16 us of test dropping
    localparam int FALL_CYCLES = 20;     // the sequencer's wait for the release
    localparam int SYNC_CYCLES = 2;      // status synchroniser
    localparam int QUIET_CYCLES = 3;     // status seen low this long before pass
    localparam int RUN_CYCLES = 60;
    localparam int HELD_CYCLES = 30;

    localparam real TEST_CURRENT = 20e-3;
    localparam real IDLE_CURRENT = 1e-3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic test, busy, done, pass;

    real supply = SUPPLY_V;
    real vccd = LOGIC_V;
    real vdd = 0.0;
    real current;
    logic clamp_status;

    // broken-clamp stimuli
    logic hold_test_low = 1'b0;
    logic hold_test_high = 1'b0;
    logic test_latched = 1'b0;
    logic status_override = 1'b0;
    logic status_forced = 1'b0;
    logic refire = 1'b0;

    wire clamp_test = !hold_test_low && (test || (hold_test_high && test_latched) || refire);
    wire status = status_override ? status_forced : clamp_status;

    clamp_selftest dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .status(status),
        .test  (test),
        .busy  (busy),
        .done  (done),
        .pass  (pass)
    );

    esd_clamp_model clamp (
        .vdd    (vdd),
        .vccd   (vccd),
        .test   (clamp_test),
        .current(current),
        .status (clamp_status)
    );

    always #(CYCLE / 2) clk = !clk;

    always @(posedge test) if (hold_test_high) test_latched = 1'b1;

    // rail through the supply resistance
    real peak_current = 0.0;
    bit rail_outside = 1'b0;
    initial begin
        for (int step = 0; step < RAIL_STEPS; step++) begin
            vdd = supply - SUPPLY_OHM * current;
            if (current > peak_current) peak_current = current;
            if (vdd < -0.01 || vdd > supply + 0.01 || current < -1e-6 || current != current)
                rail_outside = 1'b1;
            #(RAIL_STEP);
        end
    end

    // record of one run
    int test_rises, test_falls, busy_rises, busy_falls, done_rises, done_falls;
    int status_rises, status_falls;
    realtime t_start, t_test_rise, t_test_fall, t_busy_rise, t_busy_fall, t_done;
    realtime t_status_rise, t_status_fall;
    bit pass_without_done;

    always @(posedge test) begin test_rises++; t_test_rise = $realtime; end
    always @(negedge test) begin test_falls++; t_test_fall = $realtime; end
    always @(posedge busy) begin busy_rises++; t_busy_rise = $realtime; end
    always @(negedge busy) begin busy_falls++; t_busy_fall = $realtime; end
    always @(posedge done) begin done_rises++; t_done = $realtime; end
    always @(negedge done) done_falls++;
    always @(posedge status) begin
        if (status_rises == 0) t_status_rise = $realtime;
        status_rises++;
    end
    always @(negedge status) begin status_falls++; t_status_fall = $realtime; end
    always @(negedge clk) if (pass === 1'b1 && done !== 1'b1) pass_without_done = 1'b1;

    string case_name;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) $display("FAIL: %s: %s (at %.3f us)", case_name, what, $realtime / 1000.0);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic clear_record();
        test_rises = 0; test_falls = 0; busy_rises = 0; busy_falls = 0;
        done_rises = 0; done_falls = 0; status_rises = 0; status_falls = 0;
        t_start = 0; t_test_rise = 0; t_test_fall = 0; t_busy_rise = 0; t_busy_fall = 0;
        t_done = 0; t_status_rise = 0; t_status_fall = 0;
        pass_without_done = 1'b0;
        peak_current = 0.0;
    endtask

    // edges are placed mid-cycle, as from the tester
    realtime t_pin;

    task automatic pulse_start_pin();
        @(negedge clk);
        start = 1'b1;
        t_pin = $realtime;
        cycles(2);
        start = 1'b0;
    endtask

    task automatic pulse_start();
        pulse_start_pin();
        t_start = t_pin;
    endtask

    task automatic power_up();
        cycles(5);
        rst_n = 1'b1;
        cycles(5);
        clear_record();
    endtask

    task automatic await_done(output bit seen);
        seen = 1'b0;
        for (int count = 0; count < RUN_CYCLES && !seen; count++) begin
            @(negedge clk);
            if (done === 1'b1) seen = 1'b1;
        end
    endtask

    task automatic run(output bit seen);
        clear_record();
        pulse_start();
        await_done(seen);
    endtask

    function automatic real in_cycles(input realtime span);
        return span / CYCLE;
    endfunction

    // what every finished run must show
    task automatic check_verdict(input bit seen, input bit expect_pass, input int expect_test_pulses);
        check(seen, $sformatf("done rose within %0d cycles of start", RUN_CYCLES));
        check(pass === expect_pass, $sformatf("pass is %b at done, expected %b", pass, expect_pass));
        check(busy === 1'b0, $sformatf("busy is %b at done, expected 0", busy));
        check(test === 1'b0, $sformatf("test is %b at done, expected 0", test));
        check(done_rises == 1, $sformatf("done rose %0d times in one run", done_rises));
        check(busy_rises == 1 && busy_falls == 1,
              $sformatf("busy rose %0d and fell %0d times in one run", busy_rises, busy_falls));
        check(t_busy_fall == t_done, "busy fell on the edge where done rose");
        check(!pass_without_done, "pass was high while done was low");
        check(test_rises == expect_test_pulses && test_falls == expect_test_pulses,
              $sformatf("test rose %0d and fell %0d times, expected %0d", test_rises, test_falls,
                        expect_test_pulses));
        if (expect_test_pulses > 0) begin
            check(in_cycles(t_test_rise - t_start) <= START_CYCLES,
                  $sformatf("test rose %.2f cycles after start, budget %0d", in_cycles(t_test_rise - t_start),
                            START_CYCLES));
            check(t_busy_rise <= t_test_rise, "busy was up by the time test rose");
        end
        check(!rail_outside, "rail left the range from 0 V to the supply");
    endtask

    // the verdict must stay put until the next start or reset
    task automatic check_held(input int count);
        logic [3:0] verdict;
        int changes;
        verdict = {test, busy, done, pass};
        changes = 0;
        repeat (count) begin
            @(negedge clk);
            if ({test, busy, done, pass} !== verdict) changes++;
        end
        check(changes == 0, $sformatf("test, busy, done, pass moved in %0d of %0d cycles after done", changes,
                                      count));
    endtask

    // a good clamp: status rises, is held, and falls after test drops
    task automatic check_good_run(input bit seen);
        check_verdict(seen, 1'b1, 1);
        check(status_rises == 1 && status_falls == 1,
              $sformatf("status of a good clamp rose %0d and fell %0d times, the transistors give one each",
                        status_rises, status_falls));
        check(peak_current >= TEST_CURRENT, $sformatf("clamp drew %.1f mA in test mode, at least %.0f expected",
                                                      peak_current * 1e3, TEST_CURRENT * 1e3));
        check(in_cycles(t_test_fall - t_status_rise) >= HOLD_CYCLES + SYNC_CYCLES,
              $sformatf("test held %.2f cycles after status rose, at least %0d expected",
                        in_cycles(t_test_fall - t_status_rise), HOLD_CYCLES + SYNC_CYCLES));
        check(t_done > t_status_fall && in_cycles(t_done - t_status_fall) <= SYNC_CYCLES + QUIET_CYCLES + 1,
              $sformatf("done came %.2f cycles after status fell", in_cycles(t_done - t_status_fall)));
        check(in_cycles(t_done - t_status_fall) >= QUIET_CYCLES,
              $sformatf("pass given %.2f cycles after status fell, before it had stayed low %0d cycles",
                        in_cycles(t_done - t_status_fall), QUIET_CYCLES));
    endtask

    // status never rises: test must give it its budget, then drop
    task automatic check_rise_timeout(input bit seen, input bit quiet_clamp);
        check_verdict(seen, 1'b0, 1);
        check(status_rises == 0, $sformatf("status rose %0d times from a clamp that cannot trip it", status_rises));
        if (quiet_clamp)
            check(peak_current < IDLE_CURRENT, $sformatf("clamp drew %.3f mA with the trigger blocked",
                                                         peak_current * 1e3));
        check(in_cycles(t_test_fall - t_test_rise) >= STATUS_CYCLES,
              $sformatf("test dropped %.2f cycles after it rose, inside the status budget",
                        in_cycles(t_test_fall - t_test_rise)));
        check(in_cycles(t_test_fall - t_test_rise) <= STATUS_CYCLES + HOLD_CYCLES + SYNC_CYCLES,
              $sformatf("test held %.2f cycles with no status", in_cycles(t_test_fall - t_test_rise)));
        check(in_cycles(t_done - t_test_fall) <= SYNC_CYCLES,
              $sformatf("done came %.2f cycles after test dropped", in_cycles(t_done - t_test_fall)));
    endtask

    task automatic await_test(input logic level, output bit seen);
        seen = 1'b0;
        for (int count = 0; count < RUN_CYCLES && !seen; count++) begin
            @(negedge clk);
            if (test === level) seen = 1'b1;
        end
    endtask

    task automatic toggle_status(input int pulses, input real high_ns, input real low_ns);
        status_override = 1'b1;
        repeat (pulses) begin
            status_forced = 1'b1;
            #(high_ns);
            status_forced = 1'b0;
            #(low_ns);
        end
        status_override = 1'b0;
    endtask

    // A release that never settles: fail once the release budget has run out, and not before. The
    // extra cycles cover a status that is low at the timeout and must rise again to be failed.
    task automatic check_release_timeout(input int extra_cycles);
        check(in_cycles(t_done - t_test_fall) >= RELEASE_CYCLES,
              $sformatf("fail given %.2f cycles after test dropped, inside the %0d cycle release budget",
                        in_cycles(t_done - t_test_fall), RELEASE_CYCLES));
        check(in_cycles(t_done - t_test_fall) <= FALL_CYCLES + SYNC_CYCLES + extra_cycles,
              $sformatf("fail given only %.2f cycles after test dropped", in_cycles(t_done - t_test_fall)));
        check_held(HELD_CYCLES);
    endtask

    task automatic case_good();
        bit seen;
        run(seen);
        check_good_run(seen);
        check_held(HELD_CYCLES);
    endtask

    // a broken level shifter: the clamp never sees test
    task automatic case_no_conduct();
        bit seen;
        hold_test_low = 1'b1;
        run(seen);
        check_rise_timeout(seen, 1'b1);
        check_held(HELD_CYCLES);
    endtask

    // the clamp keeps conducting after the sequencer drops test
    task automatic case_no_release();
        bit seen;
        hold_test_high = 1'b1;
        run(seen);
        check_verdict(seen, 1'b0, 1);
        check(status === 1'b1, "status fell although the clamp was held on");
        check(in_cycles(t_test_fall - t_status_rise) >= HOLD_CYCLES + SYNC_CYCLES,
              $sformatf("test held %.2f cycles after status rose", in_cycles(t_test_fall - t_status_rise)));
        check_release_timeout(1);
    endtask

    // Status bounces around its fall, as a release that re-triggers the detector for a moment would
    // make it. It ends low within the budget, so the verdict is pass, and more bouncing after done
    // must not move it.
    task automatic case_chatter();
        bit seen, dropped;
        clear_record();
        fork
            begin
                pulse_start();
                await_done(seen);
            end
            begin
                await_test(1'b1, dropped);
                await_test(1'b0, dropped);
                #300;
                toggle_status(2, 250, 350);
                for (int step = 0; step < 100 && clamp_status !== 1'b0; step++) #(CYCLE / 10);
                toggle_status(4, 300, 400);
            end
        join
        check_verdict(seen, 1'b1, 1);
        check(status_falls >= 3, $sformatf("only %0d status falls seen, the bounce did not happen", status_falls));
        check(in_cycles(t_done - t_test_fall) <= FALL_CYCLES + SYNC_CYCLES + 1,
              $sformatf("pass given %.2f cycles after test dropped", in_cycles(t_done - t_test_fall)));
        fork
            check_held(HELD_CYCLES);
            toggle_status(8, 700, 900);
        join
    endtask

    // status lost during the hold, as from a clamp that lets go early: fail at once
    task automatic case_status_drops();
        bit seen, rose;
        clear_record();
        fork
            begin
                pulse_start();
                await_done(seen);
            end
            begin
                for (int step = 0; step < 10 * RUN_CYCLES && status !== 1'b1; step++) #(CYCLE / 10);
                rose = (status === 1'b1);
                cycles(SYNC_CYCLES + 1);
                status_override = 1'b1;
                status_forced = 1'b0;
            end
        join
        check(rose, "status never rose from a good clamp");
        check_verdict(seen, 1'b0, 1);
        check(in_cycles(t_test_fall - t_status_fall) <= SYNC_CYCLES + 2,
              $sformatf("test dropped %.2f cycles after status fell in the hold",
                        in_cycles(t_test_fall - t_status_fall)));
        check(in_cycles(t_done - t_status_fall) <= SYNC_CYCLES + 2,
              $sformatf("fail given %.2f cycles after status fell in the hold", in_cycles(t_done - t_status_fall)));
        check_held(HELD_CYCLES);
    endtask

    // A clamp whose release fires the detector again, as one without its re-fire guard would: status
    // falls, stays low for a little over a cycle, and rises again for the hold, again and again.
    // The sequencer must fail it once the release budget has run out.
    task automatic case_refire();
        bit seen, dropped;
        clear_record();
        fork
            begin
                pulse_start();
                await_done(seen);
            end
            begin
                await_test(1'b1, dropped);
                await_test(1'b0, dropped);
                for (int fire = 0; fire < RUN_CYCLES && done !== 1'b1; fire++) begin
                    for (int step = 0; step < 100 && clamp_status !== 1'b0; step++) #(CYCLE / 10);
                    #(1.2 * CYCLE);
                    if (done === 1'b1) break;
                    refire = 1'b1;
                    #(2.0 * CYCLE);
                    refire = 1'b0;
                end
            end
        join
        check_verdict(seen, 1'b0, 1);
        check(status_rises >= 2, $sformatf("status rose only %0d times, the re-fire did not happen", status_rises));
        check_release_timeout(4);
    endtask

    // a start held high starts one run only
    task automatic case_start_held();
        bit seen;
        clear_record();
        @(negedge clk);
        start = 1'b1;
        t_start = $realtime;
        await_done(seen);
        check_good_run(seen);
        check_held(HELD_CYCLES);
        start = 1'b0;
        check_held(HELD_CYCLES);
        check(test_rises == 1, $sformatf("test rose %0d times for one held start", test_rises));
    endtask

    // Starts while busy are ignored. The start synchroniser takes two to three cycles, so the
    // FALL state is reached with the clamp held on, where it lasts the whole release budget.
    task automatic case_start_while_busy();
        bit seen, stepped;
        clear_record();
        fork
            begin
                pulse_start();
                await_done(seen);
            end
            begin
                await_test(1'b1, stepped);
                pulse_start_pin();
                cycles(2);
                pulse_start_pin();
            end
        join
        check_good_run(seen);
        check_held(HELD_CYCLES);

        hold_test_high = 1'b1;
        clear_record();
        fork
            begin
                pulse_start();
                await_done(seen);
            end
            begin
                await_test(1'b1, stepped);
                await_test(1'b0, stepped);
                cycles(2);
                pulse_start_pin();
                cycles(6);
                pulse_start_pin();
            end
        join
        check_verdict(seen, 1'b0, 1);
        check(in_cycles(t_done - t_test_fall) >= RELEASE_CYCLES,
              $sformatf("fail given %.2f cycles after test dropped", in_cycles(t_done - t_test_fall)));
        check_held(HELD_CYCLES);
    endtask

    // With the rail absent the status sense is held low, so the sequencer must fail the clamp.
    task automatic case_vdd_absent();
        bit seen;
        run(seen);
        check_rise_timeout(seen, 1'b1);
        check_held(HELD_CYCLES);
    endtask

    // Logic supply absent. The model blocks the trigger and holds status low, as the level shifter and
    // the status output stage do with vccd at 0 V. It cannot show the sequencer itself unpowered, since
    // the RTL runs as if vccd were up, nor a vccd that is ramping.
    task automatic case_vccd_absent();
        bit seen;
        run(seen);
        check_rise_timeout(seen, 1'b1);
        check_held(HELD_CYCLES);
    endtask

    // a stuck status sense reads high before the test: fail without firing the clamp
    task automatic case_status_stuck();
        bit seen;
        status_override = 1'b1;
        status_forced = 1'b1;
        cycles(3);
        run(seen);
        check_verdict(seen, 1'b0, 0);
        check(in_cycles(t_done - t_start) <= START_CYCLES,
              $sformatf("fail given %.2f cycles after start", in_cycles(t_done - t_start)));
        check(peak_current < IDLE_CURRENT, $sformatf("clamp drew %.3f mA", peak_current * 1e3));
        check_held(HELD_CYCLES);
    endtask

    // a second start after a verdict clears it and runs again
    task automatic case_rerun();
        bit seen;
        run(seen);
        check_good_run(seen);
        cycles(5);
        clear_record();
        fork
            run(seen);
            begin
                bit rose;
                await_test(1'b1, rose);
                check(done === 1'b0 && pass === 1'b0, "done and pass not cleared by the second start");
            end
        join
        check_good_run(seen);
        check_held(HELD_CYCLES);
    endtask

    // a reset mid-run drops test at once, and the sequencer then waits for the next start
    task automatic case_reset_while_busy();
        bit seen, rose;
        clear_record();
        pulse_start();
        await_test(1'b1, rose);
        check(rose, "test never rose");
        cycles(3);
        #(CYCLE / 4);
        rst_n = 1'b0;
        #20;
        check({test, busy, done, pass} === 4'b0000,
              $sformatf("test, busy, done, pass are %b 20 ns into reset, expected 0000", {test, busy, done, pass}));
        cycles(3);
        rst_n = 1'b1;
        clear_record();
        cycles(HELD_CYCLES);
        check(test_rises == 0 && busy_rises == 0 && done_rises == 0, "sequencer moved after reset with no start");
        run(seen);
        check_good_run(seen);
        check_held(HELD_CYCLES);
    endtask

    // a stack too weak to trip the status sense, from the broken-clamp parameter file
    task automatic case_weak_stack();
        bit seen;
        run(seen);
        check_rise_timeout(seen, 1'b0);
        check(peak_current >= IDLE_CURRENT, "weak stack drew no current, the trigger did not reach it");
        check_held(HELD_CYCLES);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME given");
        $display("case = %s", case_name);

        if (case_name == "vdd_absent") supply = 0.0;
        if (case_name == "vccd_absent") vccd = 0.0;
        power_up();

        // Icarus compares strings in a case statement wrongly, so the case is chosen by if
        if (case_name == "good") case_good();
        else if (case_name == "no_conduct") case_no_conduct();
        else if (case_name == "no_release") case_no_release();
        else if (case_name == "chatter") case_chatter();
        else if (case_name == "start_while_busy") case_start_while_busy();
        else if (case_name == "start_held") case_start_held();
        else if (case_name == "status_drops") case_status_drops();
        else if (case_name == "vdd_absent") case_vdd_absent();
        else if (case_name == "vccd_absent") case_vccd_absent();
        else if (case_name == "status_stuck") case_status_stuck();
        else if (case_name == "rerun") case_rerun();
        else if (case_name == "reset_while_busy") case_reset_while_busy();
        else if (case_name == "weak_stack") case_weak_stack();
        else if (case_name == "refire") case_refire();
        else $fatal(1, "unknown case %s", case_name);

        $display("checks = %0d", checks);
        $finish;
    end

    // a run that outlasts the rail loop has hung
    initial begin
        #(RAIL_STEPS * RAIL_STEP);
        $fatal(1, "%s: no end after %.0f us", case_name, RAIL_STEPS * RAIL_STEP / 1000.0);
    end

endmodule
