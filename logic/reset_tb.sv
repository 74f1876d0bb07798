// ---------------------------------------------------------------------------
// reset_tb.sv  -  march_ctrl outputs after reset from unknown state
// ---------------------------------------------------------------------------

module reset_tb;

  // no initial values, so every input and register starts unknown
  logic        clk;
  logic        test_en;
  logic        start;
  logic [15:0] q;
  wire  [3:0]  ta;
  wire         twe;
  wire         td;
  wire         done;
  wire         fail;

  march_ctrl controller (
    .clk     (clk),
    .test_en (test_en),
    .start   (start),
    .q       (q),
    .ta      (ta),
    .twe     (twe),
    .td      (td),
    .done    (done),
    .fail    (fail)
  );

  // TEST_EN goes from X to 0 with CLK, START and Q still unknown
  initial begin
    logic [7:0] outputs;
    integer     unknown;

    #10 test_en = 1'b0;
    repeat (4) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
    #1;

    outputs = {ta, twe, td, done, fail};
    unknown = 0;
    for (int position = 0; position < 8; position++)
      if (outputs[position] === 1'bx || outputs[position] === 1'bz)
        unknown = unknown + 1;
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
