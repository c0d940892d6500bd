// Segment decoder of the Tarseq DAC with a programmable switching order.
// CODE is registered on the rising CLK, and on the falling CLK each MSB unit
// is turned on when CODE[9:4] is at least the unit's rank in the active table,
// while the four LSBs pass straight to B. A new table comes through the serial
// port as a frame of 384 bits, a CRC-6 of the image and then the 63 ranks. It
// is checked while SLOAD is high and copied to the active table only when
// exactly 384 bits were shifted, the CRC matches and the ranks are a
// permutation of 1..63, which raises TABLE_OK. SLOAD raised on an empty frame
// reads the active table's frame back at SDO instead.

`timescale 1ns/1ps

module tarseq_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    input  logic        sclk,
    input  logic        sdi,
    input  logic        sload,
    output logic [62:0] t,
    output logic [3:0]  b,
    output logic        sdo,
    output logic        table_ok
);

    localparam int UNITS = 63;
    localparam int IMAGE_BITS = 6 * UNITS;
    localparam int FRAME_BITS = IMAGE_BITS + 6;
    localparam int GROUP_BITS = 48;

    // CRC-6 with the polynomial x^6 + x + 1, fed MSB first
    function automatic logic [5:0] crc_step(input logic [5:0] crc, input logic bit_in);
        logic feedback;
        feedback = crc[5] ^ bit_in;
        return {crc[4:0], 1'b0} ^ {4'd0, feedback, feedback};
    endfunction

    // Frame of the natural order, rank(u) = u + 1, with its CRC on top
    function automatic logic [FRAME_BITS-1:0] natural_frame();
        logic [5:0] crc;
        for (int u = 0; u < UNITS; u++)
            natural_frame[6*u +: 6] = 6'(u + 1);
        crc = '0;
        for (int k = IMAGE_BITS - 1; k >= 0; k--)
            crc = crc_step(crc, natural_frame[k]);
        natural_frame[FRAME_BITS-1 -: 6] = crc;
    endfunction

    // Reset synchroniser
    // RST_N takes effect at once, but the CLK domain leaves reset on a CLK
    // edge, so that no flop sees its reset released close to its own clock.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // SLOAD synchroniser
    // sload_last is the synchronised SLOAD one cycle later. Its fall ends a
    // load or a read in the CLK domain.
    logic sload_meta, sload_sync, sload_last;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {sload_last, sload_sync, sload_meta} <= 3'b000;
        else          {sload_last, sload_sync, sload_meta} <= {sload_sync, sload_meta, sload};

    // Serial shift register and frame count
    // The frame is sent CRC first, then unit 62 down to unit 0, each field
    // MSB first, so unit u ends in bits 6u+5..6u and the CRC in the top six
    // bits. Nothing is shifted or counted while SLOAD is high, nor until the
    // synchronised SLOAD and sload_last have fallen, because an SCLK edge just
    // after SLOAD drops could otherwise move the frame while the checker,
    // still seeing SLOAD high, copies it, or be counted in the frame that is
    // ending. The host must therefore wait four CLK cycles after dropping
    // SLOAD, and after RST_N rises, before the next SCLK edge.
    //
    // The count is cleared for a new frame without a reset across the
    // domains. The CLK domain toggles epoch when the synchronised SLOAD falls
    // on a counted frame, and each shift copies epoch into count_epoch. A
    // copy that differs from epoch means that no bit has been shifted since
    // SLOAD last fell, and the next shift restarts the count at 1. The count
    // saturates at 511. Both sides hold still while the other reads them.
    // During a read the same count, advanced by SCLK, points at the bit shown.
    logic [FRAME_BITS-1:0] frame;
    logic [8:0]            count;
    logic                  count_epoch, epoch;
    logic                  counted, shifting, read_active, advance;

    assign counted = count_epoch == epoch;
    assign shifting = !(sload | sload_sync | sload_last);
    assign advance = shifting | read_active;

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)        frame <= '0;
        else if (shifting) frame <= {frame[FRAME_BITS-2:0], sdi};

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            count_epoch <= 1'b0;
        end else if (advance) begin
            count_epoch <= epoch;
            if (!counted)         count <= 9'd1;
            else if (count != '1) count <= count + 9'd1;
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                                 epoch <= 1'b1;
        else if (sload_last && !sload_sync && counted) epoch <= ~epoch;

    // Load sequencer
    // Step 0 waits for the synchronised SLOAD and decides between a load and
    // a read. In a load, steps 0 to 7 mark eight ranks each and feed 48 bits
    // to the CRC, step 8 copies the frame if the mask is full, the CRC
    // matches and the count is 384, and step 9 waits for SLOAD to fall. A low
    // SLOAD at any step abandons the load. With the two synchroniser cycles a
    // load takes 11 CLK cycles, and the host must keep SLOAD high for 13
    // cycles before it polls TABLE_OK. On a second load an earlier poll could
    // read the old table's TABLE_OK, which stays up until the check starts,
    // and the synchroniser can take one cycle more than usual. Without CLK
    // nothing is taken, and a SLOAD edge waits in the synchroniser.
    logic [3:0]       step;
    logic [UNITS-1:0] mask;
    logic [5:0]       crc;
    logic             reading, read_now, marking, copying, whole_frame;

    // An empty frame is a read: no check starts and TABLE_OK keeps its value
    assign read_now = step == 4'd0 ? !counted : reading;
    assign marking = sload_sync && step <= 4'd7 && !read_now;
    assign whole_frame = counted && count == 9'(FRAME_BITS);
    assign copying = sload_sync && step == 4'd8 && !reading && &mask
                     && crc == frame[FRAME_BITS-1 -: 6] && whole_frame;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)          step <= '0;
        else if (!sload_sync)  step <= '0;
        else if (step != 4'd9) step <= step + 4'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) reading <= 1'b0;
        else          reading <= sload_sync && read_now;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                     table_ok <= 1'b0;
        else if (marking && step == 4'd0) table_ok <= 1'b0;
        else if (copying)                 table_ok <= 1'b1;

    // Clock gates
    // Both gates stay shut in reset. Every gated flop resets asynchronously,
    // and a shut gate keeps the reset release away from any gated edge.
    logic check_clk, copy_clk;

    sg13g2_lgcp_1 check_gate (.GATE(marking), .CLK(clk), .GCLK(check_clk));
    sg13g2_lgcp_1 copy_gate  (.GATE(copying), .CLK(clk), .GCLK(copy_clk));

    // Permutation check and CRC
    // Rank 0 marks nothing, so 63 units can only fill the mask when every
    // rank is in 1..63 and none repeats. The groups run from the top, unit 62
    // first, so that the CRC takes the image in send order. The CRC field
    // reads as 0 here: it marks nothing, and leading zeros leave a CRC that
    // starts from zero unchanged.
    logic [FRAME_BITS-1:0] padded;
    logic [2:0]            group;
    logic [GROUP_BITS-1:0] slice;
    logic [UNITS-1:0]      marks;
    logic [5:0]            crc_next;

    assign padded = {6'd0, frame[IMAGE_BITS-1:0]};
    assign group = 3'd7 - step[2:0];
    assign slice = padded[GROUP_BITS*group +: GROUP_BITS];

    always_comb begin
        marks = '0;
        for (int i = 0; i < 8; i++) begin
            logic [5:0] rank;
            rank = slice[6*i +: 6];
            if (rank != 6'd0)
                marks[rank - 6'd1] = 1'b1;
        end
    end

    // One CRC step a bit of the slice, from its top bit down
    logic [5:0] crc_chain [GROUP_BITS+1];

    assign crc_chain[GROUP_BITS] = step == 4'd0 ? 6'd0 : crc;

    for (genvar k = 0; k < GROUP_BITS; k++) begin : crc_bits
        logic feedback;
        assign feedback = crc_chain[k+1][5] ^ slice[k];
        assign crc_chain[k] = {crc_chain[k+1][4:0], 1'b0} ^ {4'd0, feedback, feedback};
    end

    assign crc_next = crc_chain[0];

    always_ff @(posedge check_clk or negedge reset_n)
        if (!reset_n)          mask <= '0;
        else if (step == 4'd0) mask <= marks;
        else                   mask <= mask | marks;

    always_ff @(posedge check_clk or negedge reset_n)
        if (!reset_n) crc <= '0;
        else          crc <= crc_next;

    // Active table, the frame of the table in use with its CRC
    logic [FRAME_BITS-1:0] active;

    always_ff @(posedge copy_clk or negedge reset_n)
        if (!reset_n) active <= natural_frame();
        else          active <= frame;

    // Read-back
    // SDO shows the shift register's last bit, except in a read, where it
    // shows bit n of the active frame in send order after n SCLK edges. A
    // read ends as soon as SLOAD falls.
    logic [FRAME_BITS-1:0] send_order;
    logic [8:0]            read_bit;

    assign read_active = reading & sload;
    assign read_bit = counted ? count : 9'd0;

    always_comb
        for (int k = 0; k < FRAME_BITS; k++)
            send_order[k] = active[FRAME_BITS-1-k];

    assign sdo = !read_active ? frame[FRAME_BITS-1]
                 : read_bit < 9'(FRAME_BITS) ? send_order[read_bit] : 1'b0;

    // Code register
    logic [9:0] code_q;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) code_q <= '0;
        else          code_q <= code;

    // Rank compare and output register
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            t <= '0;
            b <= '0;
        end else begin
            for (int u = 0; u < UNITS; u++)
                t[u] <= code_q[9:4] >= active[6*u +: 6];
            b <= code_q[3:0];
        end

endmodule
