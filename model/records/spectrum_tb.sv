// dvcc_filter model output spectrum record
`timescale 1ns / 1ps

module spectrum_tb;
    `include "record_harness.svh"

    localparam real FREQUENCY = 500.0e3;
    localparam real AMPLITUDE = 0.1;
    localparam integer SAMPLES = 1048576;

    integer file, n;

    initial begin
        vdd = VDD; vss = 0.0; vin = VDD / 3.0; mode = 2'b00;
        file = $fopen("spectrum.txt", "w");

        // Release reset in low-pass and settle on the tone
        rst_n = 1'b0;
        #100.5 rst_n = 1'b1;
        for (n = -10000; n < SAMPLES; n = n + 1) begin
            if (n >= 0) $fdisplay(file, "%.9e", out - vcm);
            vin = VDD / 3.0 + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * n * 1.0e-9);
            #1;
        end
        $fclose(file);
        $display("samples %0d", SAMPLES);
        $finish;
    end

endmodule
