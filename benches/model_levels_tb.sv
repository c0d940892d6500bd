// Static levels of the model: a table through the serial port, then every code.

`timescale 1ns/1ps

module model_levels_tb;

    localparam int IMAGE_BITS = 378;
    localparam int POLL_CYCLES = 13;
    localparam int SETTLE_CYCLES = 4;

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

    // The image comes as one bit a line, in send order
    logic image [IMAGE_BITS];
    string bits_path;

    initial begin
        if (!$value$plusargs("serial_bits=%s", bits_path))
            $fatal(1, "model_levels_tb: no +serial_bits=FILE");
        $readmemb(bits_path, image);
        for (int k = 0; k < IMAGE_BITS; k++)
            if (image[k] !== 1'b0 && image[k] !== 1'b1)
                $fatal(1, "model_levels_tb: '%0s' has no bit %0d", bits_path, k);

        // Reset, then the table
        #23 rst_n = 1'b1;
        repeat (SETTLE_CYCLES) @(posedge clk);
        for (int k = 0; k < IMAGE_BITS; k++) begin
            sdi = image[k];
            #3 sclk = 1'b1;
            #5 sclk = 1'b0;
            #2;
        end
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (POLL_CYCLES) @(posedge clk);
        #1;
        if (table_ok !== 1'b1) $fatal(1, "model_levels_tb: the table was not taken");
        sload = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);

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
