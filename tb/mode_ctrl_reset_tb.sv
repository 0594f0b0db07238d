// mode_ctrl reset test
`timescale 1ns / 1ps

module mode_ctrl_reset_tb;

    localparam real PERIOD_NS = 20.0;
    localparam int  UNITS = 4;

    logic [UNITS-1:0]      clk = '0;
    logic [UNITS-1:0]      clock_on = '0;
    logic [UNITS-1:0]      rst_n;
    logic [UNITS-1:0][1:0] mode;
    logic [UNITS-1:0][2:0] sig;
    logic [UNITS-1:0][2:0] ref_en;

    int failures = 0;
    int checks = 0;

    // One instance for each case, so that each starts with unknown registers
    for (genvar k = 0; k < UNITS; k++) begin : unit
        mode_ctrl dut (
            .clk   (clk[k]),
            .rst_n (rst_n[k]),
            .mode  (mode[k]),
            .sig   (sig[k]),
            .ref_en(ref_en[k])
        );

        always #(PERIOD_NS / 2.0) if (clock_on[k]) clk[k] = ~clk[k];
    end

    // Mode table as {ref_en, sig}
    function automatic logic [5:0] gates(input logic [1:0] code);
        case (code)
            2'b00:   gates = {3'b110, 3'b001};
            2'b01:   gates = {3'b011, 3'b100};
            2'b10:   gates = {3'b001, 3'b110};
            default: gates = {3'b000, 3'b111};
        endcase
    endfunction

    // Copy the outputs before $isunknown, because Icarus 13 gives it a wrong result on an element picked by a variable.
    task automatic check_outputs(input int k, input string when, input bit compare, input logic [1:0] code);
        logic [5:0] outputs;
        outputs = {ref_en[k], sig[k]};
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("  FAIL at %0.1f ns: %s, sig %b and ref_en %b", $realtime, when, sig[k], ref_en[k]);
        end else if (compare && outputs !== gates(code)) begin
            failures++;
            $display("  FAIL at %0.1f ns: %s, sig %b and ref_en %b, expected %b", $realtime, when, sig[k], ref_en[k],
                     gates(code));
        end
    endtask

    // Assert reset with unknown registers, release it in a known mode
    // A hold of zero cycles is a pulse of 5 ns that no clk edge sees.
    task automatic run_case(input int k, input string label, input bit clocked, input int hold_cycles,
                            input logic [1:0] mode_in_reset, input logic [1:0] mode_released);
        int start_failures;
        logic [5:0] outputs;
        start_failures = failures;
        mode[k] = mode_in_reset;

        // Check that the case starts unknown
        outputs = {ref_en[k], sig[k]};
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
        check_outputs(k, "reset asserted", 1'b1, 2'b00);

        // Hold it
        if (clocked) begin
            repeat (hold_cycles) begin
                @(posedge clk[k]);
                #2;
                check_outputs(k, "in reset", 1'b1, 2'b00);
            end
            if (hold_cycles > 0) begin
                @(posedge clk[k]);
                #8;
            end else begin
                #3;
            end
        end else begin
            #50;
            check_outputs(k, "in reset", 1'b1, 2'b00);
        end

        // Release it in a known mode
        mode[k] = mode_released;
        #1;
        rst_n[k] = 1'b1;
        #1;
        check_outputs(k, "reset released", 1'b1, 2'b00);
        if (!clocked) begin
            #20;
            clock_on[k] = 1'b1;
        end
        repeat (15) begin
            @(posedge clk[k]);
            #2;
            check_outputs(k, "after release", 1'b0, 2'b00);
        end
        check_outputs(k, "settled", 1'b1, mode_released);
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

        run_case(0, "clock stopped, reset from high, mode unknown", 1'b0, 0, 2'bxx, 2'b10);
        run_case(1, "clock running, reset from unknown, mode floating", 1'b1, 5, 2'bzz, 2'b11);
        run_case(2, "clock running, 5 ns reset pulse, mode unknown", 1'b1, 0, 2'bxx, 2'b01);
        run_case(3, "clock stopped, reset from unknown, mode floating", 1'b0, 0, 2'bzz, 2'b00);

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
