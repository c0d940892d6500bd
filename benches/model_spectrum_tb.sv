// Output waveform of the model for a coherent tone, sampled on a fine grid.

`timescale 1ns/1ps

module model_spectrum_tb;

    localparam int IMAGE_BITS = 378;
    localparam int POLL_CYCLES = 13;
    localparam int SETTLE_CYCLES = 4;
    localparam int RECORD = 4096;           // CLK periods
    localparam int WARM_UP = 64;            // periods before the record
    localparam int PER_PERIOD = 16;         // samples a CLK period
    localparam real STEP_NS = 10.0 / PER_PERIOD;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:0] code = '0;
    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       sload = 1'b0;
    logic       sdo, table_ok;
    real        ioutp, ioutn;

    tarseq_model #(.STEP_NS(STEP_NS)) model (.*);

    always #5 clk = ~clk;

    logic       image [IMAGE_BITS];
    logic [9:0] tone [RECORD];
    string      bits_path, tone_path;
    int         samples;
    event       record_start;

    initial begin
        if (!$value$plusargs("serial_bits=%s", bits_path) || !$value$plusargs("tone=%s", tone_path))
            $fatal(1, "model_spectrum_tb: needs +serial_bits=FILE and +tone=FILE");
        $readmemb(bits_path, image);
        $readmemh(tone_path, tone);
        for (int k = 0; k < IMAGE_BITS; k++)
            if (image[k] !== 1'b0 && image[k] !== 1'b1)
                $fatal(1, "model_spectrum_tb: '%0s' has no bit %0d", bits_path, k);
        for (int k = 0; k < RECORD; k++)
            if ($isunknown(tone[k]))
                $fatal(1, "model_spectrum_tb: '%0s' has no code %0d", tone_path, k);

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
        if (table_ok !== 1'b1) $fatal(1, "model_spectrum_tb: the table was not taken");
        sload = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);

        // Tone, one code a period, set just after each falling edge
        @(negedge clk);
        for (int n = 0; n < WARM_UP + RECORD + 1; n++) begin
            if (n == WARM_UP) -> record_start;
            #1 code = tone[n % RECORD];
            @(negedge clk);
        end
        wait (samples == RECORD * PER_PERIOD);
        $finish(0);
    end

    // Samples of the record, half a step after each model update
    initial begin
        int file;
        samples = 0;
        file = $fopen("samples.txt", "w");
        @(record_start);
        #(STEP_NS / 2);
        for (int k = 0; k < RECORD * PER_PERIOD; k++) begin
            $fdisplay(file, "%.12e", ioutp - ioutn);
            samples++;
            #(STEP_NS);
        end
        $fclose(file);
    end

endmodule
