// dvcc_filter model tone response
`timescale 1ns / 1ps
`include "model_parameters.svh"

module tb_tones #(
    parameter real VDD       = 1.2,
    parameter real STEP_NS   = 1.0,
    parameter integer TUNE   = 4
);

    localparam real PI = 3.14159265358979;
    localparam real AMPLITUDE = 0.01;

    real vdd, vss, vin, vcm, out;
    logic clk, rst_n, ready;
    logic pd = 1'b0;
    logic [1:0] mode;
    logic [2:0] tune;

    integer tones, status, count, cycles, steps, n;
    real frequency, phase, settle_ns, window_ns, vin_last;
    real out_sin, out_cos, in_sin, in_cos, in_mag;

    dvcc_filter #(`MODEL_PARAMETERS, .STEP_NS(STEP_NS)) dut (
        .vdd(vdd), .vss(vss), .vin(vin), .vcm(vcm), .out(out),
        .clk(clk), .rst_n(rst_n), .pd(pd), .mode(mode), .tune(tune), .ready(ready)
    );

    // Run the 50 MHz mode clock
    initial clk = 1'b0;
    always #10 clk = ~clk;

    initial begin
        vdd = VDD;
        vss = 0.0;
        vin = VDD / 3.0;
        mode = 2'b00;
        tune = TUNE;
        rst_n = 1'b0;

        // Release reset in low-pass, and wait for ready, after which the code on the pins has been applied
        #(STEP_NS / 2.0);
        #100 rst_n = 1'b1;
        repeat (660) @(posedge clk);
        if (ready !== 1'b1 || dut.tune_on !== TUNE) begin
            $display("error: ready %b and tune_on %0d 660 clk cycles after the reset release", ready, dut.tune_on);
            $fatal(1);
        end
        #(STEP_NS / 2.0);

        tones = $fopen("tones.txt", "r");
        if (tones == 0) begin
            $display("error: tones.txt is missing");
            $fatal(1);
        end

        // Read each tone and correlate out against vin over whole cycles
        count = 0;
        while (!$feof(tones)) begin
            status = $fscanf(tones, "%f\n", frequency);
            if (status != 1) begin
                $display("error: unreadable tone frequency");
                $fatal(1);
            end
            cycles = $rtoi(frequency * 4.0e-6) + 4;
            settle_ns = 2000.0;
            window_ns = cycles / frequency * 1.0e9;
            steps = $rtoi(window_ns / STEP_NS);
            out_sin = 0.0; out_cos = 0.0; in_sin = 0.0; in_cos = 0.0;

            // Pair each out sample with the vin that the model has just read
            for (n = -$rtoi(settle_ns / STEP_NS); n < steps; n = n + 1) begin
                phase = 2.0 * PI * frequency * n * STEP_NS * 1.0e-9;
                vin_last = vin - VDD / 3.0;
                if (n > 0) begin
                    out_sin = out_sin + (out - vcm) * $sin(phase - 2.0 * PI * frequency * STEP_NS * 1.0e-9);
                    out_cos = out_cos + (out - vcm) * $cos(phase - 2.0 * PI * frequency * STEP_NS * 1.0e-9);
                    in_sin = in_sin + vin_last * $sin(phase - 2.0 * PI * frequency * STEP_NS * 1.0e-9);
                    in_cos = in_cos + vin_last * $cos(phase - 2.0 * PI * frequency * STEP_NS * 1.0e-9);
                end
                vin = VDD / 3.0 + AMPLITUDE * $sin(phase);
                #(STEP_NS);
            end

            // H = (out_sin + j out_cos) / (in_sin + j in_cos)
            in_mag = in_sin * in_sin + in_cos * in_cos;
            $display("tone %e %e %e", frequency,
                     (out_sin * in_sin + out_cos * in_cos) / in_mag,
                     (out_cos * in_sin - out_sin * in_cos) / in_mag);
            count = count + 1;
        end
        $fclose(tones);
        $display("tones %0d", count);
        $finish;
    end

endmodule
