// Reset and table load of the model testbenches, included in the module body

`include "tarseq_frame.svh"

localparam int POLL_CYCLES = 13;
localparam int SETTLE_CYCLES = 4;

// The frame comes as one bit a line, in send order
logic  frame [FRAME_BITS];
string bits_path;

task automatic reset_and_load();
    if (!$value$plusargs("serial_bits=%s", bits_path))
        $fatal(1, "model testbench: no +serial_bits=FILE");
    $readmemb(bits_path, frame);
    for (int k = 0; k < FRAME_BITS; k++)
        if (frame[k] !== 1'b0 && frame[k] !== 1'b1)
            $fatal(1, "model testbench: '%0s' has no bit %0d", bits_path, k);

    // RST_N's declared low value makes no edge, and the serial port's flops
    // reset only on one, so RST_N is raised and brought low again first.
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #22 rst_n = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk);
    for (int k = 0; k < FRAME_BITS; k++) begin
        sdi = frame[k];
        #3 sclk = 1'b1;
        #5 sclk = 1'b0;
        #2;
    end
    @(negedge clk);
    #1 sload = 1'b1;
    repeat (POLL_CYCLES) @(posedge clk);
    #1;
    if (table_ok !== 1'b1) $fatal(1, "model testbench: the table was not taken");
    sload = 1'b0;
    repeat (SETTLE_CYCLES) @(posedge clk);
endtask
