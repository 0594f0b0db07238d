// mode_ctrl reset test
`timescale 1ns / 1ps

module mode_ctrl_reset_tb;

    localparam real PERIOD_NS = 20.0;
    localparam int  UNITS = 6;

    localparam logic [2:0] RESET_CODE = 3'd4;

    // Edges after a release at which tap_short rises and falls and ready rises, for the default counts
    // The two edges after the fall move tune_on and the switches, so only their outputs' being known is checked.
    localparam int WAKE_CYCLES    = 256;
    localparam int READY_CYCLES   = 256;
    localparam int TAP_RISE_EDGES = 3;
    localparam int TAP_FALL_EDGES = TAP_RISE_EDGES + WAKE_CYCLES;
    localparam int READY_EDGES    = TAP_FALL_EDGES + READY_CYCLES;

    logic [UNITS-1:0]      clk = '0;
    logic [UNITS-1:0]      clock_on = '0;
    logic [UNITS-1:0]      rst_n;
    logic [UNITS-1:0]      pd;
    logic [UNITS-1:0][1:0] mode;
    logic [UNITS-1:0][2:0] tune;
    logic [UNITS-1:0][2:0] sig;
    logic [UNITS-1:0][2:0] ref_en;
    logic [UNITS-1:0][2:0] tune_on;
    logic [UNITS-1:0]      tap_short;
    logic [UNITS-1:0]      ready;

    int failures = 0;
    int checks = 0;

    // One instance for each case, so that each starts with unknown registers
    for (genvar k = 0; k < UNITS; k++) begin : unit
        mode_ctrl dut (
            .clk      (clk[k]),
            .rst_n    (rst_n[k]),
            .pd       (pd[k]),
            .mode     (mode[k]),
            .tune     (tune[k]),
            .sig      (sig[k]),
            .ref_en   (ref_en[k]),
            .tune_on  (tune_on[k]),
            .tap_short(tap_short[k]),
            .ready    (ready[k])
        );

        always #(PERIOD_NS / 2.0) if (clock_on[k]) clk[k] = ~clk[k];
    end

    // Outputs as {ready, tap_short, tune_on, ref_en, sig} for a mode, a tune code and the two wake-up outputs
    function automatic logic [10:0] expected(input logic [1:0] code, input logic [2:0] tune_code, input logic tap,
                                             input logic up);
        case (code)
            2'b00:   expected = {up, tap, tune_code, 3'b110, 3'b001};
            2'b01:   expected = {up, tap, tune_code, 3'b011, 3'b100};
            2'b10:   expected = {up, tap, tune_code, 3'b001, 3'b110};
            default: expected = {up, tap, tune_code, 3'b000, 3'b111};
        endcase
    endfunction

    // Copy the outputs before $isunknown, because Icarus 13 gives it a wrong result on an element picked by a variable.
    task automatic check_outputs(input int k, input string when, input bit compare, input logic [1:0] code,
                                 input logic [2:0] tune_code, input logic tap = 1'b0, input logic up = 1'b0);
        logic [10:0] outputs;
        outputs = {ready[k], tap_short[k], tune_on[k], ref_en[k], sig[k]};
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("  FAIL at %0.1f ns: %s, sig %b, ref_en %b, tune_on %b, tap_short %b and ready %b", $realtime,
                     when, sig[k], ref_en[k], tune_on[k], tap_short[k], ready[k]);
        end else if (compare && outputs !== expected(code, tune_code, tap, up)) begin
            failures++;
            $display("  FAIL at %0.1f ns: %s, ready, tap_short, tune_on, ref_en and sig %b, expected %b", $realtime,
                     when, outputs, expected(code, tune_code, tap, up));
        end
    endtask

    // Assert reset or power-down with unknown registers, release it in a known mode and code
    // A hold of zero cycles is a pulse of 5 ns that no clk edge sees.
    task automatic run_case(input int k, input string label, input bit by_pd, input bit clocked, input int hold_cycles,
                            input logic [1:0] mode_in_reset, input logic [1:0] mode_released,
                            input logic [2:0] tune_in_reset, input logic [2:0] tune_released);
        int start_failures;
        logic [10:0] outputs;
        start_failures = failures;
        mode[k] = mode_in_reset;
        tune[k] = tune_in_reset;

        // Check that the case starts unknown
        outputs = {ready[k], tap_short[k], tune_on[k], ref_en[k], sig[k]};
        checks++;
        if (!$isunknown(outputs)) begin
            failures++;
            $display("  FAIL at %0.1f ns: outputs known before reset, so the case proves nothing", $realtime);
        end

        // Assert reset
        if (clocked) begin
            clock_on[k] = 1'b1;
            repeat (5) @(posedge clk[k]);
            #3;
        end else begin
            #5;
        end
        if (by_pd)
            pd[k] = 1'b1;
        else
            rst_n[k] = 1'b0;
        #1;
        check_outputs(k, "reset asserted", 1'b1, 2'b00, RESET_CODE);

        // Hold it
        if (clocked) begin
            repeat (hold_cycles) begin
                @(posedge clk[k]);
                #2;
                check_outputs(k, "in reset", 1'b1, 2'b00, RESET_CODE);
            end
            if (hold_cycles > 0) begin
                @(posedge clk[k]);
                #8;
            end else begin
                #3;
            end
        end else begin
            #50;
            check_outputs(k, "in reset", 1'b1, 2'b00, RESET_CODE);
        end

        // Release it in a known mode and code
        mode[k] = mode_released;
        tune[k] = tune_released;
        #1;
        if (by_pd)
            pd[k] = 1'b0;
        else
            rst_n[k] = 1'b1;
        #1;
        check_outputs(k, "reset released", 1'b1, 2'b00, RESET_CODE);
        if (!clocked) begin
            #20;
            clock_on[k] = 1'b1;
        end

        // Follow both counts edge by edge
        for (int n = 1; n <= READY_EDGES + 4; n++) begin
            @(posedge clk[k]);
            #2;
            if (n < TAP_RISE_EDGES)
                check_outputs(k, "after release", 1'b1, 2'b00, RESET_CODE);
            else if (n < TAP_FALL_EDGES)
                check_outputs(k, "in the first count", 1'b1, 2'b00, RESET_CODE, 1'b1);
            else if (n == TAP_FALL_EDGES)
                check_outputs(k, "at the end of the first count", 1'b1, 2'b00, RESET_CODE);
            else if (n <= TAP_FALL_EDGES + 2)
                check_outputs(k, "while the pins are applied", 1'b0, 2'b00, RESET_CODE);
            else
                check_outputs(k, n < READY_EDGES ? "in the second count" : "after both counts", 1'b1, mode_released,
                              tune_released, 1'b0, n >= READY_EDGES);
        end
        $display("%s: %s", label, failures == start_failures ? "passed" : "failed");
    endtask

    // Stop a test that hangs
    initial begin
        #1ms;
        $fatal(1, "error: mode_ctrl_reset_tb did not finish");
    end

    initial begin
        rst_n = {1'b1, 1'b1, 1'bx, 1'b1, 1'bx, 1'b1};
        pd = {1'bx, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
        mode = 'x;
        tune = 'x;

        run_case(0, "clock stopped, reset from high, pins unknown", 1'b0, 1'b0, 0, 2'bxx, 2'b10, 3'bxxx, 3'd7);
        run_case(1, "clock running, reset from unknown, pins floating", 1'b0, 1'b1, 5, 2'bzz, 2'b11, 3'bzzz, 3'd0);
        run_case(2, "clock running, 5 ns reset pulse, pins unknown", 1'b0, 1'b1, 0, 2'bxx, 2'b01, 3'bx0z, 3'd3);
        run_case(3, "clock stopped, reset from unknown, pins floating", 1'b0, 1'b0, 0, 2'bzz, 2'b00, 3'bzzz, 3'd4);
        run_case(4, "clock running, 5 ns power-down pulse from low, pins unknown", 1'b1, 1'b1, 0, 2'bxx, 2'b10, 3'bxxx,
                 3'd1);
        run_case(5, "clock stopped, power-down from unknown, pins floating", 1'b1, 1'b0, 0, 2'bzz, 2'b01, 3'bzzz, 3'd6);

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
