// dvcc_filter mode logic
`timescale 1ns / 1ps

module mode_ctrl #(
    parameter int WAKE_CYCLES  = 256,
    parameter int READY_CYCLES = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] mode,
    input  logic [2:0] tune,
    output logic [2:0] sig,
    output logic [2:0] ref_en,
    output logic [2:0] tune_on,
    output logic       tap_short,
    output logic       ready
);

    localparam logic [1:0] LOW_PASS  = 2'b00;
    localparam logic [1:0] BAND_PASS = 2'b01;
    localparam logic [1:0] HIGH_PASS = 2'b10;
    localparam logic [1:0] NOTCH     = 2'b11;

    localparam logic [2:0] RESET_CODE = 3'd4;

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + READY_CYCLES + 1);

    // Map a mode to its input gates (bit 0 is input a, bit 1 is b, bit 2 is c)
    function automatic logic [2:0] sig_gates(input logic [1:0] code);
        case (code)
            LOW_PASS:  sig_gates = 3'b001;
            BAND_PASS: sig_gates = 3'b100;
            HIGH_PASS: sig_gates = 3'b110;
            NOTCH:     sig_gates = 3'b111;
        endcase
    endfunction

    logic       run_n;
    logic       reset_meta;
    logic       reset_sync_n;
    logic [COUNT_WIDTH-1:0] wake_count;
    logic       awake;
    logic [1:0] mode_meta;
    logic [1:0] mode_sync;
    logic [1:0] mode_last;
    logic [1:0] mode_active;
    logic       release_gates;
    logic [2:0] tune_meta;
    logic [2:0] tune_sync;
    logic [2:0] tune_last;

    // Treat power-down as reset
    assign run_n = rst_n & ~pd;

    // Release reset on a clock edge, assert it at once
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Short the tap filter for the first count, then raise ready after the second
    // awake rises on the edge that ends the short, and the mode and tune pins act only from then on.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            wake_count <= '0;
            tap_short  <= 1'b0;
            awake      <= 1'b0;
            ready      <= 1'b0;
        end else if (!ready) begin
            wake_count <= wake_count + 1'b1;
            tap_short  <= wake_count < COUNT_WIDTH'(WAKE_CYCLES);
            awake      <= wake_count >= COUNT_WIDTH'(WAKE_CYCLES);
            ready      <= wake_count == COUNT_WIDTH'(WAKE_CYCLES + READY_CYCLES);
        end
    end

    // Synchronise the mode pins and keep the previous code
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            mode_meta <= LOW_PASS;
            mode_sync <= LOW_PASS;
            mode_last <= LOW_PASS;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
            mode_last <= mode_sync;
        end
    end

    // Open every gate for one cycle, then close the set of a code seen twice in a row
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            mode_active   <= LOW_PASS;
            release_gates <= 1'b0;
            sig           <= sig_gates(LOW_PASS);
            ref_en        <= ~sig_gates(LOW_PASS);
        end else if (release_gates) begin
            release_gates <= 1'b0;
            sig           <= sig_gates(mode_active);
            ref_en        <= ~sig_gates(mode_active);
        end else if (awake && mode_sync == mode_last && mode_sync != mode_active) begin
            mode_active   <= mode_sync;
            release_gates <= 1'b1;
            sig           <= 3'b000;
            ref_en        <= 3'b000;
        end
    end

    // Synchronise the tune pins and keep the previous code
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            tune_meta <= RESET_CODE;
            tune_sync <= RESET_CODE;
            tune_last <= RESET_CODE;
        end else begin
            tune_meta <= tune;
            tune_sync <= tune_meta;
            tune_last <= tune_sync;
        end
    end

    // Apply a code seen twice in a row, all bits on one edge
    // The bank gates never join two driven nodes, so a code change needs no release cycle.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            tune_on <= RESET_CODE;
        else if (awake && tune_sync == tune_last)
            tune_on <= tune_sync;
    end

endmodule
