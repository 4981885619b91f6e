// Trivane gain and comparator model at the 2.44 GHz tone, for the code search over mismatch

`include "disciplines.vams"
`include "constants.vams"

// share of code n in the bank, from the four smoothed bits
`define CODE_SHARE(n) (((n) % 2 ? bit0 : 1 - bit0) * (((n) / 2) % 2 ? bit1 : 1 - bit1) \
    * (((n) / 4) % 2 ? bit2 : 1 - bit2) * (((n) / 8) % 2 ? bit3 : 1 - bit3))
`define LOGIC(v) (0.5 * (1 + tanh(((v) - logic_threshold) / logic_width)))

// gain(f, code) = A_in(f) gm Z_tank(f, C(code)), and the detector level it gives
module trivane_gain(b0, b1, b2, b3, det_en, gain, det);
    input b0, b1, b2, b3, det_en;
    output gain, det;
    electrical b0, b1, b2, b3, det_en, gain, det;

    // logic levels
    parameter real logic_threshold = 0.6;
    parameter real logic_width = 0.02 from (0:inf);

    // tone
    parameter real tone_hz = 2.44e9 from (0:inf);

    // input network, EMF/2 to the core's gate pin, and the core's transconductance
    parameter real a_in = 1.0 from (0:inf);
    parameter real gm = 1e-3 from (0:inf);

    // core output admittance
    parameter real g_out = 0.0;
    parameter real c_out = 0.0;

    // bank at each code
    parameter real c_code0 = 1e-12 from (0:inf);
    parameter real c_code1 = 1e-12 from (0:inf);
    parameter real c_code2 = 1e-12 from (0:inf);
    parameter real c_code3 = 1e-12 from (0:inf);
    parameter real c_code4 = 1e-12 from (0:inf);
    parameter real c_code5 = 1e-12 from (0:inf);
    parameter real c_code6 = 1e-12 from (0:inf);
    parameter real c_code7 = 1e-12 from (0:inf);
    parameter real c_code8 = 1e-12 from (0:inf);
    parameter real c_code9 = 1e-12 from (0:inf);
    parameter real c_code10 = 1e-12 from (0:inf);
    parameter real c_code11 = 1e-12 from (0:inf);
    parameter real c_code12 = 1e-12 from (0:inf);
    parameter real c_code13 = 1e-12 from (0:inf);
    parameter real c_code14 = 1e-12 from (0:inf);
    parameter real c_code15 = 1e-12 from (0:inf);
    parameter real q_code0 = 50 from (0:inf);
    parameter real q_code1 = 50 from (0:inf);
    parameter real q_code2 = 50 from (0:inf);
    parameter real q_code3 = 50 from (0:inf);
    parameter real q_code4 = 50 from (0:inf);
    parameter real q_code5 = 50 from (0:inf);
    parameter real q_code6 = 50 from (0:inf);
    parameter real q_code7 = 50 from (0:inf);
    parameter real q_code8 = 50 from (0:inf);
    parameter real q_code9 = 50 from (0:inf);
    parameter real q_code10 = 50 from (0:inf);
    parameter real q_code11 = 50 from (0:inf);
    parameter real q_code12 = 50 from (0:inf);
    parameter real q_code13 = 50 from (0:inf);
    parameter real q_code14 = 50 from (0:inf);
    parameter real q_code15 = 50 from (0:inf);

    // Ld, a design value: L with the series loss that gives Q at the tone
    parameter real ld_l = 3.3e-9 from (0:inf);
    parameter real ld_q = 10 from (0:inf);
    parameter real ld_q_hz = 2.44e9 from (0:inf);

    // Rq, mixer load and wiring
    parameter real g_rq = 0.0;
    parameter real c_rq = 0.0;
    parameter real g_mixer = 0.0;
    parameter real c_mixer = 0.0;

    // detector input, powered and powered down
    parameter real g_det_on = 0.0;
    parameter real c_det_on = 0.0;
    parameter real g_det_off = 0.0;
    parameter real c_det_off = 0.0;

    // Detector transfer, linear in dB: det_0 at the tank swing that gain_ref_db gives, and
    // slope_db volts for each dB about it, measured over 0.1 dB at that swing. Far from the
    // peak it only has to keep the codes in order.
    parameter real det_0 = 0.85;
    parameter real slope_db = 0.013 from (0:inf);
    parameter real gain_ref_db = 24.0;

    real omega, bit0, bit1, bit2, bit3, detector_on;
    real c_bank, g_bank, r_ld, g_ld, b_ld, g_det, c_det;
    real g_tank, b_tank, z_tank, gain_db;

    analog begin
        omega = 2 * `M_PI * tone_hz;

        // code
        bit0 = `LOGIC(V(b0));
        bit1 = `LOGIC(V(b1));
        bit2 = `LOGIC(V(b2));
        bit3 = `LOGIC(V(b3));
        detector_on = `LOGIC(V(det_en));

        // tank admittance
        c_bank = `CODE_SHARE(0) * c_code0 + `CODE_SHARE(1) * c_code1 + `CODE_SHARE(2) * c_code2
            + `CODE_SHARE(3) * c_code3 + `CODE_SHARE(4) * c_code4 + `CODE_SHARE(5) * c_code5
            + `CODE_SHARE(6) * c_code6 + `CODE_SHARE(7) * c_code7 + `CODE_SHARE(8) * c_code8
            + `CODE_SHARE(9) * c_code9 + `CODE_SHARE(10) * c_code10 + `CODE_SHARE(11) * c_code11
            + `CODE_SHARE(12) * c_code12 + `CODE_SHARE(13) * c_code13 + `CODE_SHARE(14) * c_code14
            + `CODE_SHARE(15) * c_code15;
        g_bank = omega * (`CODE_SHARE(0) * c_code0 / q_code0 + `CODE_SHARE(1) * c_code1 / q_code1
            + `CODE_SHARE(2) * c_code2 / q_code2 + `CODE_SHARE(3) * c_code3 / q_code3
            + `CODE_SHARE(4) * c_code4 / q_code4 + `CODE_SHARE(5) * c_code5 / q_code5
            + `CODE_SHARE(6) * c_code6 / q_code6 + `CODE_SHARE(7) * c_code7 / q_code7
            + `CODE_SHARE(8) * c_code8 / q_code8 + `CODE_SHARE(9) * c_code9 / q_code9
            + `CODE_SHARE(10) * c_code10 / q_code10 + `CODE_SHARE(11) * c_code11 / q_code11
            + `CODE_SHARE(12) * c_code12 / q_code12 + `CODE_SHARE(13) * c_code13 / q_code13
            + `CODE_SHARE(14) * c_code14 / q_code14 + `CODE_SHARE(15) * c_code15 / q_code15);
        r_ld = 2 * `M_PI * ld_q_hz * ld_l / ld_q;
        g_ld = r_ld / (r_ld * r_ld + omega * omega * ld_l * ld_l);
        b_ld = -omega * ld_l / (r_ld * r_ld + omega * omega * ld_l * ld_l);
        g_det = detector_on * g_det_on + (1 - detector_on) * g_det_off;
        c_det = detector_on * c_det_on + (1 - detector_on) * c_det_off;
        g_tank = g_out + g_bank + g_ld + g_rq + g_mixer + g_det;
        b_tank = omega * (c_out + c_bank + c_rq + c_mixer + c_det) + b_ld;
        z_tank = 1 / sqrt(g_tank * g_tank + b_tank * b_tank);

        // gain to half the source EMF, and the detector level
        gain_db = 20 * log(a_in * gm * z_tank);
        V(gain) <+ gain_db;
        V(det) <+ det_0 + slope_db * (gain_db - gain_ref_db);
    end
endmodule

// Sample-and-compare: a hold capacitor behind a conductance that the sample signal sets,
// and a steep tanh of present less held less the threshold. The bench latches the
// decision on the rising clk edge and feeds the latched decision back as better.
module trivane_comparator(det, noise_det, noise_hold, clk, arm, better, force_sample, decision);
    input det, noise_det, noise_hold, clk, arm, better, force_sample;
    output decision;
    electrical det, noise_det, noise_hold, clk, arm, better, force_sample, decision;
    electrical hold;

    parameter real logic_threshold = 0.6;
    parameter real logic_width = 0.02 from (0:inf);
    parameter real logic_high = 1.2 from (0:inf);

    // hold capacitor and its switch
    // The switch is ideal: 1 mS settles the hold within a nanosecond of the 25 ns high half.
    parameter real c_hold = 0.5e-12 from (0:inf);
    parameter real g_sample = 1e-3 from (0:inf);
    parameter real g_leak = 1e-15 from [0:inf);

    // this sample's threshold in dB of the tone, and the detector slope that turns it into volts
    parameter real threshold_db = 0.05;
    parameter real slope_db = 0.013 from (0:inf);
    parameter real decision_width = 1e-6 from (0:inf);

    real present, sample, threshold;

    analog begin
        // det with its noise at this instant
        present = V(det) + V(noise_det);

        // clk and arm and better, or force
        sample = `LOGIC(V(force_sample)) + (1 - `LOGIC(V(force_sample)))
            * `LOGIC(V(clk)) * `LOGIC(V(arm)) * `LOGIC(V(better));

        // hold, which takes the hold node's own noise with each sample
        I(hold) <+ c_hold * ddt(V(hold));
        I(hold) <+ (g_leak + g_sample * sample) * (V(hold) - present - V(noise_hold));

        threshold = threshold_db * slope_db;
        V(decision) <+ 0.5 * logic_high * (1 + tanh((present - V(hold) - threshold) / decision_width));
    end
endmodule
