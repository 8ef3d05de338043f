// Real-number model of the esd_clamp: rail current against rail voltage,
// temperature and test trigger, and the status sense as the sequencer sees it.
// Its parameters come from block simulations at one corner, read at time zero
// from the file named by +clamp_params=FILE. It steps on its own fixed time
// step, so a bench may drive vdd and vccd as reals at any time.

`timescale 1ns / 1ps

module esd_clamp_model (
    input  real  vdd,
    input  real  vccd,
    input  logic test,
    output real  current,
    output logic status
);

    `include "esd_clamp_equations.svh"

    localparam real STEP_S = 1e-9;

    bit  inject;
    bit  inject_pending;
    real inject_change;
    bit  status_pending;
    real status_change;
    real stack;
    bit  logic_up;
    bit  rail_up;
    bit  conducting;

    initial begin
        current = 0.0;
        status = 1'b0;
        read_parameters();

        // Start from rest at the first rail the bench applies, so that a rail
        // already up at time zero is no edge for the detector.
        #0;
        start_clamp(vdd);
        inject = 1'b0;
        inject_pending = 1'b0;
        inject_change = 0.0;
        status_pending = 1'b0;
        status_change = 0.0;

        forever begin
            #(STEP_S * 1e9);
            evaluate();
        end
    end

    task automatic evaluate();
        bit asked;

        logic_up = vccd >= logic_min_v;
        rail_up = vdd >= rail_present_v;

        // level shifter and injection, delayed alike on both edges
        asked = logic_up && (test === 1'b1);
        if (asked != inject_pending) begin
            inject_pending = asked;
            inject_change = clamp_time;
        end
        if (clamp_time - inject_change >= shift_delay_s - 0.5 * STEP_S)
            inject = inject_pending;

        clamp_step(STEP_S, vdd, inject);
        stack = stack_current(vdd, gate);
        current = idle_current(vdd) + stack;

        // status sense: the replica trips at a stack current that scales with the rail
        if (status_pending)
            conducting = stack > status_release_s * vdd;
        else
            conducting = stack > status_trip_s * vdd;
        if (!logic_up || !rail_up) begin
            conducting = 1'b0;
            status_pending = 1'b0;
            status = 1'b0;
        end
        if (conducting != status_pending) begin
            status_pending = conducting;
            status_change = clamp_time;
        end
        if (status != status_pending
                && clamp_time - status_change >= (status_pending ? status_rise_delay_s
                                                                  : status_fall_delay_s) - 0.5 * STEP_S)
            status = status_pending;
    endtask

endmodule
