// palet_bank.v -- behavioural model of the PALET 16-word x 8-bit dual-edge capture bank
// (parameters WORDS, BITS: the same model for a tiled slice).
//
// Semantics (docs/bank.md):
//   * on every CLK edge, rising AND falling, each word w with WE[w] = 1 stores WBL;
//     WE is meant to be one-hot (the word decoder is outside the bank); if several
//     WE bits are 1, every selected word stores WBL;
//   * words with WE[w] = 0 keep their value (the hold tri-state recirculates the
//     flop's output at every clock edge);
//   * RBL (internal, 1.2 V) = the word selected by the one-hot RE; with no RE bit set
//     the read bit lines float (z); with more than one, x;
//   * OE = 1: OUT = RBL, level-shifted to VDDH (3.3 V).  OUT is x while RBL is z or x.
//   * OE = 0: OUT = 0 whatever RBL does (the enable up-shifters palet_lsupen_1,
//     X = A & EN, are the output isolation of the bank).
//   * unwritten words are x.  No reset.
// palet.bank_sim.BankModel is the Python twin of this model; the post-layout
// transients are compared with it.
//
// Power pins VDD, VDDH, VSS exist only with `define USE_POWER_PINS.
`timescale 1ns/1ps

module palet_bank #(
    parameter WORDS = 16,    // the product is 16 x 8; the post-layout slice is 4 x 2
    parameter BITS  = 8
) (
`ifdef USE_POWER_PINS
    inout  wire VDD,
    inout  wire VDDH,
    inout  wire VSS,
`endif
    input  wire [BITS-1:0]  WBL,
    input  wire [WORDS-1:0] WE,
    input  wire [WORDS-1:0] RE,
    input  wire        CLK,
    input  wire        OE,
    output wire [BITS-1:0]  OUT
);
    reg [BITS-1:0] mem [0:WORDS-1];
    integer i;
    initial for (i = 0; i < WORDS; i = i + 1) mem[i] = {BITS{1'bx}};

    always @(posedge CLK or negedge CLK)
        for (i = 0; i < WORDS; i = i + 1)
            if (WE[i]) mem[i] <= WBL;

    reg [BITS-1:0] rbl;
    integer n;
    always @* begin
        rbl = {BITS{1'bz}};
        n = 0;
        for (i = 0; i < WORDS; i = i + 1)
            if (RE[i] === 1'b1) begin rbl = mem[i]; n = n + 1; end
            else if (RE[i] !== 1'b0) n = n + 2;
        if (n > 1) rbl = {BITS{1'bx}};
    end
    // enable level shifter: X = A & EN; a floating or unknown A gives an unknown
    // output unless EN = 0
    wire [BITS-1:0] a = (rbl === {BITS{1'bz}}) ? {BITS{1'bx}} : rbl;
    assign OUT = (OE === 1'b0) ? {BITS{1'b0}} : (OE === 1'b1) ? a : {BITS{1'bx}};
endmodule
