// Reset test of clamp_selftest: power-up with rst_n low and random inputs, then random activity.

`timescale 1ns / 1ps

module clamp_selftest_reset_tb;

    localparam real CYCLE = 1000.0;
    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES = 400;

    logic clk, rst_n, start, status;
    logic test, busy, done, pass;
    wire [3:0] outputs = {test, busy, done, pass};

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

    integer seed = 1;
    int unknowns = 0;
    int checks = 0;
    int runs = 0;

    function automatic logic random_bit();
        return logic'($random(seed) & 1);
    endfunction

    task automatic sample(input string phase);
        checks++;
        // $isunknown of a concatenation reads 1 in Icarus even when every bit is known
        if (^outputs === 1'bx) begin
            unknowns++;
            $display("unknown: %s at %.3f us: test=%b busy=%b done=%b pass=%b", phase, $realtime / 1000.0,
                     test, busy, done, pass);
        end
    endtask

    task automatic check_reset_values();
        checks++;
        if (outputs !== 4'b0000)
            $display("FAIL: reset: test, busy, done, pass are %b in reset, expected 0000 (at %.3f us)",
                     outputs, $realtime / 1000.0);
    endtask

    always @(posedge test) runs++;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $display("seed = %0d", seed);

        // Power-up: the inputs take random values and the clock stands still, as with no tester.
        // rst_n is driven low just after time zero so that the reset edge cannot race the flops'
        // first evaluation.
        clk = random_bit();
        start = random_bit();
        status = random_bit();
        rst_n = 1'bx;
        #1;
        rst_n = 1'b0;
        #(CYCLE / 4);
        sample("reset, no clock");
        check_reset_values();

        // clocked reset with random inputs
        repeat (2 * RESET_CYCLES) begin
            #(CYCLE / 2);
            clk = !clk;
            if (clk == 1'b0) begin
                start = random_bit();
                status = random_bit();
                sample("reset, clocked");
                check_reset_values();
            end
        end

        // release mid-cycle, then random starts and status
        #(CYCLE / 4);
        rst_n = 1'b1;
        repeat (2 * RUN_CYCLES) begin
            #(CYCLE / 2);
            clk = !clk;
            if (clk == 1'b0) begin
                sample("after reset");
                start = random_bit();
                status = random_bit();
            end
        end

        $display("test pulses = %0d", runs);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
