// Real-number model of the Tarseq DAC.
// The decoder is the RTL itself. Every cell is retimed on the rising CLK as its
// driver does, and its on-fraction then moves toward its new state after its own
// on or off delay, along its own on or off time constant. The output currents are
// the static load-line solution with each cell's current weighted by that fraction.

`timescale 1ns/1ps

// Output currents
//
// Cell k carries I_k and is on by the fraction f_k, which is 0 or 1 in the static
// levels. With the outputs held at V_h, the current into OUTP is
//   I_P = I_P0 + sum f_k I_k + G_P * (V_P - V_h),
//   G_P = g_on * sum f_k I_k + g_off * sum (1 - f_k),
// and into OUTN, with every cell's current counted there when all are off,
//   I_N = I_N0 - sum f_k I_k + G_N * (V_N - V_h),
//   G_N = g_on * sum (1 - f_k) I_k + g_off * sum f_k.
// Each output is also its load's current, I = (AVDD - V) / R, which fixes V.
//
// Cell dynamics
//
// A cell retimed to the state s (1 on, 0 off) by the CLK rise at t_e starts to move
// at t_s = t_e + d, from the fraction f_s it has then:
//   f_k(t) = s + (f_s - s) * exp(-(t - t_s) / tau),   t >= t_s,
// with d and tau the cell's on figures when s = 1 and its off figures when s = 0.
// Every d must be shorter than the CLK period, so that each move has started
// before the next rise retimes the cell.

package tarseq_model_pkg;

    localparam int UNITS = 63;
    localparam int CELLS = UNITS + 4;

    typedef enum int {
        UNKNOWN, AVDD, HOLD, LOAD_P, LOAD_N, BASE_P, BASE_N, G_ON, G_OFF,
        CURRENT, ON_DELAY, OFF_DELAY, ON_TAU, OFF_TAU
    } name_kind_t;

    localparam int STATIC_FIGURES = 8;   // AVDD to G_OFF

    // Kind of a parameter name, and its cell for the per-cell names
    // Cells are numbered as the file names them: unit0 to unit62, then lsb0 to lsb3.
    task automatic classify(input string name, output name_kind_t kind, output int index);
        int    first, count, stop;
        string digits, suffix;

        // Icarus compares a string with a literal only through ==, not in a case
        kind = UNKNOWN;
        index = -1;
        if (name == "avdd_v")            kind = AVDD;
        else if (name == "hold_v")       kind = HOLD;
        else if (name == "load_p_ohm")   kind = LOAD_P;
        else if (name == "load_n_ohm")   kind = LOAD_N;
        else if (name == "base_p_a")     kind = BASE_P;
        else if (name == "base_n_a")     kind = BASE_N;
        else if (name == "g_on_s_per_a") kind = G_ON;
        else if (name == "g_off_s")      kind = G_OFF;
        if (kind != UNKNOWN) return;

        // Cell names, digits read by hand because %d would take the underscore too
        if (name.len() > 4 && name.substr(0, 3) == "unit") begin
            first = 4;
            count = UNITS;
        end else if (name.len() > 3 && name.substr(0, 2) == "lsb") begin
            first = 3;
            count = 4;
        end else
            return;
        stop = first;
        while (stop < name.len() && name[stop] >= "0" && name[stop] <= "9") stop++;
        if (stop == first || stop >= name.len() - 1 || name[stop] != "_") return;
        if (stop - first > 1 && name[first] == "0") return;
        digits = name.substr(first, stop - 1);
        index = digits.atoi();
        if (index >= count) begin
            index = -1;
            return;
        end
        if (count == 4) index += UNITS;

        suffix = name.substr(stop + 1, name.len() - 1);
        if (suffix == "a")                 kind = CURRENT;
        else if (suffix == "on_delay_ns")  kind = ON_DELAY;
        else if (suffix == "off_delay_ns") kind = OFF_DELAY;
        else if (suffix == "on_tau_ns")    kind = ON_TAU;
        else if (suffix == "off_tau_ns")   kind = OFF_TAU;
        else                               index = -1;
    endtask

    // One line of the parameter file, "name value"
    // valid is 0 for a blank line; any other line that does not parse stops the run.
    task automatic read_line(input string path, input string line, output bit valid,
                             output name_kind_t kind, output int index, output real value);
        string name;
        int    found;

        valid = 1'b0;
        kind = UNKNOWN;
        index = -1;
        if ($sscanf(line, "%s", name) != 1) return;
        found = $sscanf(line, "%s %f", name, value);
        if (found != 2) $fatal(1, "tarseq_model: unparsed line in '%0s': %0s", path, line);
        valid = 1'b1;
        classify(name, kind, index);
        if (kind == UNKNOWN) $fatal(1, "tarseq_model: unknown parameter '%0s' in '%0s'", name, path);
    endtask

    // Current of one output, where the cells' line meets the load's line
    function automatic real side(real avdd, real hold_v, real base, real on_current, real conductance,
                                 real load);
        real volts;
        volts = (avdd / load - base - on_current + conductance * hold_v) / (1.0 / load + conductance);
        return (avdd - volts) / load;
    endfunction

endpackage


// Static output currents of the cells and loads
// The parameter file may hold the dynamic figures too, which this module skips.
module tarseq_model_levels (
    input  logic [62:0] t,
    input  logic [3:0]  b,
    output real         ioutp,
    output real         ioutn
);

    import tarseq_model_pkg::*;

    real avdd, hold_v, load_p, load_n, base_p, base_n, g_on, g_off;
    real cells [0:CELLS-1];
    bit  loaded = 1'b0;

    // Parameter file
    // A missing or unknown name stops the simulation, so no figure falls back to a default.
    initial begin
        string      path, line;
        int         file, index;
        real        value;
        bit         valid;
        name_kind_t kind;
        bit [STATIC_FIGURES-1:0] figures_seen;
        bit [CELLS-1:0]          cells_seen;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "tarseq_model: no +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tarseq_model: cannot open parameter file '%0s'", path);
        figures_seen = '0;
        cells_seen = '0;
        while ($fgets(line, file)) begin
            read_line(path, line, valid, kind, index, value);
            if (!valid) continue;
            case (kind)
                AVDD:    avdd = value;
                HOLD:    hold_v = value;
                LOAD_P:  load_p = value;
                LOAD_N:  load_n = value;
                BASE_P:  base_p = value;
                BASE_N:  base_n = value;
                G_ON:    g_on = value;
                G_OFF:   g_off = value;
                CURRENT: begin
                    cells[index] = value;
                    cells_seen[index] = 1'b1;
                end
                default: ;
            endcase
            if (kind >= AVDD && kind <= G_OFF) figures_seen[kind - AVDD] = 1'b1;
        end
        $fclose(file);
        if (!(&figures_seen) || !(&cells_seen))
            $fatal(1, "tarseq_model: '%0s' lacks static parameters (figures %b, cells %b)",
                   path, figures_seen, cells_seen);
        loaded = 1'b1;
    end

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
            ioutp = side(avdd, hold_v, base_p, on_current, g_on * on_current + g_off * (CELLS - on_count), load_p);
            ioutn = side(avdd, hold_v, base_n, -on_current, g_on * off_current + g_off * on_count, load_n);
        end
    end

endmodule


// The converter: decoder, retiming, and the cells' moves on the static load lines
// The outputs are evaluated every STEP_NS, over the cells still moving only. A cell
// is taken as rested RESTED_TAUS time constants after its move starts, within 1e-9
// of its state.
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

    import tarseq_model_pkg::*;

    localparam real RESTED_TAUS = 21.0;

    logic [62:0] t;
    logic [3:0]  b;

    tarseq_decoder decoder (
        .clk, .rst_n, .code, .sclk, .sdi, .sload, .t, .b, .sdo, .table_ok
    );

    // Parameters
    real avdd, hold_v, load_p, load_n, base_p, base_n, g_on, g_off;
    real current [0:CELLS-1];
    real on_delay [0:CELLS-1];
    real off_delay [0:CELLS-1];
    real on_tau [0:CELLS-1];
    real off_tau [0:CELLS-1];
    real longest_delay;
    bit  loaded = 1'b0;

    // Moves of the cells
    // Each cell keeps the move in progress and the one before it, because a move that
    // a CLK rise starts begins only after the cell's delay.
    logic [CELLS-1:0] state = '0;
    logic [CELLS-1:0] previous_state = '0;
    real since [0:CELLS-1];
    real start [0:CELLS-1];
    real tau [0:CELLS-1];
    real previous_since [0:CELLS-1];
    real previous_start [0:CELLS-1];
    real previous_tau [0:CELLS-1];

    // Cells still moving, and the sums over the rested ones
    int  moving [0:CELLS-1];
    int  moving_count = 0;
    logic [CELLS-1:0] is_moving = '0;
    real rested_on_current, rested_on_count, total_current;

    initial begin
        string      path, line;
        int         file, index;
        real        value;
        bit         valid;
        name_kind_t kind;
        bit [STATIC_FIGURES-1:0] figures_seen;
        bit [CELLS-1:0]          seen [0:4];

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "tarseq_model: no +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tarseq_model: cannot open parameter file '%0s'", path);
        figures_seen = '0;
        for (int k = 0; k < 5; k++) seen[k] = '0;
        while ($fgets(line, file)) begin
            read_line(path, line, valid, kind, index, value);
            if (!valid) continue;
            case (kind)
                AVDD:      avdd = value;
                HOLD:      hold_v = value;
                LOAD_P:    load_p = value;
                LOAD_N:    load_n = value;
                BASE_P:    base_p = value;
                BASE_N:    base_n = value;
                G_ON:      g_on = value;
                G_OFF:     g_off = value;
                CURRENT:   current[index] = value;
                ON_DELAY:  on_delay[index] = value;
                OFF_DELAY: off_delay[index] = value;
                ON_TAU:    on_tau[index] = value;
                OFF_TAU:   off_tau[index] = value;
                default: ;
            endcase
            if (kind >= AVDD && kind <= G_OFF) figures_seen[kind - AVDD] = 1'b1;
            else seen[kind - CURRENT][index] = 1'b1;
        end
        $fclose(file);

        if (!(&figures_seen) || !(&seen[0]))
            $fatal(1, "tarseq_model: '%0s' lacks static parameters (figures %b, cells %b)",
                   path, figures_seen, seen[0]);
        for (int k = 1; k < 5; k++)
            if (!(&seen[k]))
                $fatal(1, "tarseq_model: '%0s' lacks %0s figures (cells %b)", path,
                       k == 1 ? "on delay" : k == 2 ? "off delay" : k == 3 ? "on tau" : "off tau", seen[k]);

        // NaN fails these tests too
        longest_delay = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            if (!(on_delay[k] >= 0.0) || !(off_delay[k] >= 0.0))
                $fatal(1, "tarseq_model: cell %0d has a negative delay (on %g ns, off %g ns)",
                       k, on_delay[k], off_delay[k]);
            if (!(on_tau[k] > 0.0) || !(off_tau[k] > 0.0))
                $fatal(1, "tarseq_model: cell %0d has a time constant that is not positive (on %g ns, off %g ns)",
                       k, on_tau[k], off_tau[k]);
            if (on_delay[k] > longest_delay) longest_delay = on_delay[k];
            if (off_delay[k] > longest_delay) longest_delay = off_delay[k];
        end

        // Every cell rests off. The time constant of that rest is never used, but a
        // zero would give 0/0 when the cell's first move copies it.
        total_current = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            tau[k] = 1.0;
            total_current += current[k];
        end
        rested_on_current = 0.0;
        rested_on_count = 0.0;
        evaluate($realtime);
        loaded = 1'b1;
    end

    function automatic real fraction(int k, real now);
        if (now >= since[k])
            return state[k] + (start[k] - state[k]) * $exp(-(now - since[k]) / tau[k]);
        return previous_state[k] + (previous_start[k] - previous_state[k])
               * $exp(-(now - previous_since[k]) / previous_tau[k]);
    endfunction

    // A cell leaves the rested sums when its move is set and comes back when it rests
    function automatic void wake(int k);
        if (is_moving[k]) return;
        is_moving[k] = 1'b1;
        moving[moving_count] = k;
        moving_count++;
        if (state[k]) begin
            rested_on_current -= current[k];
            rested_on_count -= 1.0;
        end
    endfunction

    function automatic void evaluate(real now);
        real on_current, on_count, part;
        int  kept, k;

        on_current = rested_on_current;
        on_count = rested_on_count;
        kept = 0;
        for (int i = 0; i < moving_count; i++) begin
            k = moving[i];
            part = fraction(k, now);
            on_current += part * current[k];
            on_count += part;
            if (now >= since[k] + RESTED_TAUS * tau[k]) begin
                is_moving[k] = 1'b0;
                if (state[k]) begin
                    rested_on_current += current[k];
                    rested_on_count += 1.0;
                end
            end else begin
                moving[kept] = k;
                kept++;
            end
        end
        moving_count = kept;

        ioutp = side(avdd, hold_v, base_p, on_current, g_on * on_current + g_off * (CELLS - on_count), load_p);
        ioutn = side(avdd, hold_v, base_n, -on_current, g_on * (total_current - on_current) + g_off * on_count,
                     load_n);
    endfunction

    // Retiming
    // The period is measured between consecutive rises, so a delay that would let a
    // rise pass before the cell's last move starts stops the run.
    real last_rise = -1.0;

    always @(posedge clk) begin
        logic [CELLS-1:0] next;
        real now, delay, begins;

        now = $realtime;
        if (last_rise >= 0.0 && longest_delay >= now - last_rise)
            $fatal(1, "tarseq_model: a cell delay of %g ns is not shorter than the CLK period of %g ns",
                   longest_delay, now - last_rise);
        last_rise = now;

        // Unknown data (before the decoder's reset) leaves a cell where it is
        next = {b, t};
        for (int k = 0; k < CELLS; k++)
            if ((next[k] ^ state[k]) === 1'b1) begin
                delay = next[k] ? on_delay[k] : off_delay[k];
                begins = now + delay;
                start_move(k, next[k], begins, fraction(k, begins), next[k] ? on_tau[k] : off_tau[k]);
            end
    end

    function automatic void start_move(int k, bit to, real begins, real from, real time_constant);
        previous_state[k] = state[k];
        previous_since[k] = since[k];
        previous_start[k] = start[k];
        previous_tau[k] = tau[k];
        wake(k);
        state[k] = to;
        since[k] = begins;
        start[k] = from;
        tau[k] = time_constant;
    endfunction

    initial begin
        wait (loaded);
        forever begin
            #(STEP_NS);
            evaluate($realtime);
        end
    end

endmodule
