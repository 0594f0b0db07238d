// dvcc_filter model linearity record
`timescale 1ns / 1ps

module linearity_tb;
    `include "record_harness.svh"

    localparam real FREQUENCY = 500.0e3;
    localparam integer STEPS = 40000;

    real amplitudes [0:9];
    real sums_sin [1:5];
    real sums_cos [1:5];
    real amplitude, phase, fundamental, harmonics, deviation;
    integer k, n, h;

    initial begin
        amplitudes[0] = 0.01;  amplitudes[1] = 0.02;  amplitudes[2] = 0.05;
        amplitudes[3] = 0.1;   amplitudes[4] = 0.2;   amplitudes[5] = 0.4;
        amplitudes[6] = 0.6;   amplitudes[7] = 0.7;   amplitudes[8] = 0.8;
        amplitudes[9] = 0.9;
        vdd = VDD; vss = 0.0; vin = VDD / 3.0; mode = 2'b00;

        // Release reset in low-pass
        rst_n = 1'b0;
        #100.5 rst_n = 1'b1;
        #4000;

        // Sweep the amplitude and read the first five harmonics
        for (k = 0; k < 10; k = k + 1) begin
            amplitude = amplitudes[k] / 2.0;
            for (h = 1; h <= 5; h = h + 1) begin sums_sin[h] = 0.0; sums_cos[h] = 0.0; end
            for (n = -4000; n < STEPS; n = n + 1) begin
                phase = 2.0 * PI * FREQUENCY * n * 1.0e-9;
                deviation = out - vcm;
                if (n >= 0)
                    for (h = 1; h <= 5; h = h + 1) begin
                        sums_sin[h] = sums_sin[h] + deviation * $sin(h * (phase - 2.0 * PI * FREQUENCY * 1.0e-9));
                        sums_cos[h] = sums_cos[h] + deviation * $cos(h * (phase - 2.0 * PI * FREQUENCY * 1.0e-9));
                    end
                vin = VDD / 3.0 + amplitude * $sin(phase);
                #1;
            end
            fundamental = $sqrt(sums_sin[1] * sums_sin[1] + sums_cos[1] * sums_cos[1]);
            harmonics = 0.0;
            for (h = 2; h <= 5; h = h + 1) harmonics = harmonics + sums_sin[h] * sums_sin[h] + sums_cos[h] * sums_cos[h];
            $display("linearity %0.3f %0.3f %0.2f", amplitudes[k],
                     20.0 * $log10(2.0 * fundamental / STEPS / amplitude),
                     10.0 * $log10(harmonics / (fundamental * fundamental) + 1.0e-30));
        end
        $finish;
    end

endmodule
