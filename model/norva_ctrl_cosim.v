//------------------------------------------------------------------------------
// norva_ctrl_cosim.v: the logic as one input and one output vector
//------------------------------------------------------------------------------
// d_cosim (ngspice vlnggen) reorders ports, so the instance sees two vectors;
// its node lists are MSB first. The register bus is idle.
`timescale 1ps/1ps
module norva_ctrl_cosim (
  input  wire [2:0]  in_v,    // rst_n fb ref_clk
  output wire [14:0] out_v    // clk62 band[3:0] trim[3:0] pre pfd_en div_rstb pd lock cal_fail
);

  norva_ctrl u_ctrl (
    .ref_clk  (in_v[0]),
    .fb       (in_v[1]),
    .rst_n    (in_v[2]),
    .addr     (4'd0),
    .wdata    (8'd0),
    .we       (1'b0),
    .rdata    (),
    .clk62    (out_v[14]),
    .band     (out_v[13:10]),
    .trim     (out_v[9:6]),
    .pre      (out_v[5]),
    .pfd_en   (out_v[4]),
    .div_rstb (out_v[3]),
    .pd       (out_v[2]),
    .lock     (out_v[1]),
    .cal_fail (out_v[0])
  );

endmodule
