// Output waveform of the model for a record of codes played in a loop, sampled on a fine grid.

`timescale 1ns/1ps

module model_spectrum_tb;

    localparam int DEFAULT_RECORD = 4096;   // CLK periods
    localparam int WARM_UP = 64;            // periods before the record
    localparam int STEPS = 16;              // model evaluations a CLK period
    localparam real STEP_NS = 10.0 / STEPS;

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

    logic [9:0] codes [];
    int         record = DEFAULT_RECORD;
    int         per_period = STEPS;
    int         samples;
    event       record_start;

    `include "model_table_load.svh"

    // Code record
    // +codes=FILE (or +tone=FILE) must hold exactly +record=N codes, one in hex a line.
    // It is read by hand, so that a file of another length or an unparsed line stops the run.
    task automatic read_codes();
        string       path, line, word;
        int          file, count;
        logic [31:0] value;

        if (!$value$plusargs("codes=%s", path) && !$value$plusargs("tone=%s", path))
            $fatal(1, "model_spectrum_tb: no +codes=FILE");
        if ($value$plusargs("record=%d", record) && record < 1)
            $fatal(1, "model_spectrum_tb: +record=%0d is not a record", record);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_spectrum_tb: cannot open '%0s'", path);
        codes = new[record];
        count = 0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", word) != 1) continue;
            if ($sscanf(line, "%h", value) != 1 || $isunknown(value) || value > 1023)
                $fatal(1, "model_spectrum_tb: unparsed line in '%0s': %0s", path, line);
            if (count == record)
                $fatal(1, "model_spectrum_tb: '%0s' holds more than %0d codes", path, record);
            codes[count] = value[9:0];
            count++;
        end
        $fclose(file);
        if (count != record)
            $fatal(1, "model_spectrum_tb: '%0s' holds %0d codes, not %0d", path, count, record);
    endtask

    initial begin
        if ($value$plusargs("per_period=%d", per_period) && (per_period < 1 || STEPS % per_period != 0))
            $fatal(1, "model_spectrum_tb: +per_period=%0d does not divide %0d", per_period, STEPS);
        read_codes();
        reset_and_load();

        // Codes, one a period, set just after each falling edge
        // The record begins at the falling edge before its first code, which reaches
        // the cells on the CLK rise 15 ns later.
        @(negedge clk);
        for (int n = 0; n < WARM_UP + record + 1; n++) begin
            if (n == WARM_UP) -> record_start;
            #1 code = codes[n % record];
            @(negedge clk);
        end
        wait (samples == record * per_period);
        $finish(0);
    end

    // Samples of the record, half a model step after each evaluation that is taken
    // +per_period=N takes every (16 / N)th evaluation.
    initial begin
        int file;
        samples = 0;
        file = $fopen("samples.txt", "w");
        @(record_start);
        #(STEP_NS / 2);
        for (int k = 0; k < record * per_period; k++) begin
            $fdisplay(file, "%.12e", ioutp - ioutn);
            samples++;
            #(STEP_NS * (STEPS / per_period));
        end
        $fclose(file);
    end

endmodule
