// dvcc_filter real-number model
`timescale 1ns / 1ps

module dvcc_filter #(
    parameter real F0_HZ     = 4.85e6,  // biquad f0 at o at the reset code, read at -90 degrees
    parameter real Q         = 0.715,   // at the reset code
    parameter real GAIN      = 0.988,   // pass-band gain, linear
    parameter real F_BUF_HZ  = 150.0e6, // output buffer pole
    parameter real OFFSET_V  = 0.0,     // out against vcm
    parameter real FLOOR     = 0.056,   // stop-band floor of input a at the reset code, linear
    // f0, Q and floor at the other codes, over those at the reset code
    parameter real F0_RATIO_0 = 1.516, F0_RATIO_1 = 1.342, F0_RATIO_2 = 1.205, F0_RATIO_3 = 1.092,
    parameter real F0_RATIO_5 = 0.921, F0_RATIO_6 = 0.854, F0_RATIO_7 = 0.796,
    parameter real Q_RATIO_0 = 1.022, Q_RATIO_1 = 1.012, Q_RATIO_2 = 1.005, Q_RATIO_3 = 1.001,
    parameter real Q_RATIO_5 = 0.993, Q_RATIO_6 = 0.989, Q_RATIO_7 = 0.991,
    parameter real FLOOR_RATIO_0 = 1.530, FLOOR_RATIO_1 = 1.349, FLOOR_RATIO_2 = 1.207, FLOOR_RATIO_3 = 1.093,
    parameter real FLOOR_RATIO_5 = 0.921, FLOOR_RATIO_6 = 0.853, FLOOR_RATIO_7 = 0.795,
    parameter real K3        = 0.0,     // cubic compression of o, 1/V^2
    parameter real NOISE_V   = 0.0,     // output noise, 10 kHz to 10 MHz, rms
    parameter integer SEED   = 1,
    parameter real VCM_RATIO = 1.0 / 3.0,
    parameter real VDD_MIN   = 1.08,
    parameter real VDD_MAX   = 1.32,
    parameter real STEP_NS   = 1.0
) (
    input  real        vdd,
    input  real        vss,
    input  real        vin,
    output real        vcm,
    output real        out,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] mode,
    input  logic [2:0] tune,
    output logic       ready
);

    localparam real PI = 3.14159265358979;
    localparam real T = STEP_NS * 1.0e-9;

    logic [2:0] sig;
    logic [2:0] ref_en;
    logic [2:0] tune_on;
    logic       tap_short;
    logic       supply_ok;

    real a, b, c;
    real b_last, c_last;
    real drive_a, drive_a_last;
    real u1, u2, r1, r2, det;
    real floor_y, floor_a1;
    real buf_y, buf_x1;
    real noise, noise_sigma;
    real o;
    integer seed, code, n;

    // Per-code biquad rates and floor path, bilinear with f0 prewarped
    real f0_ratio [0:7], q_ratio [0:7], floor_ratio [0:7];
    real w0 [0:7], h [0:7], alpha [0:7], beta [0:7];
    real floor_gain [0:7], fb0 [0:7], fd1 [0:7];
    real wf, kf;

    // Buffer pole, bilinear
    real wb, kb, bb0, bd1;

    // The vcm source is ideal here, so tap_short drives nothing
    mode_ctrl control (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .mode     (mode),
        .tune     (tune),
        .sig      (sig),
        .ref_en   (ref_en),
        .tune_on  (tune_on),
        .tap_short(tap_short),
        .ready    (ready)
    );

    // Derive the discrete filters from the parameters
    // C1 and C2 integrate at the rates alpha = 1/(R C1) = 2 Q w0 and beta = 1/(R C2) = w0/(2 Q), as R1 = R2.
    // Stop on a pole above a quarter of the step rate, where the prewarped bilinear form loses accuracy.
    initial begin
        f0_ratio    = '{F0_RATIO_0, F0_RATIO_1, F0_RATIO_2, F0_RATIO_3, 1.0, F0_RATIO_5, F0_RATIO_6, F0_RATIO_7};
        q_ratio     = '{Q_RATIO_0, Q_RATIO_1, Q_RATIO_2, Q_RATIO_3, 1.0, Q_RATIO_5, Q_RATIO_6, Q_RATIO_7};
        floor_ratio = '{FLOOR_RATIO_0, FLOOR_RATIO_1, FLOOR_RATIO_2, FLOOR_RATIO_3, 1.0,
                        FLOOR_RATIO_5, FLOOR_RATIO_6, FLOOR_RATIO_7};

        kf = 2.0 / T;
        for (n = 0; n < 8; n = n + 1) begin
            if (F0_HZ * f0_ratio[n] >= 0.25 / T || F_BUF_HZ >= 0.25 / T) begin
                $display("dvcc_filter: f0 and the buffer pole must stay below a quarter of the step rate");
                $fatal(1);
            end
            w0[n]    = 2.0 * PI * F0_HZ * f0_ratio[n];
            h[n]     = $tan(w0[n] * T / 2.0) / w0[n];
            alpha[n] = 2.0 * Q * q_ratio[n] * w0[n];
            beta[n]  = w0[n] / (2.0 * Q * q_ratio[n]);

            floor_gain[n] = FLOOR * floor_ratio[n];
            wf     = w0[n] / $sqrt(floor_gain[n]);
            fb0[n] = kf / (kf + wf);
            fd1[n] = (wf - kf) / (kf + wf);
        end

        wb  = 2.0 * PI * F_BUF_HZ;
        kb  = wb / $tan(wb * T / 2.0);
        bb0 = wb / (kb + wb);
        bd1 = (wb - kb) / (kb + wb);

        // White noise into the low-pass, whose noise bandwidth is pi f0 Q / 2
        // The input noise is set at the reset code and held, so the output noise follows kT/C across the codes.
        noise_sigma = NOISE_V * $sqrt(1.0 / (T * PI * F0_HZ * Q));
        seed = SEED;
    end

    // Start from rest at the common mode
    initial begin
        a = 0.0; b = 0.0; c = 0.0;
        b_last = 0.0; c_last = 0.0;
        drive_a = 0.0; drive_a_last = 0.0;
        u1 = 0.0; u2 = 0.0;
        floor_y = 0.0; floor_a1 = 0.0;
        buf_y = 0.0; buf_x1 = 0.0;
        noise = 0.0;
        out = 0.0;
        vcm = 0.0;
        supply_ok = 1'b0;
    end

    // Hold every state and both outputs in power-down, and carry on from them when pd falls
    // The model has no high impedance, so out and vcm keep their last values.
    always #(STEP_NS) if (pd !== 1'b1) advance();

    // Advance one step
    task advance;
        vcm = vss + VCM_RATIO * (vdd - vss);

        if (vdd - vss < VDD_MIN || vdd - vss > VDD_MAX) begin
            if (supply_ok) $display("%t dvcc_filter: supply %f V outside %f to %f V", $realtime, vdd - vss, VDD_MIN, VDD_MAX);
            supply_ok = 1'b0;
        end else begin
            supply_ok = 1'b1;
        end

        // Switch the inputs; an input with both gates open keeps its charge
        if (sig[0]) a = vin - vcm;
        else if (ref_en[0]) a = 0.0;
        if (sig[1]) b = vin - vcm;
        else if (ref_en[1]) b = vss - vcm;
        if (sig[2]) c = vin - vcm;
        else if (ref_en[2]) c = vss - vcm;

        // Add the output noise through input a, which gives it the low-pass shape
        if (NOISE_V > 0.0) noise = noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        drive_a = a + noise;

        // Integrate the capacitor voltages u1 = o - b and u2 = z - c at the applied code
        //   du1/dt = -alpha (u2 + c)
        //   du2/dt = -beta (a - o + 2 z)
        // The trapezoidal step takes h = tan(w0 T/2)/w0 in place of T/2, which prewarps f0.
        // A new code changes only the rates, so u1 and u2 carry on from their last values.
        // The charge that a joining bank unit shares with o or z is left out.
        code = tune_on;
        r1 = u1 - h[code] * alpha[code] * (u2 + c + c_last);
        r2 = u2 - h[code] * beta[code] * (drive_a + drive_a_last - b - b_last + 2.0 * (c + c_last) - u1 + 2.0 * u2);
        det = 1.0 + 2.0 * h[code] * beta[code] + h[code] * h[code] * alpha[code] * beta[code];
        u1 = ((1.0 + 2.0 * h[code] * beta[code]) * r1 - h[code] * alpha[code] * r2) / det;
        u2 = (h[code] * beta[code] * r1 + r2) / det;
        drive_a_last = drive_a; b_last = b; c_last = c;

        // Input a reaches o through R2 and R1 above the X loop crossing
        floor_y = floor_gain[code] * fb0[code] * (a - floor_a1) - fd1[code] * floor_y;
        floor_a1 = a;

        // Compress o, then the buffer pole and gain
        o = u1 + b + floor_y;
        o = o - K3 * o * o * o;
        buf_y = bb0 * (o + buf_x1) - bd1 * buf_y;
        buf_x1 = o;

        out = vcm + OFFSET_V + GAIN * buf_y;
        if (out > vdd) out = vdd;
        if (out < vss) out = vss;
    endtask

endmodule
