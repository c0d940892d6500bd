// Segment decoder of the Tarseq DAC with a programmable switching order.
// CODE is registered on the rising CLK, and on the falling CLK each MSB unit
// is turned on when CODE[9:4] is at least the unit's rank in the active table,
// while the four LSBs pass straight to B. A new table comes through the serial
// port as a frame of 400 bits, a CRC-16, six pad bits and then the 63 ranks.
// It is checked while SLOAD is high and copied to the active table only when
// exactly 400 bits were shifted, the CRC matches, the pad bits are zero and
// the ranks are a permutation of 1..63, which raises TABLE_OK. SLOAD raised on
// an empty frame reads the active table's frame back at SDO instead.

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

    `include "tarseq_frame.svh"

    localparam int GROUPS = 8;
    localparam int GROUP_BITS = CHECKED_BITS / GROUPS;
    localparam int ACTIVE_BITS = CRC_BITS + IMAGE_BITS;

    typedef logic [CRC_BITS-1:0] crc_t;

    // One CRC step, MSB first
    // The feedback bit is taken by a shift, not a select, because Icarus
    // warns on every build of a process that selects bits of its own variable.
    function automatic crc_t crc_step(input crc_t crc, input logic bit_in);
        return (crc << 1) ^ ((crc >> (CRC_BITS - 1)) != bit_in ? crc_t'(CRC_POLY) : crc_t'(0));
    endfunction

    // Frame of the natural order, rank(u) = u + 1, zero pad bits and the CRC on top
    function automatic logic [FRAME_BITS-1:0] natural_frame();
        crc_t crc;
        natural_frame = '0;
        for (int u = 0; u < UNITS; u++)
            natural_frame[RANK_BITS*u +: RANK_BITS] = RANK_BITS'(u + 1);
        crc = crc_t'(CRC_START);
        for (int k = CHECKED_BITS - 1; k >= 0; k--)
            crc = crc_step(crc, natural_frame[k]);
        natural_frame[FRAME_BITS-1 -: CRC_BITS] = crc;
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
    // The frame is sent CRC first, then the pad bits, then unit 62 down to unit
    // 0, each field MSB first, so unit u ends in bits 6u+5..6u, the pad bits
    // above the ranks and the CRC in the top 16 bits. Nothing is shifted or
    // counted while SLOAD is high, nor until the synchronised SLOAD and
    // sload_last have fallen, because an SCLK edge just after SLOAD drops could
    // otherwise move the frame while the checker, still seeing SLOAD high,
    // copies it, or be counted in the frame that is ending. The host must
    // therefore wait four CLK cycles after dropping SLOAD, and after RST_N
    // rises, before the next SCLK edge.
    //
    // The count is cleared for a new frame without a reset across the domains.
    // The CLK domain toggles epoch when the synchronised SLOAD falls on a
    // counted frame, and each shift copies epoch into count_epoch. A copy that
    // differs from epoch means that no bit has been shifted since SLOAD last
    // fell, and the next shift restarts the count at 1. The count saturates at
    // 511. Both sides hold still while the other reads them. During a read the
    // same count, advanced by SCLK, points at the bit shown.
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
    // Step 0 waits for the synchronised SLOAD and decides between a load and a
    // read. In a load, steps 0 to 7 mark eight ranks each and feed 48 bits to
    // the CRC, step 8 copies the frame if the mask is full, the CRC matches, the
    // pad bits are zero and the count is 400, and step 9 waits for SLOAD to
    // fall. A low SLOAD at any step abandons the load. With the two synchroniser
    // cycles a load takes 11 CLK cycles, and the host must keep SLOAD high for
    // 13 cycles before it polls TABLE_OK. On a second load an earlier poll could
    // read the old table's TABLE_OK, which stays up until the check starts, and
    // the synchroniser can take one cycle more than usual. Without CLK nothing
    // is taken, and a SLOAD edge waits in the synchroniser.
    logic [3:0]       step;
    logic [UNITS-1:0] mask;
    crc_t             crc;
    logic             reading, read_now, marking, copying, whole_frame, pad_clear;

    // An empty frame is a read: no check starts and TABLE_OK keeps its value
    assign read_now = step == 4'd0 ? !counted : reading;
    assign marking = sload_sync && step <= 4'd7 && !read_now;
    assign whole_frame = counted && count == 9'(FRAME_BITS);
    assign pad_clear = frame[CHECKED_BITS-1 -: PAD_BITS] == '0;
    assign copying = sload_sync && step == 4'd8 && !reading && &mask
                     && crc == frame[FRAME_BITS-1 -: CRC_BITS] && pad_clear && whole_frame;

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
    // rank is in 1..63 and none repeats. The groups run from the top of the
    // pad bits and the ranks, unit 62 first, so that the CRC takes them in
    // send order. The pad bits sit in the top group where an eighth rank
    // would be, so the marks read them as 0 and the CRC as they are.
    logic [2:0]            group;
    logic [GROUP_BITS-1:0] slice, slice_ranks;
    logic [UNITS-1:0]      marks;
    crc_t                  crc_next;

    assign group = 3'd7 - step[2:0];
    assign slice = frame[GROUP_BITS*group +: GROUP_BITS];
    assign slice_ranks = group == 3'd7 ? {PAD_BITS'(0), slice[GROUP_BITS-PAD_BITS-1:0]} : slice;

    always_comb begin
        marks = '0;
        for (int i = 0; i < GROUP_BITS / RANK_BITS; i++) begin
            logic [RANK_BITS-1:0] rank;
            rank = slice_ranks[RANK_BITS*i +: RANK_BITS];
            if (rank != '0)
                marks[rank - 1'b1] = 1'b1;
        end
    end

    // One CRC step a bit of the slice, from its top bit down
    always_comb begin
        crc_next = step == 4'd0 ? crc_t'(CRC_START) : crc;
        for (int k = GROUP_BITS - 1; k >= 0; k--)
            crc_next = crc_step(crc_next, slice[k]);
    end

    always_ff @(posedge check_clk or negedge reset_n)
        if (!reset_n)          mask <= '0;
        else if (step == 4'd0) mask <= marks;
        else                   mask <= mask | marks;

    always_ff @(posedge check_clk or negedge reset_n)
        if (!reset_n) crc <= '0;
        else          crc <= crc_next;

    // Active table, the ranks in use with their CRC
    // A frame is copied only with its pad bits at zero, so they are not kept.
    function automatic logic [ACTIVE_BITS-1:0] kept(input logic [FRAME_BITS-1:0] source);
        return {source[FRAME_BITS-1 -: CRC_BITS], source[IMAGE_BITS-1:0]};
    endfunction

    logic [ACTIVE_BITS-1:0] active;

    always_ff @(posedge copy_clk or negedge reset_n)
        if (!reset_n) active <= kept(natural_frame());
        else          active <= kept(frame);

    // Read-back
    // SDO shows the shift register's last bit, except in a read, where it
    // shows bit n of the active frame in send order after n SCLK edges. A
    // read ends as soon as SLOAD falls.
    logic [FRAME_BITS-1:0] active_frame, send_order;
    logic [8:0]            read_bit;

    assign read_active = reading & sload;
    assign read_bit = counted ? count : 9'd0;
    assign active_frame = {active[ACTIVE_BITS-1 -: CRC_BITS], PAD_BITS'(0), active[IMAGE_BITS-1:0]};

    always_comb
        for (int k = 0; k < FRAME_BITS; k++)
            send_order[k] = active_frame[FRAME_BITS-1-k];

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
                t[u] <= code_q[9:4] >= active[RANK_BITS*u +: RANK_BITS];
            b <= code_q[3:0];
        end

endmodule
