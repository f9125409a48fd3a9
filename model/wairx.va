// Behavioural model of the wairx detector, limiting amplifier, buffer and offset loop.
`include "constants.vams"
`include "disciplines.vams"

// A first-order state x follows tau dx/dt = f - x: its node carries a 1 S
// conductance and a tau farad capacitor, so that V(x) is the state in volts.
// A stage is a second-order section with one zero,
// x'' / w0^2 + x' / (w0 q) + x = L tanh(A u / L) + (A / wz) u', for its input u,
// held as x and its scaled rate y = x' / w0.
module wairx_model(rf, noise, fast, outp, outn);
    input rf, noise, fast;
    output outp, outn;
    electrical rf, noise, fast, outp, outn;
    electrical det, buffer, filter, sense;
    electrical stage1, stage2, stage3, stage4, rate1, rate2, rate3, rate4;

    // DETECTOR
    parameter real det_a2 = 50 from (0:inf);           // step per mean-square input, 1/V
    parameter real det_tau = 30e-12 from (0:inf);

    // GAIN STAGES: small-signal gain, limiting level (V differential), one
    // section shape for all four
    parameter real gain1 = 2.0 from (0:inf);
    parameter real limit1 = 0.3 from (0:inf);
    parameter real gain2 = 2.0 from (0:inf);
    parameter real limit2 = 0.3 from (0:inf);
    parameter real gain3 = 2.0 from (0:inf);
    parameter real limit3 = 0.3 from (0:inf);
    parameter real gain4 = 2.0 from (0:inf);
    parameter real limit4 = 0.6 from (0:inf);
    parameter real stage_f0 = 5e9 from (0:inf);
    parameter real stage_q = 0.7 from (0:inf);
    parameter real stage_fz = 1e15 from (0:inf);        // zero of the cross-coupled capacitors

    // BUFFER: differential gain into the pins and pads, limit, pole, pin level
    parameter real buf_gain = 1.0 from (0:inf);
    parameter real buf_limit = 1.0 from (0:inf);
    parameter real buf_tau = 10e-12 from (0:inf);
    parameter real out_cm = 0.9;

    // OFFSET LOOP: gain from gain4's output to gain1's output, filter and sense poles
    parameter real loop_gain = 20 from [0:inf);
    parameter real tau_fast = 2e-6 from (0:inf);
    parameter real tau_slow = 8e-6 from (0:inf);
    parameter real sense_tau = 3e-9 from (0:inf);
    parameter real fast_high = 1.2 from (0:inf);        // FAST level for the fast pole

    real fast_level, conductance, w0, wz;

    analog begin
        // SQUARE LAW AND DETECTOR POLE
        I(det) <+ V(det) - det_a2 * V(rf) * V(rf);
        I(det) <+ ddt(det_tau * V(det));

        // STAGES WITH TANH LIMITING
        // The cross-coupled capacitors carry the input's edges past the pair,
        // so the zero acts on the stage's input ahead of the limiting. The
        // loop's feedback pair injects into gain1's loads, so it is subtracted
        // at gain1's output ahead of that stage's section.
        w0 = 2.0 * `M_PI * stage_f0;
        wz = 2.0 * `M_PI * stage_fz;
        I(stage1) <+ ddt(V(stage1) / w0) - V(rate1);
        I(rate1) <+ ddt(V(rate1) / w0) + V(stage1) + V(rate1) / stage_q
            - limit1 * tanh(gain1 * (V(det) + V(noise)) / limit1)
            - gain1 * ddt(V(det) + V(noise)) / wz + V(sense);
        I(stage2) <+ ddt(V(stage2) / w0) - V(rate2);
        I(rate2) <+ ddt(V(rate2) / w0) + V(stage2) + V(rate2) / stage_q
            - limit2 * tanh(gain2 * V(stage1) / limit2) - gain2 * ddt(V(stage1)) / wz;
        I(stage3) <+ ddt(V(stage3) / w0) - V(rate3);
        I(rate3) <+ ddt(V(rate3) / w0) + V(stage3) + V(rate3) / stage_q
            - limit3 * tanh(gain3 * V(stage2) / limit3) - gain3 * ddt(V(stage2)) / wz;
        I(stage4) <+ ddt(V(stage4) / w0) - V(rate4);
        I(rate4) <+ ddt(V(rate4) / w0) + V(stage4) + V(rate4) / stage_q
            - limit4 * tanh(gain4 * V(stage3) / limit4) - gain4 * ddt(V(stage3)) / wz;

        // BUFFER
        I(buffer) <+ V(buffer) - buf_limit * tanh(buf_gain * V(stage4) / buf_limit);
        I(buffer) <+ ddt(buf_tau * V(buffer));
        V(outp) <+ out_cm + 0.5 * V(buffer);
        V(outn) <+ out_cm - 0.5 * V(buffer);

        // OFFSET LOOP
        // FAST switches a conductance across the filter's capacitor, so the
        // filter's charge carries over when the pole changes.
        fast_level = min(max(V(fast) / fast_high, 0.0), 1.0);
        conductance = fast_level / tau_fast + (1.0 - fast_level) / tau_slow;
        I(filter) <+ conductance * (V(filter) - V(stage4));
        I(filter) <+ ddt(V(filter));
        I(sense) <+ V(sense) - loop_gain * V(filter);
        I(sense) <+ ddt(sense_tau * V(sense));
    end
endmodule
