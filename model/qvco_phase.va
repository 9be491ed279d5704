// ------------------------------------------------------------------------------
// qvco_phase.va            QVCO as a counted phase in cycles
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module qvco_phase(vtune, b0, b1, b2, b3, b4, enable, run, count, threshold, freq);
    inout vtune, b0, b1, b2, b3, b4, enable, run, count, threshold, freq;
    electrical vtune, b0, b1, b2, b3, b4, enable, run, count, threshold, freq;
    electrical age, slow;

    // ==========================================================================
    // Tuning curve, 1/f^2 in 1/GHz^2
    // ==========================================================================
    parameter real tune_a0     = 0.07;
    parameter real tune_ab     = 0.0;
    parameter real tune_a1     = 0.0;
    parameter real tune_abv    = 0.0;
    parameter real tune_a2     = 0.0;

    // ==========================================================================
    // Tuning response, share acting at once and time constant of the rest
    // ==========================================================================
    parameter real tune_share  = 1.0;
    parameter real tune_tau    = 1e-9 from (0:inf);

    // ==========================================================================
    // Tuning pin, as measured on the core oscillating
    // ==========================================================================
    parameter real pin_cap     = 0.0 from [0:inf);

    // ==========================================================================
    // Start after enable
    // ==========================================================================
    parameter real t_start     = 100e-9 from (0:inf);
    parameter real start_shift = 0.0;
    parameter real start_tau   = 100e-9 from (0:inf);

    // ==========================================================================
    // Time step near the divided edge
    // ==========================================================================
    parameter real edge_step   = 0.5e-12 from (0:inf);

    real band, tune, inverse, ghz, on_us, started, shifted, rate, remaining;

    analog begin
        // tau dv_slow/dt = v - v_slow, and the curve sees a v + (1 - a) v_slow
        I(slow) <+ 1e-6 * (V(slow) - V(vtune) + tune_tau * ddt(V(slow)));
        tune = tune_share * V(vtune) + (1.0 - tune_share) * V(slow);
        I(vtune) <+ pin_cap * ddt(V(vtune));

        band = V(b0) + 2.0 * V(b1) + 4.0 * V(b2) + 8.0 * V(b3) + 16.0 * V(b4);
        inverse = tune_a0 + tune_ab * band + (tune_a1 + tune_abv * band) * tune
                  + tune_a2 * tune * tune;
        ghz = 1.0 / sqrt(max(inverse, 1e-3));

        // Time since enable in microseconds. It falls back to zero within about
        // a nanosecond of the enable falling, so every start is counted afresh.
        // The 1e-9 leak gives the node a DC solution, which with enable high is
        // a start long past.
        I(age) <+ 1e-6 * ddt(V(age)) - V(enable) + (1e3 * (1.0 - V(enable)) + 1e-9) * V(age);

        on_us = V(age) - 1e6 * t_start;
        started = 0.5 * (1.0 + tanh(1e3 * on_us));
        shifted = 1.0 + start_shift * exp(-max(on_us, 0.0) / (1e6 * start_tau));
        V(freq) <+ ghz * shifted * started * V(enable);

        // Cycles still to count, 1 V a cycle on 1 pF, drawn while the divider runs
        rate = ghz * shifted * started * V(enable) * V(run);
        I(count) <+ 1e-12 * ddt(V(count)) + 1e-15 * V(count) + 1e-3 * rate;

        // Aim the next step edge_step past the predicted crossing, so the
        // comparator meets it within edge_step and the step elsewhere stays long.
        if (rate > 1e-3 && V(count) > V(threshold)) begin
            remaining = (V(count) - V(threshold)) / (1e9 * rate);
            $bound_step(remaining + edge_step);
        end
    end
endmodule
