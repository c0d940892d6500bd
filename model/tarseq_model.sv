// Real-number model of the Tarseq DAC.
// The decoder is the RTL itself. Its thermometer and binary outputs are retimed on
// the rising CLK as the drivers do, the static output currents follow from the
// measured cell currents, output conductances and loads, and each new level is
// reached after the fitted switching delay along the fitted output pole.

`timescale 1ns/1ps

// Static output currents of the cells and loads
//
// With outputs held at V_h, the current into OUTP is
//   I_P = I_P0 + sum(on) I_k + G_P * (V_P - V_h),
//   G_P = g_on * sum(on) I_k + g_off * n_off,
// and into OUTN, with every cell's current counted there when all are off,
//   I_N = I_N0 - sum(on) I_k + G_N * (V_N - V_h),
//   G_N = g_on * sum(off) I_k + g_off * n_on.
// Each output is also its load's current, I = (AVDD - V) / R, which fixes V.
module tarseq_model_levels (
    input  logic [62:0] t,
    input  logic [3:0]  b,
    output real         ioutp,
    output real         ioutn
);

    localparam int UNITS = 63;
    localparam int CELLS = UNITS + 4;

    real avdd, hold_v, load_p, load_n, base_p, base_n, g_on, g_off;
    real cells [0:CELLS-1];
    bit  loaded = 1'b0;

    // Parameter file
    // One "name value" pair a line, as the block runs write it. A missing or
    // unknown name stops the simulation, so no figure falls back to a default.
    initial begin
        string path, key;
        int    file, index;
        reg [8*24:1] name;
        real   value;
        bit [CELLS+7:0] seen;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "tarseq_model: no +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tarseq_model: cannot open parameter file '%0s'", path);
        seen = '0;
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            key = $sformatf("%0s", name);
            index = -1;
            if (key == "avdd_v")            begin avdd = value;   index = CELLS;     end
            else if (key == "hold_v")       begin hold_v = value; index = CELLS + 1; end
            else if (key == "load_p_ohm")   begin load_p = value; index = CELLS + 2; end
            else if (key == "load_n_ohm")   begin load_n = value; index = CELLS + 3; end
            else if (key == "base_p_a")     begin base_p = value; index = CELLS + 4; end
            else if (key == "base_n_a")     begin base_n = value; index = CELLS + 5; end
            else if (key == "g_on_s_per_a") begin g_on = value;   index = CELLS + 6; end
            else if (key == "g_off_s")      begin g_off = value;  index = CELLS + 7; end
            else if ($sscanf(key, "unit%d_a", index) == 1 && index >= 0 && index < UNITS)
                cells[index] = value;
            else if ($sscanf(key, "lsb%d_a", index) == 1 && index >= 0 && index < 4) begin
                index = UNITS + index;
                cells[index] = value;
            end else if (key != "delay_ns" && key != "tau_ns" && key != "delay_spread_ns" && key != "tau_spread_ns")
                $fatal(1, "tarseq_model: unknown parameter '%0s'", key);
            if (index >= 0) seen[index] = 1'b1;
        end
        $fclose(file);
        if (!(&seen)) $fatal(1, "tarseq_model: '%0s' lacks static parameters (found %b)", path, seen);
        loaded = 1'b1;
    end

    // Output level of one side, from its load line and the cells' line
    function automatic real side(real base, real on_current, real conductance, real load);
        real volts;
        volts = (avdd / load - base - on_current + conductance * hold_v) / (1.0 / load + conductance);
        return (avdd - volts) / load;
    endfunction

    always @(t, b, loaded) begin
        real on_current, off_current;
        int  on_count;

        on_current = 0.0;
        off_current = 0.0;
        on_count = 0;
        for (int k = 0; k < CELLS; k++) begin
            bit on;
            on = k < UNITS ? t[k] : b[k - UNITS];
            if (on) begin
                on_current += cells[k];
                on_count++;
            end else
                off_current += cells[k];
        end
        if (loaded) begin
            ioutp = side(base_p, on_current, g_on * on_current + g_off * (CELLS - on_count), load_p);
            ioutn = side(base_n, -on_current, g_on * off_current + g_off * on_count, load_n);
        end
    end

endmodule


// Settling of each output toward its new level
// A level taken at time t0 is reached along
//   i(t) = level + (i(t0 + delay) - level) * exp(-(t - t0 - delay) / tau),
// which the output follows in steps of STEP_NS.
module tarseq_model_settling #(
    parameter real STEP_NS = 0.1
) (
    input  logic clk,
    input  real  level,
    output real  current
);

    real delay_ns = -1.0, tau_ns = -1.0;
    real start, target, since;

    initial begin
        string path;
        int    file;
        reg [8*24:1] name;
        real   value;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "tarseq_model: no +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tarseq_model: cannot open parameter file '%0s'", path);
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            if ($sformatf("%0s", name) == "delay_ns") delay_ns = value;
            if ($sformatf("%0s", name) == "tau_ns")   tau_ns = value;
        end
        $fclose(file);
        if (delay_ns < 0.0 || tau_ns <= 0.0)
            $fatal(1, "tarseq_model: no delay_ns or tau_ns in '%0s'", path);
        start = 0.0;
        target = 0.0;
        since = 0.0;
    end

    function automatic real at(real now);
        return now <= since ? start : target + (start - target) * $exp(-(now - since) / tau_ns);
    endfunction

    // The drivers retime their data on the rising CLK
    always @(posedge clk) begin
        real taken;
        taken = level;
        #(delay_ns);
        start = at($realtime);
        target = taken;
        since = $realtime;
    end

    initial forever begin
        #(STEP_NS);
        current = at($realtime);
    end

endmodule


// The converter: decoder, retiming, static levels and settling
module tarseq_model #(
    parameter real STEP_NS = 0.1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sload,
    output logic       sdo,
    output logic       table_ok,
    output real        ioutp,
    output real        ioutn
);

    logic [62:0] t;
    logic [3:0]  b;
    real         level_p, level_n;

    tarseq_decoder decoder (
        .clk, .rst_n, .code, .sclk, .sdi, .sload, .t, .b, .sdo, .table_ok
    );

    tarseq_model_levels levels (
        .t, .b, .ioutp(level_p), .ioutn(level_n)
    );

    tarseq_model_settling #(.STEP_NS(STEP_NS)) settle_p (
        .clk, .level(level_p), .current(ioutp)
    );

    tarseq_model_settling #(.STEP_NS(STEP_NS)) settle_n (
        .clk, .level(level_n), .current(ioutn)
    );

endmodule
