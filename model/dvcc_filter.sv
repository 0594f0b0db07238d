// dvcc_filter real-number model
`timescale 1ns / 1ps

module dvcc_filter #(
    parameter real F0_HZ     = 4.85e6,  // biquad f0 at o, read at -90 degrees
    parameter real Q         = 0.715,
    parameter real GAIN      = 0.988,   // pass-band gain, linear
    parameter real F_BUF_HZ  = 150.0e6, // output buffer pole
    parameter real OFFSET_V  = 0.0,     // out against vcm
    parameter real FLOOR     = 0.056,   // stop-band floor of input a, linear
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
    input  logic [1:0] mode,
    input  logic [2:0] tune
);

    localparam real PI = 3.14159265358979;
    localparam real T = STEP_NS * 1.0e-9;

    logic [2:0] sig;
    logic [2:0] ref_en;
    logic [2:0] tune_on;
    logic       supply_ok;

    real a, b, c;
    real y, y1, y2;
    real a1_in, a2_in, b1_in, b2_in, c1_in, c2_in;
    real floor_y, floor_a1;
    real buf_y, buf_x1;
    real noise, noise_y, noise_y1, noise_y2, noise_x1, noise_x2, noise_sigma;
    real o;
    integer seed;

    // Biquad coefficients, bilinear with f0 prewarped
    real w0, k, den;
    real na0, na1, na2, nb0, nb1, nb2, nc0, nc2, d1, d2;

    // Floor and buffer poles, bilinear
    real wf, kf, fb0, fd1;
    real wb, kb, bb0, bd1;

    mode_ctrl control (
        .clk    (clk),
        .rst_n  (rst_n),
        .mode   (mode),
        .tune   (tune),
        .sig    (sig),
        .ref_en (ref_en),
        .tune_on(tune_on)
    );

    // Derive the discrete filters from the parameters
    // The c input has 1/(R C1) = 2 Q w0 and the shared pole pair has w0/Q = 2/(R C2), as R1 = R2.
    // Stop on a pole above a quarter of the step rate, where the prewarped bilinear form loses accuracy.
    initial begin
        if (F0_HZ >= 0.25 / T || F_BUF_HZ >= 0.25 / T) begin
            $display("dvcc_filter: f0 and the buffer pole must stay below a quarter of the step rate");
            $fatal(1);
        end

        w0  = 2.0 * PI * F0_HZ;
        k   = w0 / $tan(w0 * T / 2.0);
        den = k * k + k * w0 / Q + w0 * w0;

        na0 = w0 * w0 / den;
        na1 = 2.0 * na0;
        na2 = na0;
        nb0 = (k * k + k * w0 / Q) / den;
        nb1 = -2.0 * k * k / den;
        nb2 = (k * k - k * w0 / Q) / den;
        nc0 = -2.0 * Q * w0 * k / den;
        nc2 = -nc0;
        d1  = (2.0 * w0 * w0 - 2.0 * k * k) / den;
        d2  = (k * k - k * w0 / Q + w0 * w0) / den;

        wf  = 2.0 * PI * F0_HZ / $sqrt(FLOOR);
        kf  = 2.0 / T;
        fb0 = kf / (kf + wf);
        fd1 = (wf - kf) / (kf + wf);

        wb  = 2.0 * PI * F_BUF_HZ;
        kb  = wb / $tan(wb * T / 2.0);
        bb0 = wb / (kb + wb);
        bd1 = (wb - kb) / (kb + wb);

        // White noise through the low-pass, whose noise bandwidth is pi f0 Q / 2
        noise_sigma = NOISE_V * $sqrt(1.0 / (T * PI * F0_HZ * Q));
        seed = SEED;
    end

    // Start from rest at the common mode
    initial begin
        a = 0.0; b = 0.0; c = 0.0;
        y = 0.0; y1 = 0.0; y2 = 0.0;
        a1_in = 0.0; a2_in = 0.0; b1_in = 0.0; b2_in = 0.0; c1_in = 0.0; c2_in = 0.0;
        floor_y = 0.0; floor_a1 = 0.0;
        buf_y = 0.0; buf_x1 = 0.0;
        noise_y = 0.0; noise_y1 = 0.0; noise_y2 = 0.0; noise_x1 = 0.0; noise_x2 = 0.0;
        out = 0.0;
        vcm = 0.0;
        supply_ok = 1'b0;
    end

    // Advance one step
    always #(STEP_NS) begin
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

        // H = [a w0^2 + b (s^2 + s w0/Q) - c 2 Q w0 s] / (s^2 + s w0/Q + w0^2)
        y = na0 * a + na1 * a1_in + na2 * a2_in
          + nb0 * b + nb1 * b1_in + nb2 * b2_in
          + nc0 * c + nc2 * c2_in
          - d1 * y1 - d2 * y2;
        y2 = y1; y1 = y;
        a2_in = a1_in; a1_in = a;
        b2_in = b1_in; b1_in = b;
        c2_in = c1_in; c1_in = c;

        // Input a reaches o through R2 and R1 above the X loop crossing
        floor_y = FLOOR * fb0 * (a - floor_a1) - fd1 * floor_y;
        floor_a1 = a;

        // Add the output noise, shaped as the low-pass
        if (NOISE_V > 0.0) begin
            noise = noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
            noise_y = na0 * noise + na1 * noise_x1 + na2 * noise_x2 - d1 * noise_y1 - d2 * noise_y2;
            noise_y2 = noise_y1; noise_y1 = noise_y;
            noise_x2 = noise_x1; noise_x1 = noise;
        end

        // Compress o, then the buffer pole and gain
        o = y + floor_y + noise_y;
        o = o - K3 * o * o * o;
        buf_y = bb0 * (o + buf_x1) - bd1 * buf_y;
        buf_x1 = o;

        out = vcm + OFFSET_V + GAIN * buf_y;
        if (out > vdd) out = vdd;
        if (out < vss) out = vss;
    end

endmodule
