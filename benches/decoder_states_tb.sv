// Decoder's T and B at a list of codes, after a table load through the serial port and its read-back.

`timescale 1ns/1ps

module decoder_states_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [9:0]  code = '0;
    logic        sclk = 1'b0;
    logic        sdi = 1'b0;
    logic        sload = 1'b0;
    logic [62:0] t;
    logic [3:0]  b;
    logic        sdo, table_ok;

    tarseq_decoder decoder (.*);

    always #5 clk = ~clk;

    `include "model_table_load.svh"

    // Read-back
    // SLOAD raised on an empty frame, then the active frame at SDO in send
    // order, each bit sampled before its rising SCLK edge.
    task automatic read_back();
        int mismatches = 0;
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (SETTLE_CYCLES) @(posedge clk);
        #1;
        for (int k = 0; k < FRAME_BITS; k++) begin
            if (sdo !== frame[k]) mismatches++;
            sdi = 1'b0;
            #3 sclk = 1'b1;
            #5 sclk = 1'b0;
            #2;
        end
        #5 sload = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        #1;
        if (mismatches != 0)
            $fatal(1, "decoder states: %0d bits of the read-back differ from the frame", mismatches);
        if (table_ok !== 1'b1)
            $fatal(1, "decoder states: table_ok fell in the read-back");
        $display("read_back %0d bits", FRAME_BITS);
    endtask

    string codes_path;
    int    codes_file, value, count;

    initial begin
        reset_and_load();
        read_back();

        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "decoder states: no +codes=FILE");
        codes_file = $fopen(codes_path, "r");
        if (codes_file == 0) $fatal(1, "decoder states: cannot open '%0s'", codes_path);

        // A code set after the falling edge reaches T on the next falling edge
        count = 0;
        @(negedge clk);
        while ($fscanf(codes_file, "%d\n", value) == 1) begin
            if (value < 0 || value > 1023) $fatal(1, "decoder states: code %0d out of range", value);
            #1 code = 10'(value);
            @(negedge clk);
            #1 $display("state %0d %b %b %b", value, t, b, table_ok);
            count++;
        end
        $fclose(codes_file);
        $display("codes %0d", count);
        $finish(0);
    end

endmodule
