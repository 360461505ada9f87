// ============================================================================
// brim.va            Brim power monitor, behavioural model at its pins
// ============================================================================
// Envelope model. RF_PWR carries the 77 GHz carrier's available power and
// TEST_PWR the 1 GHz tester tone's, both as 1 V per mW. The defaults below
// are placeholders. tools/model_bench.py fits every parameter but TEST_EN's
// threshold and width from block benches at one corner and writes them to
// model_card.sp.

`include "constants.vams"
`include "disciplines.vams"

module brim_model(VCC, GND, RF_PWR, TEST_PWR, TEST_EN, OUT);
    inout VCC, GND, OUT;
    input RF_PWR, TEST_PWR, TEST_EN;
    electrical VCC, GND, RF_PWR, TEST_PWR, TEST_EN, OUT;
    electrical det_node, sub_node;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // Temperatures in kelvin, powers in watts, levels in volts.

    // detector law
    parameter real t_fit      = 300.15 from (0:inf);    // fitting temperature
    parameter real det_resp   = 1700.0  from (0:inf);    // square-law slope, V/W
    parameter real det_resp_x = -0.3;                    // its temperature exponent
    parameter real det_knee   = 1e-5    from (0:inf);    // knee power, W
    parameter real det_knee_x = 1.0;                     // its temperature exponent
    parameter real det_sharp  = 1.0     from (0:inf);    // knee sharpness
    parameter real det_law    = 0.6     from (0:1];      // power exponent above the knee

    // subtracting pair and follower, each value at t_fit with its slope
    // per K and its curvature per K^2
    parameter real sub_zero     = 0.1;                   // zero level, V
    parameter real sub_zero_1   = 0.0;
    parameter real sub_zero_2   = 0.0;
    parameter real sub_gain     = 2.0   from (0:inf);    // gain at no input
    parameter real sub_gain_x   = 0.3;                   // its temperature exponent at t_fit
    parameter real sub_gain_xx  = 0.0;                   // that exponent's change per ln(T/t_fit)
    parameter real sub_rise     = 0.0;                   // gain rise with input
    parameter real sub_rise_1   = 0.0;
    parameter real sub_rise_2   = 0.0;
    parameter real sub_rise_v   = 0.02  from (0:inf);    // input over which it rises, V
    parameter real sub_rise_v_1 = 0.0;
    parameter real sub_rise_v_2 = 0.0;
    parameter real sub_top      = 0.6   from (0:inf);    // swing above zero at the clip, V
    parameter real sub_top_1    = 0.0;
    parameter real sub_top_2    = 0.0;
    parameter real sub_sharp    = 4.0   from (0:inf);    // clip sharpness
    parameter real sub_sharp_1  = 0.0;
    parameter real sub_sharp_2  = 0.0;

    // output poles
    parameter real tau_det    = 0.1e-9  from [0:inf);    // detector collector, s
    parameter real tau_sub    = 0.3e-9  from [0:inf);    // pair and follower, s
    parameter real r_out      = 20.0    from (0:inf);    // follower output, Ohm

    // test path
    parameter real test_gain  = 1.0     from (0:inf);    // junction swing ratio
    parameter real test_gain_x = 0.0;                    // its temperature exponent
    parameter real en_level   = 0.6;                     // TEST_EN threshold, V
    parameter real en_width   = 0.02    from (0:inf);    // TEST_EN transition width, V

    // supply
    parameter real i_supply   = 2e-3    from [0:inf);    // mission supply current, A
    parameter real det_load   = 350.0   from (0:inf);    // detector collector load, Ohm

    real ratio, delta_t, enable, power_rf, power_test, power;
    real knee, resp, rectified, gain, top, zero, drive, swing, bend;
    real rise, rise_v, sharp;

    // value at t_fit moved by its slope and curvature
    analog function real law;
        input value, slope, curvature, delta;
        real value, slope, curvature, delta;
        law = value + slope * delta + curvature * delta * delta;
    endfunction

    analog begin

        // --------------------------------------------------------------------
        // Temperature and mode
        // --------------------------------------------------------------------
        ratio   = $temperature / t_fit;
        delta_t = $temperature - t_fit;
        enable  = 0.5 * (1.0 + tanh((V(TEST_EN, GND) - en_level) / en_width));

        // --------------------------------------------------------------------
        // Power at the detector
        // --------------------------------------------------------------------
        // The test path brings the tone's junction swing to test_gain times
        // that of a carrier of the same available power. A carrier present
        // in test mode still reaches the junction, and the two add in power.
        power_rf   = max(V(RF_PWR, GND), 0.0) * 1e-3;
        power_test = max(V(TEST_PWR, GND), 0.0) * 1e-3;
        power      = power_rf
                   + enable * pow(test_gain * pow(ratio, test_gain_x), 2) * power_test;

        // --------------------------------------------------------------------
        // Detector law, square law through the knee
        // --------------------------------------------------------------------
        knee      = det_knee * pow(ratio, det_knee_x);
        resp      = det_resp * pow(ratio, det_resp_x);
        rectified = resp * power
                  * pow(1.0 + pow(power / knee, det_sharp), -(1.0 - det_law) / det_sharp);

        // collector pole
        I(det_node) <+ V(det_node) - rectified;
        I(det_node) <+ ddt(tau_det * V(det_node));

        // --------------------------------------------------------------------
        // Subtracting pair and follower
        // --------------------------------------------------------------------
        gain   = sub_gain * pow(ratio, sub_gain_x + sub_gain_xx * ln(ratio));
        zero   = law(sub_zero, sub_zero_1, sub_zero_2, delta_t);
        top    = max(law(sub_top, sub_top_1, sub_top_2, delta_t), 1e-3);
        rise   = law(sub_rise, sub_rise_1, sub_rise_2, delta_t);
        rise_v = max(law(sub_rise_v, sub_rise_v_1, sub_rise_v_2, delta_t), 1e-4);
        sharp  = max(law(sub_sharp, sub_sharp_1, sub_sharp_2, delta_t), 1.0);

        // ln cosh written so that it cannot overflow
        bend  = abs(V(det_node)) / rise_v;
        bend  = bend + ln(1.0 + exp(-2.0 * bend)) - ln(2.0);
        drive = gain * (V(det_node) + rise * rise_v * bend);
        swing = drive * pow(1.0 + pow(abs(drive) / top, sharp), -1.0 / sharp);

        // pair and follower pole
        I(sub_node) <+ V(sub_node) - (zero + swing);
        I(sub_node) <+ ddt(tau_sub * V(sub_node));

        // --------------------------------------------------------------------
        // Output and supply
        // --------------------------------------------------------------------
        I(VCC, OUT) <+ (V(sub_node) - V(OUT, GND)) / r_out;
        I(VCC, GND) <+ i_supply + V(det_node) / det_load;
    end

endmodule
