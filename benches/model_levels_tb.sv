// Static levels of the model: a table through the serial port, then every code.

`timescale 1ns/1ps

module model_levels_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [9:0]  code = '0;
    logic        sclk = 1'b0;
    logic        sdi = 1'b0;
    logic        sload = 1'b0;
    logic [62:0] t;
    logic [3:0]  b;
    logic        sdo, table_ok;
    real         ioutp, ioutn;

    tarseq_decoder decoder (.*);
    tarseq_model_levels levels (.t, .b, .ioutp, .ioutn);

    always #5 clk = ~clk;

    `include "model_table_load.svh"

    initial begin
        reset_and_load();

        // A code set after the falling edge reaches T on the next falling edge
        @(negedge clk);
        for (int value = 0; value < 1024; value++) begin
            #1 code = 10'(value);
            @(negedge clk);
            #1 $display("level %0d %.12e %.12e", value, ioutp, ioutn);
        end
        $finish(0);
    end

endmodule
