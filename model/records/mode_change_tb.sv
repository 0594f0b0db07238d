// dvcc_filter model mode-change record
`timescale 1ns / 1ps

module mode_change_tb;
    `include "record_harness.svh"

    localparam real FREQUENCY = 2.0e6;
    localparam real AMPLITUDE = 0.05;
    localparam integer SETTLE = 6000;
    localparam integer WINDOW = 4000;

    // Every ordered pair of modes once
    logic [1:0] sequence_codes [0:12];
    real peak, sum_sin, sum_cos, deviation, phase;
    integer k, n, t;

    // Drive the tone on every step
    initial begin
        t = 0;
        forever begin
            #0.5 vin = VDD / 3.0 + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * t * 1.0e-9);
            #0.5 t = t + 1;
        end
    end

    initial begin
        sequence_codes[0] = 2'd0;  sequence_codes[1] = 2'd1;  sequence_codes[2] = 2'd2;
        sequence_codes[3] = 2'd3;  sequence_codes[4] = 2'd0;  sequence_codes[5] = 2'd2;
        sequence_codes[6] = 2'd1;  sequence_codes[7] = 2'd3;  sequence_codes[8] = 2'd2;
        sequence_codes[9] = 2'd0;  sequence_codes[10] = 2'd3; sequence_codes[11] = 2'd1;
        sequence_codes[12] = 2'd0;
        vdd = VDD; vss = 0.0; vin = VDD / 3.0; mode = sequence_codes[0];

        rst_n = 1'b0;
        #100;
        wake_up();
        #(SETTLE);

        // Change the mode, keep the peak of the change, then read the settled tone
        for (k = 1; k <= 12; k = k + 1) begin
            mode = sequence_codes[k];
            peak = 0.0; sum_sin = 0.0; sum_cos = 0.0;
            for (n = 0; n < SETTLE + WINDOW; n = n + 1) begin
                #1;
                deviation = out - vcm;
                if (n < SETTLE && (deviation > peak || -deviation > peak)) peak = deviation > 0.0 ? deviation : -deviation;
                if (n >= SETTLE) begin
                    phase = 2.0 * PI * FREQUENCY * (t - 1) * 1.0e-9;
                    sum_sin = sum_sin + deviation * $sin(phase);
                    sum_cos = sum_cos + deviation * $cos(phase);
                end
            end
            $display("change %0d %0d %0.2f %0.2f", sequence_codes[k - 1], sequence_codes[k], peak * 1.0e3,
                     2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / WINDOW * 1.0e3);
        end
        $finish;
    end

endmodule
