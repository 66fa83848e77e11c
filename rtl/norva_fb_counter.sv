//------------------------------------------------------------------------------
// norva_fb_counter.sv: feedback Gray counter, read into clk62
//------------------------------------------------------------------------------
module norva_fb_counter (
  input  logic        fb,
  input  logic        ref_clk,
  input  logic        clk62,
  input  logic        rst_n,
  output logic [11:0] count      // fb rising edges, binary, clk62 domain
);

  //------------------------------------------------------------------------------
  // fb domain
  //------------------------------------------------------------------------------
  logic [1:0]  fb_rst_q;
  logic        fb_rst_n;
  logic [11:0] fb_bin;
  logic [11:0] fb_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_rst_q <= 2'b00;
    else        fb_rst_q <= {fb_rst_q[0], 1'b1};
  assign fb_rst_n = fb_rst_q[1];

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_bin  <= '0;
      fb_gray <= '0;
    end else begin
      fb_bin  <= fb_bin + 12'd1;
      fb_gray <= (fb_bin + 12'd1) ^ ((fb_bin + 12'd1) >> 1);
    end

  //------------------------------------------------------------------------------
  // ref falling edge sample
  //------------------------------------------------------------------------------
  // In lock fb's edges sit on ref's rising edges (design review R5).
  logic [11:0] gray_ref;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) gray_ref <= '0;
    else        gray_ref <= fb_gray;

  //------------------------------------------------------------------------------
  // clk62 synchroniser, Gray to binary
  //------------------------------------------------------------------------------
  logic [11:0] gray_sync;
  logic [11:0] bin_next;

  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) gray_sync <= '0;
    else        gray_sync <= gray_ref;

  always_comb
    for (int i = 0; i < 12; i++) bin_next[i] = ^(gray_sync >> i);

  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= bin_next;

endmodule
