//------------------------------------------------------------------------------
// norva_ctrl.sv: NORVA start-up, bank search, trim, lock, registers
//------------------------------------------------------------------------------
module norva_ctrl #(
  parameter int START_WAIT   = 188,  // clk62 cycles of the start wait (3.0 us)
  parameter int HALF_STEP    = 3,    // fine counts in half a band step
  parameter int BAND_SETTLE  = 8,    // clk62 cycles after a band change
  parameter int TRIM_SETTLE  = 94,   // clk62 cycles from the trim write to PFD start (1.5 us): the pump's
                                     // trim-step row allows 1.0 us (worst measured 0.76 us at ss), plus 0.5 us
                                     // (design review R23)
  parameter int LOCK_SETTLE  = 32,   // clk62 cycles from PFD start to lock windows
  parameter int LOCK_WINDOWS = 4     // good windows before lock
) (
  input  logic       ref_clk,        // 125 MHz reference
  input  logic       fb,             // 125 MHz feedback from the divide-by-16
  input  logic       rst_n,          // asynchronous reset, active low
  input  logic [3:0] addr,           // register bus, synchronous to clk62
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,          // registered: one clk62 cycle after addr
  output logic       clk62,          // ref/2, exported
  output logic [3:0] band,           // higher code, lower frequency
  output logic [3:0] trim,           // pump current about 200 uA * 1.0968^code
  output logic       pre,            // vctrl preset to 0.5*vdd
  output logic       pfd_en,
  output logic       div_rstb,
  output logic       pd,
  output logic       lock,
  output logic       cal_fail
);

  `include "norva_trim_table.svh"

  //------------------------------------------------------------------------------
  // constants
  //------------------------------------------------------------------------------
  localparam int SEARCH_WIN = 64;    // clk62 cycles: 128 ref cycles, 31 MHz a count
  localparam int FINE_WIN   = 256;   // 512 ref cycles, 7.8 MHz a count
  localparam int LOCK_WIN   = 16;    // 32 ref cycles
  localparam int TW         = 16;    // timer width

  localparam logic [3:0] A_CTRL     = 4'h0;
  localparam logic [3:0] A_BAND_OVR = 4'h1;
  localparam logic [3:0] A_TRIM_OVR = 4'h2;
  localparam logic [3:0] A_STATUS   = 4'h3;
  localparam logic [3:0] A_CODES    = 4'h4;
  localparam logic [3:0] A_RESIDUAL = 4'h5;

  //------------------------------------------------------------------------------
  // clk62 and its reset
  //------------------------------------------------------------------------------
  logic       clk62_q;
  logic [1:0] rst62_q;
  logic       rst62_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) clk62_q <= 1'b0;
    else        clk62_q <= ~clk62_q;
  assign clk62 = clk62_q;

  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) rst62_q <= 2'b00;
    else        rst62_q <= {rst62_q[0], 1'b1};
  assign rst62_n = rst62_q[1];

  //------------------------------------------------------------------------------
  // feedback count
  //------------------------------------------------------------------------------
  logic [11:0] fb_count;

  norva_fb_counter u_fb_counter (
    .fb      (fb),
    .ref_clk (ref_clk),
    .clk62   (clk62),
    .rst_n   (rst_n),
    .count   (fb_count)
  );

  //------------------------------------------------------------------------------
  // registers
  //------------------------------------------------------------------------------
  logic       en_q, manual_q, autorc_q;
  logic [3:0] band_ovr_q, trim_ovr_q;
  logic       wr_ctrl, recal_req, clr_unlock;

  assign wr_ctrl    = we && (addr == A_CTRL);
  assign recal_req  = wr_ctrl && wdata[1];
  assign clr_unlock = wr_ctrl && wdata[4];

  always_ff @(posedge clk62 or negedge rst62_n)
    if (!rst62_n) begin
      en_q       <= 1'b1;
      manual_q   <= 1'b0;
      autorc_q   <= 1'b0;
      band_ovr_q <= 4'd8;
      trim_ovr_q <= 4'd8;
    end else if (we) begin
      case (addr)
        A_CTRL:     {autorc_q, manual_q, en_q} <= {wdata[3], wdata[2], wdata[0]};
        A_BAND_OVR: band_ovr_q <= wdata[3:0];
        A_TRIM_OVR: trim_ovr_q <= wdata[3:0];
        default:    ;
      endcase
    end

  //------------------------------------------------------------------------------
  // sequencer
  //------------------------------------------------------------------------------
  typedef enum logic [3:0] {
    S_OFF, S_START, S_SETTLE, S_SEARCH, S_FINE, S_TRIM, S_PFD, S_TRACK, S_FAIL
  } state_t;

  state_t             state_q, state_d;
  logic [TW-1:0]      timer_q, timer_d;
  logic [11:0]        snap_q, snap_d;
  logic [1:0]         bit_q, bit_d;
  logic               fine_q, fine_d;
  logic               stepped_q, stepped_d;
  logic               cold_q, cold_d;
  logic [3:0]         band_cal_q, band_cal_d;
  logic [3:0]         trim_cal_q, trim_cal_d;
  logic signed [12:0] res_q, res_d;
  logic [2:0]         good_q, good_d;
  logic signed [3:0]  acc_q, acc_d;
  logic               lock_d, cal_fail_d, unlock_q, unlock_d;
  logic               pd_d, div_rstb_d, pre_d, pfd_en_d;

  logic [11:0]        win;                // fb edges in the window
  logic signed [12:0] res_win;            // fine residual: count - 512
  logic signed [12:0] dev_win;            // lock deviation: count - 32
  logic signed [13:0] acc_sum;
  logic               too_fast, too_slow, at_edge;
  logic [3:0]         trim_idx;

  assign win      = fb_count - snap_q;
  assign res_win  = $signed({1'b0, win}) - 13'sd512;
  assign dev_win  = $signed({1'b0, win}) - 13'sd32;
  assign acc_sum  = 14'(acc_q) + 14'(dev_win);
  assign too_fast = res_win >  13'(HALF_STEP);
  assign too_slow = res_win < -13'(HALF_STEP);
  assign at_edge  = (too_fast && band_cal_q == 4'd15) || (too_slow && band_cal_q == 4'd0);

  always_comb begin
    if      (res_q < -13'sd8) trim_idx = 4'd0;
    else if (res_q >  13'sd7) trim_idx = 4'd15;
    else                      trim_idx = 4'(res_q + 13'sd8);
  end

  always_comb begin
    state_d    = state_q;
    timer_d    = timer_q + 1'b1;
    snap_d     = snap_q;
    bit_d      = bit_q;
    fine_d     = fine_q;
    stepped_d  = stepped_q;
    cold_d     = cold_q;
    band_cal_d = band_cal_q;
    trim_cal_d = trim_cal_q;
    res_d      = res_q;
    good_d     = good_q;
    acc_d      = acc_q;
    unlock_d   = unlock_q && !clr_unlock;
    lock_d     = lock;
    cal_fail_d = cal_fail;
    pd_d       = 1'b0;
    div_rstb_d = 1'b1;
    pre_d      = 1'b1;
    pfd_en_d   = 1'b0;

    case (state_q)
      S_OFF: begin
        lock_d     = 1'b0;
        cal_fail_d = 1'b0;
        pd_d       = 1'b1;
        div_rstb_d = 1'b0;
        timer_d    = '0;
        if (en_q) begin
          state_d = S_START;
          cold_d  = 1'b1;
        end
      end

      // start wait: bias, oscillator and dividers up
      S_START: begin
        lock_d     = 1'b0;
        cal_fail_d = 1'b0;
        div_rstb_d = !cold_q;
        if (timer_q >= TW'(START_WAIT - 1)) begin
          div_rstb_d = 1'b1;
          timer_d    = '0;
          if (manual_q) state_d = S_PFD;
          else begin
            state_d    = S_SETTLE;
            band_cal_d = 4'b1000;
            bit_d      = 2'd3;
            fine_d     = 1'b0;
            stepped_d  = 1'b0;
          end
        end
      end

      // oscillator settles after a band change
      S_SETTLE: begin
        if (timer_q >= TW'(BAND_SETTLE - 1)) begin
          snap_d  = fb_count;
          timer_d = TW'(1);
          if (fine_q) state_d = S_FINE;
          else        state_d = S_SEARCH;
        end
      end

      // successive approximation, 128 ref cycles a step
      S_SEARCH: begin
        if (timer_q >= TW'(SEARCH_WIN)) begin
          timer_d             = '0;
          state_d             = S_SETTLE;
          band_cal_d[bit_q]   = win > 12'd128;          // too fast: keep the bit
          if (bit_q == 2'd0) begin
            // ends on the last band found too fast: the next is nearer 4 GHz
            fine_d = 1'b1;
            if (band_cal_d != 4'd0 && band_cal_d != 4'd15) band_cal_d = band_cal_d + 4'd1;
          end else begin
            bit_d               = bit_q - 2'd1;
            band_cal_d[bit_q-1] = 1'b1;
          end
        end
      end

      // fine count, 512 ref cycles; one step and a recount
      S_FINE: begin
        if (timer_q >= TW'(FINE_WIN)) begin
          timer_d = '0;
          res_d   = res_win;
          if (!(too_fast || too_slow)) state_d = S_TRIM;
          else if (at_edge)            state_d = S_FAIL;
          else if (!stepped_q) begin
            stepped_d  = 1'b1;
            band_cal_d = too_fast ? band_cal_q + 4'd1 : band_cal_q - 4'd1;
            state_d    = S_SETTLE;
          end
          else state_d = S_TRIM;
        end
      end

      // trim written; preset held and PFD off while the pump settles to its new current
      S_TRIM: begin
        if (!manual_q) trim_cal_d = `NORVA_TRIM(trim_idx);
        if (timer_q >= TW'(TRIM_SETTLE - 1)) begin
          timer_d = '0;
          state_d = S_PFD;
        end
      end

      // preset released, PFD on, loop settles
      S_PFD: begin
        pre_d    = 1'b0;
        pfd_en_d = 1'b1;
        if (timer_q >= TW'(LOCK_SETTLE - 1)) begin
          snap_d  = fb_count;
          timer_d = TW'(1);
          good_d  = '0;
          acc_d   = '0;
          state_d = S_TRACK;
        end
      end

      // lock and loss of lock on 32-cycle windows
      S_TRACK: begin
        pre_d    = 1'b0;
        pfd_en_d = 1'b1;
        if (timer_q >= TW'(LOCK_WIN)) begin
          snap_d  = fb_count;
          timer_d = TW'(1);
          if (!lock) begin
            if (dev_win >= -13'sd1 && dev_win <= 13'sd1 && acc_sum >= -14'sd1 && acc_sum <= 14'sd1) begin
              acc_d  = 4'(acc_sum);
              good_d = good_q + 3'd1;
              if (good_q == 3'(LOCK_WINDOWS - 1)) begin
                lock_d = 1'b1;
                acc_d  = '0;
                good_d = '0;
              end
            end else begin
              good_d = '0;
              acc_d  = '0;
            end
          end else if (acc_sum >= 14'sd2 || acc_sum <= -14'sd2) begin
            lock_d   = 1'b0;
            unlock_d = 1'b1;
            acc_d    = '0;
            good_d   = '0;
            if (autorc_q) begin
              state_d = S_START;
              cold_d  = 1'b0;
              timer_d = '0;
              pre_d    = 1'b1;
              pfd_en_d = 1'b0;
            end
          end else acc_d = 4'(acc_sum);
        end
      end

      // calibration failed: loop open, preset on
      S_FAIL: begin
        lock_d     = 1'b0;
        cal_fail_d = 1'b1;
        timer_d    = '0;
      end

      default: state_d = S_OFF;
    endcase

    // manual: no search, no trim of its own; the override's trim settles with the preset on before the PFD starts
    if (manual_q && (state_q == S_SETTLE || state_q == S_SEARCH || state_q == S_FINE)) begin
      state_d = S_TRIM;
      timer_d = '0;
    end

    // recalibration on request
    if (recal_req && state_q != S_OFF) begin
      state_d    = S_START;
      cold_d     = 1'b0;
      timer_d    = '0;
      lock_d     = 1'b0;
      cal_fail_d = 1'b0;
      pre_d      = 1'b1;
      pfd_en_d   = 1'b0;
    end

    if (!en_q) begin
      state_d    = S_OFF;
      timer_d    = '0;
      lock_d     = 1'b0;
      cal_fail_d = 1'b0;
      pd_d       = 1'b1;
      div_rstb_d = 1'b0;
      pre_d      = 1'b1;
      pfd_en_d   = 1'b0;
    end
  end

  always_ff @(posedge clk62 or negedge rst62_n)
    if (!rst62_n) begin
      state_q    <= S_OFF;
      timer_q    <= '0;
      snap_q     <= '0;
      bit_q      <= 2'd3;
      fine_q     <= 1'b0;
      stepped_q  <= 1'b0;
      cold_q     <= 1'b1;
      band_cal_q <= 4'd8;
      trim_cal_q <= 4'd8;
      res_q      <= '0;
      good_q     <= '0;
      acc_q      <= '0;
      unlock_q   <= 1'b0;
      lock       <= 1'b0;
      cal_fail   <= 1'b0;
      pd         <= 1'b1;
      div_rstb   <= 1'b0;
      pre        <= 1'b1;
      pfd_en     <= 1'b0;
      band       <= 4'd8;
      trim       <= 4'd8;
    end else begin
      state_q    <= state_d;
      timer_q    <= timer_d;
      snap_q     <= snap_d;
      bit_q      <= bit_d;
      fine_q     <= fine_d;
      stepped_q  <= stepped_d;
      cold_q     <= cold_d;
      band_cal_q <= band_cal_d;
      trim_cal_q <= trim_cal_d;
      res_q      <= res_d;
      good_q     <= good_d;
      acc_q      <= acc_d;
      unlock_q   <= unlock_d;
      lock       <= lock_d;
      cal_fail   <= cal_fail_d;
      pd         <= pd_d;
      div_rstb   <= div_rstb_d;
      pre        <= pre_d;
      pfd_en     <= pfd_en_d;
      band       <= manual_q ? band_ovr_q : band_cal_d;
      trim       <= manual_q ? trim_ovr_q : trim_cal_d;
    end

  //------------------------------------------------------------------------------
  // read back
  //------------------------------------------------------------------------------
  logic       busy;
  logic [7:0] res_byte;

  assign busy     = !(state_q == S_OFF || state_q == S_TRACK || state_q == S_FAIL);
  assign res_byte = (res_q >  13'sd127) ? 8'h7f :
                    (res_q < -13'sd128) ? 8'h80 : res_q[7:0];

  always_ff @(posedge clk62 or negedge rst62_n)
    if (!rst62_n) rdata <= '0;
    else begin
      case (addr)
        A_CTRL:     rdata <= {4'b0, autorc_q, manual_q, 1'b0, en_q};
        A_BAND_OVR: rdata <= {4'b0, band_ovr_q};
        A_TRIM_OVR: rdata <= {4'b0, trim_ovr_q};
        A_STATUS:   rdata <= {4'b0, busy, cal_fail, unlock_q, lock};
        A_CODES:    rdata <= {trim, band};
        A_RESIDUAL: rdata <= res_byte;
        default:    rdata <= '0;
      endcase
    end

endmodule
