// Model and clock shared by the records
`include "record_parameters.svh"

localparam real PI = 3.14159265358979;

real vdd, vss, vin, vcm, out;
logic clk, rst_n, ready;
logic pd = 1'b0;
logic [1:0] mode;
logic [2:0] tune = 3'd4;

dvcc_filter #(`RECORD_PARAMETERS) dut (
    .vdd(vdd), .vss(vss), .vin(vin), .vcm(vcm), .out(out),
    .clk(clk), .rst_n(rst_n), .pd(pd), .mode(mode), .tune(tune), .ready(ready)
);

// Run the 50 MHz mode clock
initial clk = 1'b0;
always #10 clk = ~clk;

// Release reset and wait for ready
// The mode and tune pins act only after the first wake-up count, so a record that changes them waits here.
task automatic wake_up;
    rst_n = 1'b1;
    repeat (660) @(posedge clk);
    if (ready !== 1'b1) begin
        $display("error: ready did not rise within 660 clk cycles of the reset release");
        $fatal(1);
    end
endtask
