// Self-checking testbench of tarseq_decoder and the model's static levels.

`timescale 1ns/1ps

module decoder_tb;

    localparam int UNITS = 63;
    localparam int CELLS = UNITS + 4;
    localparam int IMAGE_BITS = 6 * UNITS;
    localparam int LOAD_CYCLES = 11;
    localparam int POLL_CYCLES = 13;
    localparam int SETTLE_CYCLES = 4;

    typedef logic [IMAGE_BITS-1:0] image_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [9:0]  code = '0;
    logic        sclk = 1'b0;
    logic        sdi = 1'b0;
    logic        sload = 1'b0;
    logic [62:0] t;
    logic [3:0]  b;
    logic        sdo;
    logic        table_ok;

    tarseq_decoder dut (.*);

    // Static levels of the real-number model
    real ioutp, ioutn;

    tarseq_model_levels levels (.t, .b, .ioutp, .ioutn);

    int failures = 0;
    int unknown_outputs = 0;
    int reports = 0;

    // Expected active table and TABLE_OK
    image_t expected_table;
    logic   expected_ok;

    // Clock
    // Clearing clock_enable stops CLK low after its current half period.
    bit clock_enable = 1'b1;

    initial forever begin
        #5;
        if (clock_enable || clk) clk = ~clk;
    end

    // Unknown outputs after the first reset
    bit watching = 1'b0;

    // Icarus 13 flags known values through $isunknown on this 69-bit
    // concatenation, so the reduction XOR is used. It is X whenever any bit
    // is X or Z.
    function automatic bit outputs_unknown();
        return ^{t, b, sdo, table_ok} === 1'bx;
    endfunction

    always @(t, b, sdo, table_ok)
        if (watching && outputs_unknown())
            unknown_outputs++;

    // Watchdog
    initial begin
        #2ms;
        failures++;
        $display("FAIL: watchdog");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // Helpers
    task automatic fail(input string message);
        failures++;
        if (reports < 20) begin
            $display("FAIL at %0t ns: %s", $time, message);
            reports++;
        end
    endtask

    function automatic image_t natural_order();
        for (int u = 0; u < UNITS; u++)
            natural_order[6*u +: 6] = 6'(u + 1);
    endfunction

    int unsigned random_state = 32'h1d2c_3b4a;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic image_t shuffled_order();
        int rank [UNITS];
        for (int u = 0; u < UNITS; u++) rank[u] = u + 1;
        for (int u = UNITS - 1; u > 0; u--) begin
            int other = next_random() % (u + 1);
            int swap = rank[u];
            rank[u] = rank[other];
            rank[other] = swap;
        end
        for (int u = 0; u < UNITS; u++)
            shuffled_order[6*u +: 6] = 6'(rank[u]);
    endfunction

    function automatic logic [5:0] rank_of(input image_t image, input int unit);
        return image[6*unit +: 6];
    endfunction

    function automatic image_t with_rank(input image_t image, input int unit,
                                         input logic [5:0] rank);
        with_rank = image;
        with_rank[6*unit +: 6] = rank;
    endfunction

    function automatic logic [62:0] expected_units(input image_t table_image,
                                                   input logic [9:0] value);
        for (int u = 0; u < UNITS; u++)
            expected_units[u] = value[9:4] >= rank_of(table_image, u);
    endfunction

    // Model parameters
    // The testbench reads the model's own parameter file, so both sides take
    // the cell currents from one source, but it works out every level itself.
    real avdd, hold_v, load_p, load_n, base_p, base_n, g_on, g_off;
    real cell_current [CELLS];
    bit  load_line_run;

    task automatic read_model_parameters();
        string path, name;
        real   value;
        int    file, index;
        bit [7:0]       figures_seen;
        bit [CELLS-1:0] cells_seen;

        load_line_run = $test$plusargs("load_line");
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "decoder_tb: no +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "decoder_tb: cannot open '%0s'", path);

        figures_seen = '0;
        cells_seen = '0;
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            if (name == "avdd_v")            begin avdd = value; figures_seen[0] = 1'b1; end
            else if (name == "hold_v")       begin hold_v = value; figures_seen[1] = 1'b1; end
            else if (name == "load_p_ohm")   begin load_p = value; figures_seen[2] = 1'b1; end
            else if (name == "load_n_ohm")   begin load_n = value; figures_seen[3] = 1'b1; end
            else if (name == "base_p_a")     begin base_p = value; figures_seen[4] = 1'b1; end
            else if (name == "base_n_a")     begin base_n = value; figures_seen[5] = 1'b1; end
            else if (name == "g_on_s_per_a") begin g_on = value; figures_seen[6] = 1'b1; end
            else if (name == "g_off_s")      begin g_off = value; figures_seen[7] = 1'b1; end
            else if ($sscanf(name, "unit%d_a", index) == 1 && index >= 0 && index < UNITS) begin
                cell_current[index] = value;
                cells_seen[index] = 1'b1;
            end else if ($sscanf(name, "lsb%d_a", index) == 1 && index >= 0 && index < 4) begin
                cell_current[UNITS + index] = value;
                cells_seen[UNITS + index] = 1'b1;
            end
        end
        $fclose(file);

        if (!(&figures_seen) || !(&cells_seen))
            fail($sformatf("model parameters: %0s is incomplete", path));
        if (!load_line_run && (g_on != 0.0 || g_off != 0.0))
            fail("model parameters: the code sweeps need g_on and g_off at 0");
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Current of the cells that a code turns on
    function automatic real switched_current(input image_t table_image,
                                             input logic [9:0] value);
        logic [62:0] units;
        units = expected_units(table_image, value);
        switched_current = 0.0;
        for (int u = 0; u < UNITS; u++)
            if (units[u]) switched_current += cell_current[u];
        for (int k = 0; k < 4; k++)
            if (value[k]) switched_current += cell_current[UNITS + k];
    endfunction

    // Serial port
    // The bits falling out at SDO are collected in image order, so shifting
    // an image through twice returns it.
    task automatic sclk_pulse(input logic bit_in);
        sdi = bit_in;
        #3 sclk = 1'b1;
        #5 sclk = 1'b0;
        #2;
    endtask

    task automatic shift_image(input image_t image, output image_t seen);
        for (int k = IMAGE_BITS - 1; k >= 0; k--) begin
            seen[k] = sdo;
            sclk_pulse(image[k]);
        end
    endtask

    task automatic expect_image(input image_t image, input string what);
        image_t seen;
        shift_image(image, seen);
        if (seen !== image) fail({what, ": shift register read back wrong"});
    endtask

    // Code sweep
    // A code set after the falling edge is registered on the next rising
    // edge and reaches T and B on the falling edge after that. The model's
    // levels follow T and B at once. With g_on and g_off at 0 they are exact
    // sums, and every code whose level is off counts as a failure.
    task automatic check_all_codes(input string what);
        int bad = 0;
        real switched, error_p, error_n;
        @(negedge clk);
        for (int value = 0; value < 1024; value++) begin
            #1 code = 10'(value);
            @(negedge clk);
            #1;
            if (t !== expected_units(expected_table, code) || b !== code[3:0]) begin
                if (bad == 0)
                    fail($sformatf("%s: code %0d gives t=%h b=%h", what, value, t, b));
                bad++;
            end
            switched = switched_current(expected_table, code);
            error_p = ioutp - (base_p + switched);
            error_n = ioutn - (base_n - switched);
            if (magnitude(error_p) > 1e-12 || magnitude(error_n) > 1e-12)
                fail($sformatf("%s: code %0d model level off by %.3e A (p), %.3e A (n)",
                               what, value, error_p, error_n));
        end
        if (bad > 1) fail($sformatf("%s: %0d codes wrong in all", what, bad));
        if (table_ok !== expected_ok)
            fail($sformatf("%s: table_ok=%b, expected %b", what, table_ok, expected_ok));
    endtask

    // Load
    // SLOAD rises mid-cycle, so the load ends on the 11th rising edge.
    // TABLE_OK keeps its old value through the two synchroniser cycles, is
    // low while the ranks are checked, and rises only with the copy.
    task automatic load(input image_t image, input bit valid, input bit stray_sclk,
                        input string what);
        logic old_ok;
        old_ok = table_ok;
        @(negedge clk);
        #1 sload = 1'b1;
        for (int edge_count = 1; edge_count <= POLL_CYCLES; edge_count++) begin
            if (stray_sclk) begin
                sdi = next_random() % 2;
                #1 sclk = 1'b1;
                #2 sclk = 1'b0;
            end
            @(posedge clk);
            #1;
            if (edge_count < 3 && table_ok !== old_ok)
                fail($sformatf("%s: table_ok moved before the check (edge %0d)", what, edge_count));
            if (edge_count >= 3 && edge_count < LOAD_CYCLES && table_ok !== 1'b0)
                fail($sformatf("%s: table_ok not low during the check (edge %0d)", what, edge_count));
            if (edge_count >= LOAD_CYCLES && table_ok !== valid)
                fail($sformatf("%s: table_ok=%b at edge %0d", what, table_ok, edge_count));
        end
        #5 sload = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        #1;
        if (valid) expected_table = image;
        expected_ok = valid;
    endtask

    task automatic write_and_load(input image_t image, input bit valid, input string what);
        image_t seen;
        shift_image(image, seen);
        load(image, valid, 1'b0, what);
    endtask

    task automatic reset_pulse();
        #1 rst_n = 1'b0;
        #23 rst_n = 1'b1;
        expected_table = natural_order();
        expected_ok = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
    endtask

    // SLOAD falls drop_delay after rising edge drop_edge of a load, and an
    // SCLK edge with the wrong bit follows at once.
    task automatic late_drop(input image_t image, input int drop_edge,
                             input int drop_delay, input bit copied, input string what);
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (drop_edge) @(posedge clk);
        #(drop_delay) sload = 1'b0;
        sclk_pulse(~image[IMAGE_BITS-1]);
        repeat (SETTLE_CYCLES + 2) @(posedge clk);
        #1;
        if (copied) expected_table = image;
        expected_ok = copied;
        check_all_codes(what);
        expect_image(image, what);
    endtask

    // Load line at one code
    // We solve I = (AVDD - V) / R and I = base + on + G (V - hold) for I
    // directly, with G of each side from the cells that are on and off.
    task automatic check_load_line(input logic [9:0] value);
        real switched, idle, conductance_p, conductance_n, expected_p, expected_n;
        int  on_count;

        @(negedge clk);
        #1 code = value;
        @(negedge clk);
        #1;
        switched = switched_current(expected_table, value);
        idle = switched_current(expected_table, 10'd1023) - switched;
        on_count = $countones(expected_units(expected_table, value)) + $countones(value[3:0]);
        conductance_p = g_on * switched + g_off * (CELLS - on_count);
        conductance_n = g_on * idle + g_off * on_count;
        expected_p = (base_p + switched + conductance_p * (avdd - hold_v))
                     / (1.0 + conductance_p * load_p);
        expected_n = (base_n - switched + conductance_n * (avdd - hold_v))
                     / (1.0 + conductance_n * load_n);

        if (magnitude(ioutp - expected_p) > 1e-9 * magnitude(expected_p))
            fail($sformatf("load line: code %0d gives %.9e A at outp, expected %.9e A",
                           value, ioutp, expected_p));
        if (magnitude(ioutn - expected_n) > 1e-9 * magnitude(expected_n))
            fail($sformatf("load line: code %0d gives %.9e A at outn, expected %.9e A",
                           value, ioutn, expected_n));
    endtask

    // Cases
    image_t first, second, third, fourth, fifth, sixth;
    image_t seen;

    initial begin
        read_model_parameters();
        first = shuffled_order();
        second = shuffled_order();
        third = shuffled_order();
        fourth = shuffled_order();
        fifth = shuffled_order();
        sixth = shuffled_order();

        // Reset and natural order
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        if (outputs_unknown()) unknown_outputs++;
        #30 rst_n = 1'b1;
        expected_table = natural_order();
        expected_ok = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        if (sdo !== 1'b0 || table_ok !== 1'b0) fail("reset: sdo or table_ok high");

        if (load_line_run) begin
            check_load_line(10'd0);
            check_load_line(10'd1023);
        end else
            table_cases();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // The table cases follow the reset above, with the natural order active
    task automatic table_cases();
        check_all_codes("natural order after reset");

        // Read-back by shifting an image through twice
        shift_image(first, seen);
        if (seen !== '0) fail("reset did not clear the shift register");
        expect_image(first, "read-back");

        // Programmed table
        load(first, 1'b1, 1'b0, "first table");
        check_all_codes("first table");

        // SCLK edge in every cycle of the check window
        // The held image is the one checked and copied, and it is still in
        // the shift register afterwards.
        shift_image(second, seen);
        load(second, 1'b1, 1'b1, "stray sclk");
        check_all_codes("stray sclk");
        expect_image(second, "stray sclk");

        // Rank 0 and a repeated rank, after a good load
        shift_image(third, seen);
        load(third, 1'b1, 1'b0, "third table");
        write_and_load(with_rank(fourth, 62, 6'd0), 1'b0, "rank 0 in unit 62");
        check_all_codes("rank 0 in unit 62");
        write_and_load(with_rank(fourth, 5, 6'd0), 1'b0, "rank 0 in unit 5");
        check_all_codes("rank 0 in unit 5");
        write_and_load(with_rank(fourth, 17, rank_of(fourth, 40)), 1'b0, "repeated rank");
        check_all_codes("repeated rank");
        write_and_load(with_rank(fourth, 8, rank_of(fourth, 9)), 1'b0, "repeat in one group");
        check_all_codes("repeat in one group");

        // Second load after a good one, valid then invalid
        write_and_load(fourth, 1'b1, "load after rejects");
        write_and_load(fifth, 1'b1, "second valid load");
        check_all_codes("second valid load");
        write_and_load(with_rank(sixth, 30, rank_of(sixth, 31)), 1'b0, "second invalid load");
        check_all_codes("second invalid load");

        // SLOAD falling early
        write_and_load(sixth, 1'b1, "good load before early drop");
        shift_image(first, seen);
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (6) @(posedge clk);
        #1 sload = 1'b0;
        repeat (20) @(posedge clk);
        #1;
        expected_ok = 1'b0;
        check_all_codes("sload falling early");
        expect_image(first, "sload falling early");

        // SLOAD dropped one cycle before the copy, SCLK edge right after
        // The synchronised SLOAD falls on the 10th edge, one cycle before the
        // copy, so the copy is abandoned and TABLE_OK stays low. The pin
        // itself must fall before the 9th edge for that. The SCLK edge comes
        // while the synchroniser still shows SLOAD high, so the image must
        // not move.
        write_and_load(sixth, 1'b1, "good load before late drop");
        shift_image(second, seen);
        late_drop(second, 8, 4, 1'b0, "late drop");

        // SLOAD dropped after the 9th edge
        // The drop is seen only after the copy edge, so the checked image is
        // copied. The SCLK edge right after the drop must reach neither the
        // copy nor the shift register.
        write_and_load(sixth, 1'b1, "good load before drop at edge 9");
        shift_image(third, seen);
        late_drop(third, 9, 4, 1'b1, "drop after edge 9");
        write_and_load(sixth, 1'b1, "good load before drop at edge 10");
        shift_image(fourth, seen);
        late_drop(fourth, 10, 1, 1'b1, "drop after edge 10");

        // SLOAD with CLK stopped
        // Nothing is taken without CLK. The SLOAD edge waits in the
        // synchroniser, T, B, TABLE_OK and the active table keep their values,
        // and the load runs as usual once CLK starts if SLOAD is still high.
        // A SLOAD pulse that ends before CLK starts is never seen.
        write_and_load(fifth, 1'b1, "good load before clk stop");
        shift_image(first, seen);
        @(negedge clk);
        clock_enable = 1'b0;
        #20 sload = 1'b1;
        for (int k = 0; k < 10; k++) sclk_pulse(k % 2);
        #200;
        if (table_ok !== 1'b1) fail("clk stopped: table_ok moved");
        if (t !== expected_units(fifth, code)) fail("clk stopped: t moved");
        clock_enable = 1'b1;
        @(posedge clk);
        repeat (POLL_CYCLES) @(posedge clk);
        #1;
        if (table_ok !== 1'b1) fail("clk restarted: table not taken");
        #5 sload = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        expected_table = first;
        expected_ok = 1'b1;
        check_all_codes("sload with clk stopped");
        expect_image(first, "sload with clk stopped");

        shift_image(second, seen);
        @(negedge clk);
        clock_enable = 1'b0;
        #20 sload = 1'b1;
        #100 sload = 1'b0;
        #100 clock_enable = 1'b1;
        repeat (POLL_CYCLES) @(posedge clk);
        #1;
        check_all_codes("sload pulse with clk stopped");

        // RST_N after a good load
        write_and_load(third, 1'b1, "good load before reset");
        reset_pulse();
        if (sdo !== 1'b0) fail("reset after load: sdo high");
        check_all_codes("reset after a good load");
        shift_image(fourth, seen);
        if (seen !== '0) fail("reset after load: shift register not cleared");

        // RST_N in the check window, then a load must still work
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (6) @(posedge clk);
        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #1 sload = 1'b0;
        expected_table = natural_order();
        expected_ok = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        check_all_codes("reset in the check window");
        write_and_load(fourth, 1'b1, "load after reset in the window");
        check_all_codes("load after reset in the window");

        // RST_N while the copy gate is open
        shift_image(fifth, seen);
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (LOAD_CYCLES) @(posedge clk);
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #1 sload = 1'b0;
        expected_table = natural_order();
        expected_ok = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        check_all_codes("reset at the copy");
    endtask

endmodule
