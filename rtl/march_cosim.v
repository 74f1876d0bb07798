// ---------------------------------------------------------------------------
// march_cosim.v  -  march_ctrl with one input and one output vector
// ---------------------------------------------------------------------------

// vlnggen lists a module's ports in its own order, so d_cosim sees exactly
// one input vector and one output vector, each in a fixed bit order.
module march_cosim (
  input  wire [18:0] din,    // q[15:0], start, test_en, clk
  output wire [7:0]  dout    // fail, done, td, twe, ta[3:0]
);

  march_ctrl controller (
    .clk     (din[0]),
    .test_en (din[1]),
    .start   (din[2]),
    .q       (din[18:3]),
    .ta      (dout[3:0]),
    .twe     (dout[4]),
    .td      (dout[5]),
    .done    (dout[6]),
    .fail    (dout[7])
  );

endmodule
