//------------------------------------------------------------------------------
// norva_reset_tb.sv: no unknown output after reset (Icarus)
//------------------------------------------------------------------------------
`timescale 1ps/1ps
module norva_reset_tb;

  logic       ref_clk = 1'b0;
  logic       fb      = 1'b0;
  logic       rst_n;                  // unknown until power-up reset
  logic [3:0] addr    = 4'd0;
  logic [7:0] wdata   = 8'd0;
  logic       we      = 1'b0;
  logic [7:0] rdata;
  logic       clk62;
  logic [3:0] band, trim;
  logic       pre, pfd_en, div_rstb, pd, lock, cal_fail;

  norva_ctrl dut (.*);

  always #4000 ref_clk = ~ref_clk;
  always #4003 fb = div_rstb ? ~fb : 1'b0;

  int unknowns = 0;
  int checks   = 0;

  // every output bit, x or z
  task automatic check_known(input string when);
    logic [22:0] outs;
    outs = {rdata, clk62, band, trim, pre, pfd_en, div_rstb, pd, lock, cal_fail};
    checks++;
    for (int i = 0; i < 23; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        unknowns++;
        $display("unknown: output bit %0d at %s (t = %0.3f us)", i, when, $realtime / 1.0e6);
      end
  endtask

  initial begin
    rst_n = 1'b0;
    #1;
    check_known("reset from power-up, no clock edge");
    #50000;
    check_known("reset, clocks running");
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1;
    check_known("after release");
    #20000000;
    check_known("20 us after release");
    #1234;
    rst_n = 1'b0;
    #1;
    check_known("reset asserted while running");
    #100000;
    rst_n = 1'b1;
    repeat (200) begin
      @(negedge ref_clk);
      check_known("ref cycles after the second release");
    end
    $display("reset checks %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
