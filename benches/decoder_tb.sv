// Self-checking testbench of tarseq_decoder and the model's static levels.

`timescale 1ns/1ps

module decoder_tb;

    `include "tarseq_frame.svh"

    localparam int CELLS = UNITS + 4;
    localparam int LOAD_CYCLES = 11;
    localparam int POLL_CYCLES = 13;
    localparam int SETTLE_CYCLES = 4;
    localparam int READ_CYCLES = 4;
    localparam int SEARCH_TRIES = 2000;

    // CRC of the natural order's frame, from the known-answer test of serial_bits
    localparam logic [CRC_BITS-1:0] NATURAL_CRC = 16'h0605;

    typedef logic [IMAGE_BITS-1:0]   image_t;
    typedef logic [FRAME_BITS-1:0]   frame_t;
    typedef logic [CRC_BITS-1:0]     crc_t;
    typedef logic [PAD_BITS-1:0]     pad_t;
    typedef logic [CHECKED_BITS-1:0] checked_t;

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
        #5ms;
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
        return image[RANK_BITS*unit +: RANK_BITS];
    endfunction

    function automatic image_t with_rank(input image_t image, input int unit,
                                         input logic [5:0] rank);
        with_rank = image;
        with_rank[RANK_BITS*unit +: RANK_BITS] = rank;
    endfunction

    function automatic int unit_of(input image_t image, input logic [5:0] rank);
        unit_of = -1;
        for (int u = 0; u < UNITS; u++)
            if (rank_of(image, u) == rank) unit_of = u;
    endfunction

    function automatic image_t with_swap(input image_t image, input int first_unit,
                                         input int second_unit);
        with_swap = with_rank(image, first_unit, rank_of(image, second_unit));
        with_swap = with_rank(with_swap, second_unit, rank_of(image, first_unit));
    endfunction

    // CRC of the pad bits and the image in send order
    function automatic crc_t crc_of(input checked_t checked);
        crc_t crc;
        crc = crc_t'(CRC_START);
        for (int k = CHECKED_BITS - 1; k >= 0; k--)
            crc = {crc[CRC_BITS-2:0], 1'b0}
                  ^ (crc[CRC_BITS-1] ^ checked[k] ? crc_t'(CRC_POLY) : crc_t'(0));
        return crc;
    endfunction

    // Frame in send order from bit FRAME_BITS-1 down: the CRC, the pad bits, the image
    function automatic frame_t padded_frame(input pad_t pad, input image_t image);
        return {crc_of({pad, image}), pad, image};
    endfunction

    function automatic frame_t frame_of(input image_t image);
        return padded_frame('0, image);
    endfunction

    function automatic logic first_bit(input image_t image);
        frame_t frame;
        frame = frame_of(image);
        return frame[FRAME_BITS-1];
    endfunction

    // CRC-6 of the image (x^6 + x + 1, from zero), the check of the earlier
    // 384-bit frame, to show that the exchange case is one it missed
    function automatic logic [5:0] crc6_of(input image_t image);
        logic [5:0] crc;
        crc = '0;
        for (int k = IMAGE_BITS - 1; k >= 0; k--)
            crc = {crc[4:0], 1'b0} ^ (crc[5] ^ image[k] ? 6'b000011 : 6'b000000);
        return crc;
    endfunction

    // A table whose frame a reload short by some bits leaves whole
    // The shift register keeps the last bits of the old frame on top of the
    // short reload, and those are the low ranks of the table loaded before.
    // The returned table holds there the new frame's first bits, so that the
    // reload leaves exactly the new frame in the register and only the count
    // can reject it. Units wholly under those bits take the ranks they spell,
    // the unit cut by them a free rank with the right low bits, and the other
    // units the ranks left. It clears fits when a spelled rank is 0 or
    // repeats, or no free rank ends in the right bits.
    task automatic table_for_short(input image_t later, input int short_bits,
                                   output image_t earlier, output bit fits);
        frame_t     frame;
        logic [5:0] field;
        bit [63:0]  used;
        int         whole, low_bits, unit;
        bit         placed;
        frame = frame_of(later);
        whole = short_bits / RANK_BITS;
        low_bits = short_bits % RANK_BITS;
        used = '0;
        earlier = '0;
        fits = 1'b1;

        // Bit k of the old frame, for k below short_bits, is bit
        // FRAME_BITS - short_bits + k of the new one
        for (int u = 0; u < whole; u++) begin
            field = frame[FRAME_BITS - short_bits + RANK_BITS*u +: RANK_BITS];
            if (field == '0 || used[field]) fits = 1'b0;
            used[field] = 1'b1;
            earlier = with_rank(earlier, u, field);
        end

        unit = whole;
        if (low_bits != 0) begin
            field = 6'(frame >> (FRAME_BITS - low_bits));
            placed = 1'b0;
            for (int rank = 1; rank <= UNITS && !placed; rank++)
                if (!used[rank] && rank % (1 << low_bits) == field) begin
                    earlier = with_rank(earlier, unit, 6'(rank));
                    used[rank] = 1'b1;
                    placed = 1'b1;
                end
            if (!placed) fits = 1'b0;
            unit++;
        end

        for (int rank = 1; rank <= UNITS && unit < UNITS; rank++)
            if (!used[rank]) begin
                earlier = with_rank(earlier, unit, 6'(rank));
                unit++;
            end
    endtask

    // Bounded search of a later table and the table to load before it
    task automatic pair_for_short(input int short_bits, output image_t earlier_table,
                                  output image_t later_table, output bit found);
        found = 1'b0;
        for (int try_count = 0; try_count < SEARCH_TRIES && !found; try_count++) begin
            later_table = shuffled_order();
            table_for_short(later_table, short_bits, earlier_table, found);
        end
    endtask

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
    // One SCLK period of 10 ns, the bit set 3 ns before the rising edge.
    task automatic sclk_pulse(input logic bit_in);
        sdi = bit_in;
        #3 sclk = 1'b1;
        #5 sclk = 1'b0;
        #2;
    endtask

    // Bits top down to bottom of a frame, in send order
    task automatic send_bits(input frame_t frame, input int top, input int bottom);
        for (int k = top; k >= bottom; k--)
            sclk_pulse(frame[k]);
    endtask

    task automatic send_frame(input frame_t frame);
        send_bits(frame, FRAME_BITS - 1, 0);
    endtask

    task automatic send_random(input int count);
        for (int k = 0; k < count; k++)
            sclk_pulse(next_random() % 2);
    endtask

    // The frame as 50 bytes, MSB of the first byte first, with SCLK held low
    // for gap ns between bytes while CLK runs
    task automatic send_bytes(input frame_t frame, input int gap);
        for (int byte_index = 0; byte_index < FRAME_BITS / 8; byte_index++) begin
            send_bits(frame, FRAME_BITS - 1 - 8*byte_index, FRAME_BITS - 8 - 8*byte_index);
            #(gap);
        end
    endtask

    // Read-back
    // SLOAD raised on an empty frame, READ_CYCLES of CLK, then the 400 bits
    // of the table in use at SDO, each sampled before a rising SCLK edge.
    // The SDI bits on those edges are random and must not reach the shift
    // register or the count. TABLE_OK must keep its value throughout, and the
    // read ends when SLOAD falls.
    task automatic read_back(input string what);
        frame_t expected, seen;
        int     first_bad, bad_ok;
        expected = frame_of(expected_table);
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (READ_CYCLES) @(posedge clk);
        #1;
        bad_ok = 0;
        for (int k = FRAME_BITS - 1; k >= 0; k--) begin
            seen[k] = sdo;
            if (table_ok !== expected_ok) bad_ok++;
            sclk_pulse(next_random() % 2);
        end
        #5 sload = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        #1;
        if (table_ok !== expected_ok) bad_ok++;
        if (bad_ok != 0)
            fail($sformatf("%s: read-back: table_ok not %b at %0d samples",
                           what, expected_ok, bad_ok));
        if (seen !== expected) begin
            first_bad = -1;
            for (int k = FRAME_BITS - 1; k >= 0 && first_bad < 0; k--)
                if (seen[k] !== expected[k]) first_bad = FRAME_BITS - 1 - k;
            fail($sformatf("%s: read-back differs from the table in use from bit %0d",
                           what, first_bad));
        end
    endtask

    // Code sweep
    // A code set after the falling edge is registered on the next rising
    // edge and reaches T and B on the falling edge after that. The model's
    // levels follow T and B at once. With g_on and g_off at 0 they are exact
    // sums, and every code whose level is off counts as a failure.
    // The units and the current of each of the 64 MSB values are worked out
    // once a sweep, from the expected table, and each code takes its own.
    task automatic check_all_codes(input string what);
        int bad = 0;
        real switched, error_p, error_n;
        logic [62:0] units_at [64];
        real msb_current [64];
        for (int msb = 0; msb < 64; msb++) begin
            units_at[msb] = expected_units(expected_table, {6'(msb), 4'b0000});
            msb_current[msb] = switched_current(expected_table, {6'(msb), 4'b0000});
        end
        @(negedge clk);
        for (int value = 0; value < 1024; value++) begin
            #1 code = 10'(value);
            @(negedge clk);
            #1;
            if (t !== units_at[code[9:4]] || b !== code[3:0]) begin
                if (bad == 0)
                    fail($sformatf("%s: code %0d gives t=%h b=%h", what, value, t, b));
                bad++;
            end
            switched = msb_current[code[9:4]];
            for (int k = 0; k < 4; k++)
                if (code[k]) switched += cell_current[UNITS + k];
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

    // Every case ends with TABLE_OK and the table in use, at T over the codes
    // and read back at SDO
    task automatic check_case(input string what);
        check_all_codes(what);
        read_back(what);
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
        send_frame(frame_of(image));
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
    // SCLK edge with the wrong bit follows at once. It must neither move the
    // shift register, whose last bit SDO shows, nor be counted, which would
    // turn the read of check_case into a rejected load.
    task automatic late_drop(input image_t image, input int drop_edge,
                             input int drop_delay, input bit copied, input string what);
        frame_t frame;
        frame = frame_of(image);
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (drop_edge) @(posedge clk);
        #(drop_delay) sload = 1'b0;
        sclk_pulse(~frame[FRAME_BITS-1]);
        repeat (SETTLE_CYCLES + 2) @(posedge clk);
        #1;
        if (sdo !== frame[FRAME_BITS-1]) fail({what, ": the shift register moved"});
        if (copied) expected_table = image;
        expected_ok = copied;
        check_case(what);
    endtask

    // SCLK edges in the window after SLOAD falls
    // Called when SLOAD has just fallen, 1 ns after a falling CLK edge. The
    // synchroniser shows the fall 14 ns later and its third stage 24 ns
    // later. The rising edges come 2, 9 and 16 ns after the fall, inside the
    // two CLK cycles in which the port ignores SCLK, the last one after the
    // synchronised SLOAD has fallen. They must shift and count nothing.
    task automatic edges_after_drop(input logic bit_in);
        sdi = bit_in;
        for (int k = 0; k < 3; k++) begin
            #2 sclk = 1'b1;
            #2 sclk = 1'b0;
            #3;
        end
    endtask

    // A good load whose SLOAD falls 1 ns after a falling CLK edge, followed
    // by SCLK edges in the window
    task automatic load_with_edges_after_drop(input image_t image, input string what);
        frame_t frame;
        frame = frame_of(image);
        send_frame(frame);
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (POLL_CYCLES) @(negedge clk);
        #1 sload = 1'b0;
        edges_after_drop(~frame[FRAME_BITS-1]);
        repeat (SETTLE_CYCLES) @(posedge clk);
        #1;
        if (sdo !== frame[FRAME_BITS-1]) fail({what, ": the shift register moved"});
        expected_table = image;
        expected_ok = 1'b1;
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
    image_t earlier, later;
    int     short_reloads [3] = '{1, 6, 120};
    int     long_bits [2] = '{6, 512};

    initial begin
        read_model_parameters();
        first = shuffled_order();
        second = shuffled_order();
        third = shuffled_order();
        fourth = shuffled_order();
        fifth = shuffled_order();
        sixth = shuffled_order();

        if (crc_of({PAD_BITS'(0), natural_order()}) !== NATURAL_CRC)
            fail("the bench's CRC of the natural order differs from the known answer");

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
        check_case("natural order after reset");
        read_back("second read after reset");

        // Programmed table
        write_and_load(first, 1'b1, "first table");
        check_case("first table");

        // SCLK edge in every cycle of the check window
        // The held frame is the one checked and copied, and the edges are
        // neither shifted nor counted, so the next SLOAD is a read.
        send_frame(frame_of(second));
        load(second, 1'b1, 1'b1, "stray sclk");
        if (sdo !== first_bit(second)) fail("stray sclk: the shift register moved");
        check_case("stray sclk");

        // Rank 0 and a repeated rank, after a good load, each with its own CRC
        write_and_load(third, 1'b1, "third table");
        write_and_load(with_rank(fourth, 62, 6'd0), 1'b0, "rank 0 in unit 62");
        check_case("rank 0 in unit 62");
        write_and_load(with_rank(fourth, 5, 6'd0), 1'b0, "rank 0 in unit 5");
        check_case("rank 0 in unit 5");
        write_and_load(with_rank(fourth, 17, rank_of(fourth, 40)), 1'b0, "repeated rank");
        check_case("repeated rank");
        write_and_load(with_rank(fourth, 8, rank_of(fourth, 9)), 1'b0, "repeat in one group");
        check_case("repeat in one group");

        // A permutation with a wrong CRC: one CRC bit flipped, and two ranks
        // swapped after the CRC was taken
        begin
            frame_t frame;
            frame = frame_of(fourth);
            frame[FRAME_BITS-3] = ~frame[FRAME_BITS-3];
            send_frame(frame);
            load(fourth, 1'b0, 1'b0, "crc bit flipped");
            check_case("crc bit flipped");
            frame = frame_of(fourth);
            frame[IMAGE_BITS-1:0] = with_swap(fourth, 3, 40);
            send_frame(frame);
            load(fourth, 1'b0, 1'b0, "ranks swapped under the crc");
            check_case("ranks swapped under the crc");
        end

        // Errors that a CRC-6 of the image lets through, after a good load
        // Ranks 4 and 20 differ in one bit. Exchanged between units 10 and 31,
        // they flip two bits 126 bits apart and keep a permutation, and the
        // CRC-6 of the image does not change.
        write_and_load(fifth, 1'b1, "good load before the exchange");
        begin
            image_t exchanged;
            frame_t frame;
            later = with_swap(sixth, 10, unit_of(sixth, 6'd4));
            later = with_swap(later, 31, unit_of(later, 6'd20));
            exchanged = with_swap(later, 10, 31);
            if (rank_of(later, 10) !== 6'd4 || rank_of(later, 31) !== 6'd20
                    || crc6_of(exchanged) !== crc6_of(later))
                fail("exchange: not the case that the CRC-6 let through");
            frame = frame_of(later);
            frame[IMAGE_BITS-1:0] = exchanged;
            send_frame(frame);
            load(later, 1'b0, 1'b0, "ranks 4 and 20 exchanged 21 units apart");
            check_case("ranks 4 and 20 exchanged 21 units apart");

            // Two bits 63 apart, the sixth CRC bit and a rank bit, so the
            // permutation check rejects this frame as well
            frame = frame_of(later);
            frame[FRAME_BITS-6] = ~frame[FRAME_BITS-6];
            frame[FRAME_BITS-6-63] = ~frame[FRAME_BITS-6-63];
            send_frame(frame);
            load(later, 1'b0, 1'b0, "two bits 63 apart");
            check_case("two bits 63 apart");
        end

        // A pad bit set, the CRC taken with it, first and last pad bit
        send_frame(padded_frame(pad_t'(1) << (PAD_BITS - 1), third));
        load(third, 1'b0, 1'b0, "first pad bit set");
        check_case("first pad bit set");
        send_frame(padded_frame(pad_t'(1), third));
        load(third, 1'b0, 1'b0, "last pad bit set");
        check_case("last pad bit set");
        write_and_load(third, 1'b1, "the same table with clear pad bits");
        check_case("the same table with clear pad bits");

        // Second load after a good one, valid then invalid
        write_and_load(fourth, 1'b1, "load after rejects");
        write_and_load(fifth, 1'b1, "second valid load");
        check_case("second valid load");
        write_and_load(with_rank(sixth, 30, rank_of(sixth, 31)), 1'b0, "second invalid load");
        check_case("second invalid load");

        // SLOAD falling early
        write_and_load(sixth, 1'b1, "good load before early drop");
        send_frame(frame_of(first));
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (6) @(posedge clk);
        #1 sload = 1'b0;
        repeat (20) @(posedge clk);
        #1;
        expected_ok = 1'b0;
        check_case("sload falling early");

        // SLOAD dropped one cycle before the copy, SCLK edge right after
        // The synchronised SLOAD falls on the 10th edge, one cycle before the
        // copy, so the copy is abandoned and TABLE_OK stays low. The pin
        // itself must fall before the 9th edge for that. The SCLK edge comes
        // while the synchroniser still shows SLOAD high, so the frame must
        // not move.
        write_and_load(sixth, 1'b1, "good load before late drop");
        send_frame(frame_of(second));
        late_drop(second, 8, 4, 1'b0, "late drop");

        // SLOAD dropped after the 9th edge
        // The drop is seen only after the copy edge, so the checked frame is
        // copied. The SCLK edge right after the drop must reach neither the
        // copy nor the shift register.
        write_and_load(sixth, 1'b1, "good load before drop at edge 9");
        send_frame(frame_of(third));
        late_drop(third, 9, 4, 1'b1, "drop after edge 9");
        write_and_load(sixth, 1'b1, "good load before drop at edge 10");
        send_frame(frame_of(fourth));
        late_drop(fourth, 10, 1, 1'b1, "drop after edge 10");

        // SLOAD with CLK stopped
        // Nothing is taken without CLK. The SLOAD edge waits in the
        // synchroniser, T, B, TABLE_OK and the active table keep their values,
        // and the load runs as usual once CLK starts if SLOAD is still high.
        write_and_load(fifth, 1'b1, "good load before clk stop");
        send_frame(frame_of(first));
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
        check_case("sload with clk stopped");

        // A SLOAD pulse that ends before CLK starts is never seen, so the
        // frame shifted before it is still whole and loads afterwards.
        send_frame(frame_of(second));
        @(negedge clk);
        clock_enable = 1'b0;
        #20 sload = 1'b1;
        #100 sload = 1'b0;
        #100 clock_enable = 1'b1;
        repeat (POLL_CYCLES) @(posedge clk);
        #1;
        check_all_codes("sload pulse with clk stopped");
        load(second, 1'b1, 1'b0, "load after an unseen sload pulse");
        check_case("load after an unseen sload pulse");

        // RST_N after a good load
        write_and_load(third, 1'b1, "good load before reset");
        reset_pulse();
        if (sdo !== 1'b0) fail("reset after load: sdo high");
        check_case("reset after a good load");

        // RST_N in the check window, then a load must still work
        send_frame(frame_of(fifth));
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (6) @(posedge clk);
        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #1 sload = 1'b0;
        expected_table = natural_order();
        expected_ok = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        check_case("reset in the check window");
        write_and_load(fourth, 1'b1, "load after reset in the window");
        check_case("load after reset in the window");

        // RST_N while the copy gate is open
        send_frame(frame_of(fifth));
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (LOAD_CYCLES) @(posedge clk);
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #1 sload = 1'b0;
        expected_table = natural_order();
        expected_ok = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);
        check_case("reset at the copy");

        // Frame count, each case after a good load
        // A reload short by 1, 6 or 120 bits leaves in the shift register a
        // whole frame with a matching CRC, clear pad bits and a permutation,
        // so only the count rejects it: TABLE_OK is low and the table before
        // stays in use.
        foreach (short_reloads[i]) begin
            string what;
            bit    found;
            what = $sformatf("reload short by %0d bits", short_reloads[i]);
            pair_for_short(short_reloads[i], earlier, later, found);
            if (!found)
                fail({what, ": no pair of tables found"});
            else begin
                write_and_load(earlier, 1'b1, {"good load before ", what});
                check_all_codes({"good load before ", what});
                send_bits(frame_of(later), FRAME_BITS - 1 - short_reloads[i], 0);
                load(later, 1'b0, 1'b0, what);
                check_case(what);
            end
        end

        // Reloads long by 6 bits and by 512 bits, the whole frame last, so
        // that the count has to saturate for the second
        foreach (long_bits[i]) begin
            string what;
            what = $sformatf("reload long by %0d bits", long_bits[i]);
            write_and_load(first, 1'b1, {"good load before ", what});
            send_random(long_bits[i]);
            send_frame(frame_of(second));
            load(second, 1'b0, 1'b0, what);
            check_case(what);
        end

        // A frame cut by RST_N after its first CUT_BITS bits
        // The frame's CRC begins with that many zeros, which is what reset
        // leaves in the top of the shift register, so the bits after the
        // reset leave a whole frame that only the count rejects. The same
        // frame sent whole after it loads.
        begin
            localparam int CUT_BITS = 4;
            bit found;
            found = 1'b0;
            for (int try_count = 0; try_count < SEARCH_TRIES && !found; try_count++) begin
                later = shuffled_order();
                found = frame_of(later) >> (FRAME_BITS - CUT_BITS) == 0;
            end
            if (!found)
                fail("frame cut by reset: no table found");
            else begin
                write_and_load(third, 1'b1, "good load before a frame cut by reset");
                send_bits(frame_of(later), FRAME_BITS - 1, FRAME_BITS - CUT_BITS);
                reset_pulse();
                send_bits(frame_of(later), FRAME_BITS - CUT_BITS - 1, 0);
                load(later, 1'b0, 1'b0, "frame cut by reset");
                check_case("frame cut by reset");
                write_and_load(later, 1'b1, "whole frame after a frame cut by reset");
                check_case("whole frame after a frame cut by reset");
            end
        end

        // Byte-wide host: 50 bytes with 37 ns between bytes, CLK running
        send_bytes(frame_of(fifth), 37);
        load(fifth, 1'b1, 1'b0, "byte-wide frame");
        check_case("byte-wide frame");

        // Read-back followed by a load
        read_back("read before a load");
        write_and_load(sixth, 1'b1, "load after a read");
        check_case("load after a read");

        // SCLK edges in the window after SLOAD falls, after a load and after
        // a read. None is shifted or counted, so the next SLOAD is a read and
        // the exact frame after it loads.
        load_with_edges_after_drop(first, "edges after the drop of a load");
        check_case("edges after the drop of a load");
        begin
            @(negedge clk);
            #1 sload = 1'b1;
            repeat (READ_CYCLES + 2) @(negedge clk);
            #1 sload = 1'b0;
            edges_after_drop(1'b1);
            repeat (SETTLE_CYCLES) @(posedge clk);
            check_case("edges after the drop of a read");
        end
        write_and_load(second, 1'b1, "exact frame after edges in the window");
        check_case("exact frame after edges in the window");

        // A frame shifted with CLK stopped, then loaded with CLK running
        @(negedge clk);
        clock_enable = 1'b0;
        #20;
        send_frame(frame_of(third));
        #20 clock_enable = 1'b1;
        repeat (SETTLE_CYCLES) @(posedge clk);
        load(third, 1'b1, 1'b0, "frame shifted with clk stopped");
        check_case("frame shifted with clk stopped");

        // SLOAD falling with CLK stopped, then a whole frame of SCLK edges
        // The synchroniser still shows SLOAD high, so nothing is shifted or
        // counted: SDO keeps the shift register's last bit, the next SLOAD is
        // a read of the table loaded earlier, and the frame sent afterwards
        // loads.
        send_frame(frame_of(fourth));
        @(negedge clk);
        #1 sload = 1'b1;
        repeat (POLL_CYCLES) @(posedge clk);
        #1;
        if (table_ok !== 1'b1) fail("sload falling with clk stopped: the load before failed");
        expected_table = fourth;
        expected_ok = 1'b1;
        @(negedge clk);
        clock_enable = 1'b0;
        #20 sload = 1'b0;
        #20;
        send_frame(frame_of(fifth));
        if (sdo !== first_bit(fourth))
            fail("sload falling with clk stopped: the shift register moved");
        #20 clock_enable = 1'b1;
        repeat (SETTLE_CYCLES) @(posedge clk);
        check_case("sload falling with clk stopped");
        write_and_load(fifth, 1'b1, "frame after sload fell with clk stopped");
        check_case("frame after sload fell with clk stopped");
    endtask

endmodule
