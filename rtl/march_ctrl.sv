// ---------------------------------------------------------------------------
// march_ctrl.sv  -  March C- sequencer and comparator
// ---------------------------------------------------------------------------

module march_ctrl (
  input  logic        clk,
  input  logic        test_en,
  input  logic        start,
  input  logic [15:0] q,
  output logic [3:0]  ta,
  output logic        twe,
  output logic        td,
  output logic        done,
  output logic        fail
);

  // element table
  localparam int ELEMENTS = 6;
  localparam int LAST     = ELEMENTS - 1;

  logic [2:0] element;
  logic       second;       // second operation of a two-operation element
  logic       running;
  logic       start_seen;

  // element 0: w0, 1: r0 w1 up, 2: r1 w0 up, 3: r0 w1 down, 4: r1 w0 down, 5: r0
  function automatic logic two_ops(input logic [2:0] e);
    return (e >= 3'd1) && (e <= 3'd4);
  endfunction

  function automatic logic descending(input logic [2:0] e);
    return (e == 3'd3) || (e == 3'd4);
  endfunction

  // value read first in an element, and written second
  function automatic logic read_value(input logic [2:0] e);
    return (e == 3'd2) || (e == 3'd4);
  endfunction

  function automatic logic write_value(input logic [2:0] e);
    return (e == 3'd1) || (e == 3'd3);
  endfunction

  logic [3:0] last_address;
  logic       element_end;
  logic       op_is_read;
  logic [2:0] next_element;
  logic [3:0] next_address;
  logic       next_second;

  assign last_address  = descending(element) ? 4'd0  : 4'd15;
  assign op_is_read    = (element != 3'd0) && !(two_ops(element) && second);
  assign element_end   = (ta == last_address) && (second || !two_ops(element));

  // next operation
  always_comb begin
    next_element = element;
    next_address = ta;
    next_second  = 1'b0;
    if (two_ops(element) && !second) begin
      next_second = 1'b1;
    end else if (element_end) begin
      next_element = element + 3'd1;
      next_address = descending(element + 3'd1) ? 4'd15 : 4'd0;
    end else begin
      next_address = descending(element) ? ta - 4'd1 : ta + 4'd1;
    end
  end

  // Launch and compare on the fall of CLK. The core latches the operation at
  // the next rise, and its output latch still holds that read at the next
  // fall, where it is compared and the following operation is launched.
  always_ff @(negedge clk or negedge test_en) begin
    if (!test_en) begin
      element    <= 3'd0;
      second     <= 1'b0;
      running    <= 1'b0;
      ta         <= 4'd0;
      twe        <= 1'b0;
      td         <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      // a START already high when TEST_EN rises must not count as an edge
      start_seen <= 1'b1;
    end else begin
      start_seen <= start;

      if (start && !start_seen) begin
        element    <= 3'd0;
        second     <= 1'b0;
        running    <= 1'b1;
        done       <= 1'b0;
        fail       <= 1'b0;
        ta         <= 4'd0;
        twe        <= 1'b1;
        td         <= 1'b0;
      end else if (running) begin
        if (op_is_read && (q != {16{read_value(element)}}))
          fail <= 1'b1;

        if (element == 3'(LAST) && element_end) begin
          running <= 1'b0;
          done    <= 1'b1;
          twe     <= 1'b0;
        end else begin
          element <= next_element;
          second  <= next_second;
          ta      <= next_address;
          twe     <= (next_element == 3'd0) || (two_ops(next_element) && next_second);
          td      <= (next_element == 3'd0) ? 1'b0 : write_value(next_element);
        end
      end
    end
  end

endmodule
