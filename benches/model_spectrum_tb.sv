// Output waveform of the model for a coherent tone, sampled on a fine grid.

`timescale 1ns/1ps

module model_spectrum_tb;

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

    logic [9:0] tone [RECORD];
    string      tone_path;
    int         samples;
    event       record_start;

    `include "model_table_load.svh"

    initial begin
        if (!$value$plusargs("tone=%s", tone_path))
            $fatal(1, "model_spectrum_tb: no +tone=FILE");
        $readmemh(tone_path, tone);
        for (int k = 0; k < RECORD; k++)
            if ($isunknown(tone[k]))
                $fatal(1, "model_spectrum_tb: '%0s' has no code %0d", tone_path, k);
        reset_and_load();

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
