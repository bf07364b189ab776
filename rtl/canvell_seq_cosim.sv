// Canvell sequencer packed into one input and one output vector for d_cosim.

`timescale 1ns / 1ps

module canvell_seq_cosim (
  input  logic [1:0] din,   // clk, pd
  output logic [7:0] dout   // bias_en, buf_en, bg_en, phi_fast, phi_out, phi_in, phi_tie, ready
);

  canvell_seq sequencer (
    .clk     (din[1]),
    .pd      (din[0]),
    .bias_en (dout[7]),
    .buf_en  (dout[6]),
    .bg_en   (dout[5]),
    .phi_fast(dout[4]),
    .phi_out (dout[3]),
    .phi_in  (dout[2]),
    .phi_tie (dout[1]),
    .ready   (dout[0])
  );

endmodule
