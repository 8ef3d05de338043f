// Production self-test of the ESD clamp. On start it checks that the status
// sense is quiet, raises test so that the clamp fires through the level
// shifter, waits a bounded number of cycles for status to rise, holds, drops
// test and waits a bounded number of cycles for status to fall and stay low.
// The verdict stays on done and pass until the next start or reset.

`timescale 1ns / 1ps

module clamp_selftest #(
    parameter int RISE_CYCLES = 4,   // status budget 2 us after test, at 1 MHz
    parameter int HOLD_CYCLES = 4,
    parameter int FALL_CYCLES = 20,  // release budget 16 us, at 1 MHz
    parameter int QUIET_CYCLES = 3   // status low this long after the fall
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic status,
    output logic test,
    output logic busy,
    output logic done,
    output logic pass
);

    typedef enum logic [2:0] {
        IDLE,
        CHECK,
        RISE,
        HOLD,
        FALL,
        FINISH
    } state_t;

    localparam int COUNT_BITS = $clog2(FALL_CYCLES + QUIET_CYCLES + 1);
    localparam int QUIET_BITS = $clog2(QUIET_CYCLES + 1);

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [QUIET_BITS-1:0] quiet;
    logic [1:0] status_sync;
    logic status_seen;
    logic [2:0] start_sync;
    logic start_seen;

    // status comes from the rail domain, asynchronous to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            status_sync <= 2'b00;
        end else begin
            status_sync <= {status_sync[0], status};
        end
    end

    assign status_seen = status_sync[1];

    // start is a tester pin: synchronise it and act on its rising edge only
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b000;
        end else begin
            start_sync <= {start_sync[1:0], start};
        end
    end

    assign start_seen = start_sync[1] && !start_sync[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            quiet <= '0;
            test  <= 1'b0;
            done  <= 1'b0;
            pass  <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISH: begin
                    if (start_seen) begin
                        state <= CHECK;
                        done  <= 1'b0;
                        pass  <= 1'b0;
                    end
                end

                CHECK: begin
                    if (status_seen) begin
                        state <= FINISH;
                        done  <= 1'b1;
                    end else begin
                        state <= RISE;
                        test  <= 1'b1;
                        count <= '0;
                    end
                end

                RISE: begin
                    if (status_seen) begin
                        state <= HOLD;
                        count <= '0;
                    end else if (count == COUNT_BITS'(RISE_CYCLES)) begin
                        state <= FINISH;
                        test  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                HOLD: begin
                    if (!status_seen) begin
                        state <= FINISH;
                        test  <= 1'b0;
                        done  <= 1'b1;
                    end else if (count == COUNT_BITS'(HOLD_CYCLES)) begin
                        state <= FALL;
                        test  <= 1'b0;
                        count <= '0;
                        quiet <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // A release that fires the detector again shows as status
                // rising after its fall, so pass only once it has stayed low.
                FALL: begin
                    count <= count + 1'b1;
                    if (status_seen) begin
                        quiet <= '0;
                        if (count >= COUNT_BITS'(FALL_CYCLES)) begin
                            state <= FINISH;
                            done  <= 1'b1;
                        end
                    end else if (quiet == QUIET_BITS'(QUIET_CYCLES - 1)) begin
                        state <= FINISH;
                        done  <= 1'b1;
                        pass  <= 1'b1;
                    end else begin
                        quiet <= quiet + 1'b1;
                    end
                end

                default: begin
                    state <= IDLE;
                    test  <= 1'b0;
                end
            endcase
        end
    end

    assign busy = (state != IDLE) && (state != FINISH);

endmodule
