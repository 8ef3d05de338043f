// 2 kV human-body-model strike into the unpowered clamp, from the model's equations

`timescale 1ns / 1ps

module esd_clamp_strike;

    `include "esd_clamp_equations.svh"

    // The stack's on-resistance against the rail capacitance gives time
    // constants down to about 20 ps, so the explicit step stays four times
    // below. At 10 ps the first edge already moves by 40 mV.
    localparam real STEP_S = 5e-12;
    localparam real STOP_S = 3e-6;

    localparam real HBM_CAP_F = 100e-12;
    localparam real HBM_START_V = 2000.0;
    localparam real HBM_RES_OHM = 1500.0;
    localparam real HBM_IND_H = 6.8e-6;

    // a dip of this much ends the first edge
    localparam real EDGE_DIP_V = 0.1;

    real hbm_v;
    real hbm_a;
    real rail;
    real clamp_a;
    real peak_v;
    real peak_s;
    real peak_a;
    real edge_v;
    real edge_s;
    bit  edge_done;
    bit  was_fired;
    bit  released;
    real release_s;
    longint steps;

    initial begin
        read_parameters();
        start_clamp(0.0);
        hbm_v = HBM_START_V;
        hbm_a = 0.0;
        rail = 0.0;
        peak_v = 0.0;
        peak_s = 0.0;
        peak_a = 0.0;
        edge_v = 0.0;
        edge_s = 0.0;
        edge_done = 1'b0;
        was_fired = 1'b0;
        released = 1'b0;
        release_s = 0.0;
        steps = longint'(STOP_S / STEP_S);

        // the run ends at the release, or after STOP_S
        for (longint n = 0; n < steps && !released; n++) begin
            clamp_a = clamp_current(rail);

            // network: charged capacitor, series resistor and inductor into the rail
            hbm_v -= hbm_a / HBM_CAP_F * STEP_S;
            hbm_a += (hbm_v - HBM_RES_OHM * hbm_a - rail) / HBM_IND_H * STEP_S;
            rail += (hbm_a - clamp_a) / rail_cap_f * STEP_S;

            clamp_step(STEP_S, rail, 1'b0);
            if (rail > peak_v) begin
                peak_v = rail;
                peak_s = clamp_time;
                peak_a = hbm_a;
            end

            // first edge: the rail's first maximum
            if (!edge_done) begin
                if (rail > edge_v) begin
                    edge_v = rail;
                    edge_s = clamp_time;
                end else if (rail < edge_v - EDGE_DIP_V) begin
                    edge_done = 1'b1;
                end
            end

            // release: the detector lets go at the end of its hold
            if (fired) was_fired = 1'b1;
            if (was_fired && !fired && !released) begin
                released = 1'b1;
                release_s = clamp_time;
            end
        end

        if (!released)
            $fatal(1, "the clamp did not let go within %.1f us", STOP_S * 1e6);
        $display("model_peak_v = %.4f", peak_v);
        $display("model_peak_ns = %.3f", peak_s * 1e9);
        $display("model_peak_a = %.4f", peak_a);
        $display("model_edge_v = %.4f", edge_v);
        $display("model_edge_ns = %.3f", edge_s * 1e9);
        $display("model_release_us = %.4f", release_s * 1e6);
        $finish;
    end

endmodule
