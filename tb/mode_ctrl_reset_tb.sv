// mode_ctrl reset test
`timescale 1ns / 1ps

module mode_ctrl_reset_tb;

    localparam real PERIOD_NS = 20.0;
    localparam int  UNITS = 4;

    localparam logic [2:0] RESET_CODE = 3'd4;

    logic [UNITS-1:0]      clk = '0;
    logic [UNITS-1:0]      clock_on = '0;
    logic [UNITS-1:0]      rst_n;
    logic [UNITS-1:0][1:0] mode;
    logic [UNITS-1:0][2:0] tune;
    logic [UNITS-1:0][2:0] sig;
    logic [UNITS-1:0][2:0] ref_en;
    logic [UNITS-1:0][2:0] tune_on;

    int failures = 0;
    int checks = 0;

    // One instance for each case, so that each starts with unknown registers
    for (genvar k = 0; k < UNITS; k++) begin : unit
        mode_ctrl dut (
            .clk    (clk[k]),
            .rst_n  (rst_n[k]),
            .mode   (mode[k]),
            .tune   (tune[k]),
            .sig    (sig[k]),
            .ref_en (ref_en[k]),
            .tune_on(tune_on[k])
        );

        always #(PERIOD_NS / 2.0) if (clock_on[k]) clk[k] = ~clk[k];
    end

    // Outputs as {tune_on, ref_en, sig} for a mode and a tune code
    function automatic logic [8:0] expected(input logic [1:0] code, input logic [2:0] tune_code);
        case (code)
            2'b00:   expected = {tune_code, 3'b110, 3'b001};
            2'b01:   expected = {tune_code, 3'b011, 3'b100};
            2'b10:   expected = {tune_code, 3'b001, 3'b110};
            default: expected = {tune_code, 3'b000, 3'b111};
        endcase
    endfunction

    // Copy the outputs before $isunknown, because Icarus 13 gives it a wrong result on an element picked by a variable.
    task automatic check_outputs(input int k, input string when, input bit compare, input logic [1:0] code,
                                 input logic [2:0] tune_code);
        logic [8:0] outputs;
        outputs = {tune_on[k], ref_en[k], sig[k]};
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("  FAIL at %0.1f ns: %s, sig %b, ref_en %b and tune_on %b", $realtime, when, sig[k], ref_en[k],
                     tune_on[k]);
        end else if (compare && outputs !== expected(code, tune_code)) begin
            failures++;
            $display("  FAIL at %0.1f ns: %s, sig %b, ref_en %b and tune_on %b, expected %b", $realtime, when, sig[k],
                     ref_en[k], tune_on[k], expected(code, tune_code));
        end
    endtask

    // Assert reset with unknown registers, release it in a known mode and code
    // A hold of zero cycles is a pulse of 5 ns that no clk edge sees.
    task automatic run_case(input int k, input string label, input bit clocked, input int hold_cycles,
                            input logic [1:0] mode_in_reset, input logic [1:0] mode_released,
                            input logic [2:0] tune_in_reset, input logic [2:0] tune_released);
        int start_failures;
        logic [8:0] outputs;
        start_failures = failures;
        mode[k] = mode_in_reset;
        tune[k] = tune_in_reset;

        // Check that the case starts unknown
        outputs = {tune_on[k], ref_en[k], sig[k]};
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
        rst_n[k] = 1'b1;
        #1;
        check_outputs(k, "reset released", 1'b1, 2'b00, RESET_CODE);
        if (!clocked) begin
            #20;
            clock_on[k] = 1'b1;
        end
        repeat (15) begin
            @(posedge clk[k]);
            #2;
            check_outputs(k, "after release", 1'b0, 2'b00, RESET_CODE);
        end
        check_outputs(k, "settled", 1'b1, mode_released, tune_released);
        $display("%s: %s", label, failures == start_failures ? "passed" : "failed");
    endtask

    // Stop a test that hangs
    initial begin
        #100us;
        $fatal(1, "error: mode_ctrl_reset_tb did not finish");
    end

    initial begin
        rst_n = {1'bx, 1'b1, 1'bx, 1'b1};
        mode = 'x;
        tune = 'x;

        run_case(0, "clock stopped, reset from high, pins unknown", 1'b0, 0, 2'bxx, 2'b10, 3'bxxx, 3'd7);
        run_case(1, "clock running, reset from unknown, pins floating", 1'b1, 5, 2'bzz, 2'b11, 3'bzzz, 3'd0);
        run_case(2, "clock running, 5 ns reset pulse, pins unknown", 1'b1, 0, 2'bxx, 2'b01, 3'bx0z, 3'd3);
        run_case(3, "clock stopped, reset from unknown, pins floating", 1'b0, 0, 2'bzz, 2'b00, 3'bzzz, 3'd4);

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
