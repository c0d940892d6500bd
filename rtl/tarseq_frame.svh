// Serial frame of the switching table, included in the body of every module that uses it.
// No include guard: each module needs its own copy of the localparams.

// Send order, first bit first: the CRC, the pad bits, then the ranks of unit
// 62 down to unit 0, every field MSB first. The CRC covers the pad bits and
// the ranks, and the pad bits must be zero.
localparam int UNITS = 63;
localparam int RANK_BITS = 6;
localparam int CRC_BITS = 16;
localparam int PAD_BITS = 6;

// CRC-16 with x^16 + x^12 + x^5 + 1 (the x^16 term implied), register from zero, no final XOR
localparam int CRC_POLY = 'h1021;
localparam int CRC_START = 0;

// Lengths, also the bit positions: the frame's first bit is FRAME_BITS - 1
localparam int IMAGE_BITS = UNITS * RANK_BITS;
localparam int CHECKED_BITS = PAD_BITS + IMAGE_BITS;
localparam int FRAME_BITS = CRC_BITS + CHECKED_BITS;
