// Model and clock shared by the records
`include "record_parameters.svh"

localparam real PI = 3.14159265358979;

real vdd, vss, vin, vcm, out;
logic clk, rst_n;
logic [1:0] mode;
logic [2:0] tune = 3'd4;

dvcc_filter #(`RECORD_PARAMETERS) dut (
    .vdd(vdd), .vss(vss), .vin(vin), .vcm(vcm), .out(out),
    .clk(clk), .rst_n(rst_n), .mode(mode), .tune(tune)
);

// Run the 50 MHz mode clock
initial clk = 1'b0;
always #10 clk = ~clk;
