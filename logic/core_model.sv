// ---------------------------------------------------------------------------
// core_model.sv  -  behavioural sram_core with planted cell faults
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

package core_fault;

  typedef enum logic [2:0] {
    NONE,
    STUCK_AT,
    TRANSITION,
    ADDRESS_ALIAS,
    INVERSION_COUPLING,
    IDEMPOTENT_COUPLING
  } kind_t;

  // word and position name the victim cell, or the aliased address. other_word
  // and other_bit name the aggressor, or the word that the alias decodes to.
  typedef struct packed {
    kind_t      kind;
    logic [3:0] word;
    logic [3:0] position;
    logic       value;         // stuck level, or the level a coupling forces
    logic       rising;        // transition that fails, or that the aggressor makes
    logic [3:0] other_word;
    logic [3:0] other_bit;
  } fault_t;

  localparam fault_t NO_FAULT = '0;

endpackage

module core_model #(
  parameter core_fault::fault_t FAULT    = core_fault::NO_FAULT,
  parameter real                OPEN_NS  = 0.3,
  parameter real                VALID_NS = 1.6,
  parameter real                WRITE_NS = 0.8
) (
  input  logic        clk,
  input  logic [3:0]  a,
  input  logic        we,
  input  logic [15:0] d,
  input  logic        test_en,
  input  logic [3:0]  ta,
  input  logic        twe,
  input  logic        td,
  output logic [15:0] q
);

  import core_fault::*;

  logic [15:0] memory [16];

  // test multiplexer
  logic [3:0]  mux_a;
  logic        mux_we;
  logic [15:0] mux_d;

  assign mux_a  = test_en ? ta  : a;
  assign mux_we = test_en ? twe : we;
  assign mux_d  = test_en ? {16{td}} : d;

  // input latches, transparent while CLK is low
  logic [3:0]  address;
  logic        write;
  logic [15:0] data;

  always_latch begin
    if (!clk) begin
      address = mux_a;
      write   = mux_we;
      data    = mux_d;
    end
  end

  // fault hooks
  function automatic logic [3:0] decode(input logic [3:0] pin_address);
    if (FAULT.kind == ADDRESS_ALIAS && pin_address == FAULT.word)
      return FAULT.other_word;
    return pin_address;
  endfunction

  function automatic void hold_stuck_cell();
    if (FAULT.kind == STUCK_AT)
      memory[FAULT.word][FAULT.position] = FAULT.value;
  endfunction

  function automatic void write_word(input logic [3:0] pin_address, input logic [15:0] word_in);
    logic [3:0]  row;
    logic [15:0] held;
    logic [15:0] written;
    logic        aggressor_moved;

    row     = decode(pin_address);
    held    = memory[row];
    written = word_in;

    if (FAULT.kind == TRANSITION && row == FAULT.word) begin
      if (FAULT.rising && !held[FAULT.position] && written[FAULT.position])
        written[FAULT.position] = 1'b0;
      if (!FAULT.rising && held[FAULT.position] && !written[FAULT.position])
        written[FAULT.position] = 1'b1;
    end
    memory[row] = written;

    aggressor_moved = row == FAULT.other_word
                   && held[FAULT.other_bit] != written[FAULT.other_bit]
                   && written[FAULT.other_bit] == FAULT.rising;
    if (aggressor_moved && FAULT.kind == INVERSION_COUPLING)
      memory[FAULT.word][FAULT.position] = !memory[FAULT.word][FAULT.position];
    if (aggressor_moved && FAULT.kind == IDEMPOTENT_COUPLING)
      memory[FAULT.word][FAULT.position] = FAULT.value;

    hold_stuck_cell();
  endfunction

  // power-up contents, a fixed pattern
  initial begin
    for (int row = 0; row < 16; row++)
      memory[row] = 16'h5a3c ^ {4{4'(row)}};
    hold_stuck_cell();
    q = '0;
  end

  // access phase
  // A read shows the precharged bitlines (all ones) held the cells holding
  // 0 pull their bitlines through the sense trip.
  always @(posedge clk) begin
    logic [3:0]  row;
    logic [15:0] word_in;
    row     = address;
    word_in = data;
    if (write) begin
      #(WRITE_NS);
      write_word(row, word_in);
    end else begin
      #(OPEN_NS);
      q = '1;
      #(VALID_NS - OPEN_NS);
      q = memory[decode(row)];
    end
  end

endmodule
