//------------------------------------------------------------------------------
// norva_tb.sv: norva_ctrl closed around a behavioural loop
//------------------------------------------------------------------------------
`timescale 1ps/1ps
module norva_tb;

  `include "norva_trim_table.svh"

  //------------------------------------------------------------------------------
  // loop constants
  //------------------------------------------------------------------------------
  localparam real F_TARGET  = 4.0e9;
  localparam real F_COUNT   = 7.8125e6;   // one fine count at the oscillator
  localparam real V_PRE     = 0.9;
  localparam real V_LO      = 0.45;       // pump window
  localparam real V_HI      = 1.25;
  localparam real KD        = 1.86;       // detector gain, spe bench at tt
  localparam real R_LF      = 8.0e3;
  localparam real C1_LF     = 45.0e-12;
  localparam real C2_LF     = 2.2e-12;    // with vctrl's other loads
  localparam int  N_DIV     = 32;
  localparam int  START     = 188;        // START_WAIT, clk62 cycles
  localparam int  TRIM_SET  = 94;         // TRIM_SETTLE, clk62 cycles
  localparam int  HALF_STEP = 3;
  localparam real T62_PS    = 16000.0;
  localparam real WIN_PS    = 256000.0;   // lock window, 32 ref cycles

  //------------------------------------------------------------------------------
  // DUT
  //------------------------------------------------------------------------------
  logic       ref_clk = 1'b0;
  logic       fb      = 1'b0;
  logic       rst_n   = 1'b0;
  logic [3:0] addr    = 4'd0;
  logic [7:0] wdata   = 8'd0;
  logic       we      = 1'b0;
  logic [7:0] rdata;
  logic       clk62;
  logic [3:0] band, trim;
  logic       pre, pfd_en, div_rstb, pd, lock, cal_fail;

  norva_ctrl #(.START_WAIT(START), .TRIM_SETTLE(TRIM_SET)) dut (.*);

  always #4000 ref_clk = ~ref_clk;

  //------------------------------------------------------------------------------
  // case settings
  //------------------------------------------------------------------------------
  string       case_name, table_file;
  real         f_lo [16];
  real         f_hi [16];
  real         fshift  = 0.0;             // Hz, every band
  bit          dead    = 1'b0;
  real         jit_ps  = 5.0;             // fb edge jitter, rms
  real         skew_ps = 0.0;             // fb edge offset
  int unsigned seed    = 32'd20261222;
  int          fails   = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      fails++;
      $display("check FAIL: %s: %s (t = %0.3f us)", case_name, what, $realtime / 1.0e6);
    end
  endtask

  function automatic real urand();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return real'(seed) / 4294967296.0;
  endfunction

  function automatic real grand();      // unit rms, sum of 12 uniforms
    real s = -6.0;
    for (int i = 0; i < 12; i++) s += urand();
    return s;
  endfunction

  function automatic real clampv(input real v);
    return (v < V_LO) ? V_LO : ((v > V_HI) ? V_HI : v);
  endfunction

  function automatic real fosc(input int b, input real v);
    return f_lo[b] + (f_hi[b] - f_lo[b]) * (clampv(v) - V_LO) / (V_HI - V_LO) + fshift;
  endfunction

  function automatic real res_true(input int b);   // fine counts at the preset
    return (fosc(b, V_PRE) - F_TARGET) / F_COUNT;
  endfunction

  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic int best_band();
    int b = 0;
    for (int k = 1; k < 16; k++) if (absr(res_true(k)) < absr(res_true(b))) b = k;
    return b;
  endfunction

  function automatic real icp(input int c);
    return 209.5e-6 * (1.0963 ** c);
  endfunction

  //------------------------------------------------------------------------------
  // oscillator and dividers
  //------------------------------------------------------------------------------
  real vctrl = V_PRE;
  real vc1   = V_PRE;
  real ph_t0 = 0.0;                       // ps, last ideal half edge
  real ph_n  = 0.0;                       // half cycles since divider release
  real f_fb  = 125.0e6;
  bit  running = 1'b0;

  function automatic real theta(input real t);   // fb cycles; rising edges at integers
    return (ph_n - 1.0) / 2.0 + (t - ph_t0) * f_fb * 1.0e-12;
  endfunction

  initial begin : oscillator
    real half, next, d;
    forever begin
      if (pd || !div_rstb || dead) begin
        fb      = 1'b0;
        running = 1'b0;
        @(pd or div_rstb);
      end else begin
        if (!running) begin
          running = 1'b1;
          ph_t0   = $realtime;
          ph_n    = 0.0;
        end
        f_fb = fosc(int'(band), vctrl) / N_DIV;
        half = 0.5e12 / f_fb;
        next = ph_t0 + half;
        d    = next + skew_ps + jit_ps * grand() - $realtime;
        #((d < 1.0) ? 1.0 : d);
        if (!(pd || !div_rstb || dead)) begin
          ph_t0 = next;
          ph_n  = ph_n + 1.0;
          fb    = ~fb;
        end
      end
    end
  end

  //------------------------------------------------------------------------------
  // detector, pump, filter
  //------------------------------------------------------------------------------
  real ref_n = 0.0;
  real ref0  = 0.0;
  real phase_cyc = 0.0;                   // fb less ref, unwrapped, cycles
  real slip  = 0.0;
  bit  pfd_on = 1'b0;

  always @(posedge ref_clk) begin : loop_model
    real th, e, i_cp, i_r;
    if (pre || pd) begin
      vctrl  = V_PRE;
      vc1    = V_PRE;
      pfd_on = 1'b0;
    end else if (pfd_en && running) begin
      th = theta($realtime);
      if (!pfd_on) begin
        pfd_on = 1'b1;
        ref0   = $floor(th + 0.5);
        ref_n  = 0.0;
        slip   = 0.0;
      end
      phase_cyc = th - (ref0 + ref_n);
      e = phase_cyc - slip;               // fb leads: positive, DN
      if (e > 1.0)  begin slip = slip + e - 1.0; e = 1.0;  end
      if (e < -1.0) begin slip = slip + e + 1.0; e = -1.0; end
      i_cp = -KD * icp(int'(trim)) * e;
      for (int s = 0; s < 8; s++) begin
        i_r   = (vctrl - vc1) / R_LF;
        vc1   = vc1 + i_r / C1_LF * 1.0e-9;
        vctrl = clampv(vctrl + (i_cp - i_r) / C2_LF * 1.0e-9);
      end
      ref_n = ref_n + 1.0;
    end else pfd_on = 1'b0;
  end

  //------------------------------------------------------------------------------
  // monitors
  //------------------------------------------------------------------------------
  bit  seen_open_lock = 1'b0, seen_both = 1'b0, seen_fail_closed = 1'b0;
  real t_rst_rise = 0.0, t_div_rise = -1.0, t_pfd_rise = -1.0, t_lock_rise = -1.0;
  int  lock_falls = 0;
  bit  lock_q = 1'b0, div_q = 1'b0, pfd_q = 1'b0;

  always @(posedge clk62) begin
    if (lock && (pre || !pfd_en) && !seen_open_lock) begin
      seen_open_lock = 1'b1;
      check(1'b0, "lock with the loop open");
    end
    if (lock && cal_fail && !seen_both) begin
      seen_both = 1'b1;
      check(1'b0, "lock and cal_fail together");
    end
    if (cal_fail && (!pre || pfd_en) && !seen_fail_closed) begin
      seen_fail_closed = 1'b1;
      check(1'b0, "cal_fail with the loop closed");
    end
  end

  // the PFD starts only after the pump has had the trim settle since the last trim change (design review R23);
  // sampled at clk62's falling edge, half a cycle after both outputs change
  real        t_trim    = -1.0e12;
  int         early_pfd = 0;
  logic [3:0] trim_seen = 4'd8;
  bit         pfd_seen  = 1'b0;
  always @(negedge clk62) begin
    if (trim !== trim_seen) begin
      t_trim    = $realtime;
      trim_seen = trim;
    end
    if (pfd_en && !pfd_seen && $realtime - t_trim < TRIM_SET * T62_PS - 1.0) begin
      early_pfd++;
      check(1'b0, $sformatf("PFD on %0.3f us after a trim change", ($realtime - t_trim) / 1.0e6));
    end
    pfd_seen = pfd_en;
  end

  always @(lock or div_rstb or pfd_en) begin
    if (lock && !lock_q) t_lock_rise = $realtime;
    if (!lock && lock_q) lock_falls++;
    if (div_rstb && !div_q) t_div_rise = $realtime;
    if (pfd_en && !pfd_q) t_pfd_rise = $realtime;
    lock_q = lock;
    div_q  = div_rstb;
    pfd_q  = pfd_en;
  end

  bit trace = 1'b0;
  always @(band or trim or pre or pfd_en or lock or cal_fail or pd or div_rstb)
    if (trace) $display("trace %0.3f us: pd %b div_rstb %b pre %b pfd_en %b band %0d trim %0d lock %b cal_fail %b vctrl %0.3f",
                        $realtime / 1.0e6, pd, div_rstb, pre, pfd_en, band, trim, lock, cal_fail, vctrl);

  //------------------------------------------------------------------------------
  // fb alignment to ref
  //------------------------------------------------------------------------------
  bit  measure_align = 1'b0;
  real fb_align_sum = 0.0, fb_align_sq = 0.0;
  int  fb_align_n = 0;

  int  win_seen = 0, win_odd = 0;

  always @(posedge clk62)
    if (measure_align && lock && dut.state_q == dut.S_TRACK && dut.timer_q == 16'd16) begin
      win_seen++;
      if (dut.win != 12'd32) win_odd++;
    end

  always @(posedge fb) if (measure_align) begin : align
    real t, d;
    t = $realtime;
    d = t - 8000.0 * $floor((t - 4000.0) / 8000.0 + 0.5) - 4000.0;   // from the nearest ref rise
    fb_align_sum += d;
    fb_align_sq  += d * d;
    fb_align_n++;
  end

  //------------------------------------------------------------------------------
  // bus
  //------------------------------------------------------------------------------
  task automatic bus_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk62);
    addr  = a;
    wdata = d;
    we    = 1'b1;
    @(negedge clk62);
    we    = 1'b0;
    wdata = 8'd0;
  endtask

  task automatic bus_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk62);
    addr = a;
    @(negedge clk62);
    d    = rdata;
  endtask

  //------------------------------------------------------------------------------
  // steps
  //------------------------------------------------------------------------------
  task automatic wait_us(input real us);
    #(us * 1.0e6);
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    #100300;
    rst_n      = 1'b1;
    t_rst_rise = $realtime;
    t_div_rise = -1.0;
    t_pfd_rise = -1.0;
    repeat (3) @(negedge clk62);          // reset synchroniser
  endtask

  // wait for lock (or cal_fail) up to a limit
  task automatic wait_flag(input bit for_fail, input real limit_us, output bit got);
    real t_end = $realtime + limit_us * 1.0e6;
    got = 1'b0;
    while ($realtime < t_end && !got) begin
      @(posedge clk62);
      got = for_fail ? cal_fail : lock;
    end
  endtask

  // held lock over n windows: no fall, no unlock seen
  task automatic hold_lock(input int n);
    int falls0 = lock_falls;
    logic [7:0] st;
    #(n * WIN_PS);
    check(lock, "lock held");
    check(lock_falls == falls0, "no loss of lock while held");
    bus_read(4'h3, st);
    check(st[1] == 1'b0, "status: no unlock seen");
  endtask

  // lock, band, trim and residual after a calibration
  task automatic check_calibration(input real t0, input real limit_us);
    bit got;
    logic [7:0] st, codes, rs;
    int r, idx, b;
    wait_flag(1'b0, limit_us, got);
    check(got, "lock");
    if (!got) return;
    $display("lock_us %s = %0.2f", case_name, (t_lock_rise - t0) / 1.0e6);
    check(t_lock_rise - t0 <= 30.0e6, "cold start within 30 us");
    check(!cal_fail, "no cal_fail");
    b = best_band();
    check(band == 4'(b) || absr(res_true(int'(band))) <= absr(res_true(b)) + 1.0,
          $sformatf("band %0d right (best %0d; residuals at preset %0.2f, %0.2f)", band, b,
                    res_true(int'(band)), res_true(b)));
    bus_read(4'h3, st);
    bus_read(4'h4, codes);
    bus_read(4'h5, rs);
    r = int'($signed(rs));
    check(st[0] == 1'b1 && st[2] == 1'b0 && st[3] == 1'b0, $sformatf("status 0x%02h after lock", st));
    check(codes == {trim, band}, "codes register");
    check(r - res_true(int'(band)) <= 1.5 && r - res_true(int'(band)) >= -1.5,
          $sformatf("residual %0d against %0.2f", r, res_true(int'(band))));
    idx = (r < -8) ? 0 : ((r > 7) ? 15 : r + 8);
    check(trim == `NORVA_TRIM(idx), $sformatf("trim %0d = table[%0d]", trim, idx));
    check(vctrl > V_LO + 0.01 && vctrl < V_HI - 0.01, $sformatf("lock point %0.3f V inside the window", vctrl));
    $display("calibration %s: band %0d trim %0d residual %0d vctrl %0.3f", case_name, band, trim, r, vctrl);
  endtask

  // start-up order of the cold start after reset
  task automatic check_startup();
    check(t_div_rise - t_rst_rise >= START * T62_PS, "dividers held in reset for the start wait");
    check(t_pfd_rise - t_div_rise >= (4 * 64 + 256) * T62_PS, "PFD enabled after the search and fine count");
  endtask

  task automatic check_failed(input int edge_band);
    bit got;
    logic [7:0] st;
    wait_flag(1'b1, 40.0, got);
    check(got, "cal_fail set");
    check(band == 4'(edge_band), $sformatf("search ends on band %0d (band %0d)", edge_band, band));
    wait_us(60.0);
    check(cal_fail && pre && !pfd_en && !lock, "cal_fail held, loop open, preset on");
    check(t_lock_rise < 0.0, "never locked");
    bus_read(4'h3, st);
    check(st == 8'h04, $sformatf("status 0x%02h after cal_fail", st));
  endtask

  //------------------------------------------------------------------------------
  // cases
  //------------------------------------------------------------------------------
  // shift so that band b's preset frequency sits `counts` fine counts above 4 GHz
  task automatic place_band(input int b, input real counts);
    fshift = 0.0;
    fshift = F_TARGET + counts * F_COUNT - fosc(b, V_PRE);
  endtask

  task automatic case_nominal();
    do_reset();
    check_calibration(t_rst_rise, 40.0);
    check_startup();
    hold_lock(100);
  endtask

  task automatic case_band_edge();
    int k = 0;
    real mid;
    for (int b = 0; b < 15; b++) if (fosc(b, V_PRE) >= F_TARGET && fosc(b + 1, V_PRE) < F_TARGET) k = b;
    mid    = (fosc(k, V_PRE) + fosc(k + 1, V_PRE)) / 2.0;
    fshift = F_TARGET - mid;
    $display("band edge: 4 GHz between bands %0d and %0d, %0.1f MHz from each", k, k + 1,
             (fosc(k, V_PRE) - F_TARGET) / 1.0e6);
    do_reset();
    check_calibration(t_rst_rise, 40.0);
    check(band == 4'(k) || band == 4'(k + 1), "one of the two bands");
    hold_lock(50);
  endtask

  task automatic case_range_edge(input int b, input real counts);
    place_band(b, counts);
    do_reset();
    check_calibration(t_rst_rise, 40.0);
    check(band == 4'(b), $sformatf("band %0d at the range's edge (band %0d)", b, band));
    hold_lock(50);
  endtask

  task automatic case_cal_fail(input int b, input real counts);
    place_band(b, counts);
    do_reset();
    check_failed(b);
  endtask

  task automatic case_dead();
    dead = 1'b1;
    do_reset();
    check_failed(0);
  endtask

  task automatic case_aligned_jitter();
    bit got;
    logic [7:0] st;
    int falls0;
    real t_locked;
    jit_ps = 40.0;
    do_reset();
    bus_write(4'h0, 8'h09);               // enable, auto-recalibrate
    check_calibration(t_rst_rise, 40.0);
    wait_us(4.0);
    t_locked = t_lock_rise;
    falls0 = lock_falls;
    fb_align_sum = 0.0; fb_align_sq = 0.0; fb_align_n = 0;
    measure_align = 1'b1;
    #(2000 * WIN_PS);
    measure_align = 1'b0;
    check(lock && lock_falls == falls0, "no false loss of lock over 2000 windows");
    check(t_lock_rise == t_locked, "no recalibration");
    bus_read(4'h3, st);
    check(st == 8'h01, $sformatf("status 0x%02h: locked, no unlock seen", st));
    check(fb_align_n > 60000, "fb edges measured");
    check(win_seen >= 1900 && win_odd == 0, $sformatf("every lock window counts 32 (%0d of %0d do not)", win_odd, win_seen));
    $display("fb alignment: mean %0.1f ps, rms %0.1f ps over %0d edges", fb_align_sum / fb_align_n,
             $sqrt(fb_align_sq / fb_align_n), fb_align_n);
    check(fb_align_sum / fb_align_n < 20.0 && fb_align_sum / fb_align_n > -20.0, "fb aligned to ref's rising edge");
    check($sqrt(fb_align_sq / fb_align_n) > 0.5 * jit_ps, "fb jitter present");
  endtask

  // beyond reach by 4 MHz: lock falls when the slip reaches 2 counts
  task automatic case_slow_slip();
    bit got;
    logic [7:0] st;
    real s0, slip_at_fall;
    int  falls0;
    do_reset();
    check_calibration(t_rst_rise, 40.0);
    hold_lock(20);
    falls0 = lock_falls;
    fshift = fshift + F_TARGET - fosc(int'(band), V_HI) - 4.0e6;
    s0     = phase_cyc;
    got    = 1'b0;
    repeat (1000) if (!got) begin
      #(WIN_PS / 4);
      got = (lock_falls != falls0);
    end
    slip_at_fall = absr(phase_cyc - s0);
    $display("slow slip: lock fell at %0.2f cycles of slip", slip_at_fall);
    check(got, "lock fell");
    check(slip_at_fall >= 1.0 && slip_at_fall <= 2.2, $sformatf("loss of lock at 1 to 2.2 cycles of slip (%0.2f)", slip_at_fall));
    bus_read(4'h3, st);
    check(st == 8'h02, $sformatf("status 0x%02h: unlock seen, no recalibration", st));
  endtask

  task automatic case_freq_step(input bit auto_recal);
    bit got;
    logic [7:0] st;
    int b0;
    real t_step;
    do_reset();
    if (auto_recal) bus_write(4'h0, 8'h09);
    check_calibration(t_rst_rise, 40.0);
    hold_lock(20);
    fshift = fshift + 20.0e6;             // inside the band's reach
    hold_lock(50);
    b0     = int'(band);
    fshift = fshift - 170.0e6;            // beyond it
    t_step = $realtime;
    wait_us(10.0);
    bus_read(4'h3, st);
    check(st[1] == 1'b1, "unlock seen after the step");
    check(lock_falls > 0, "lock fell");
    if (!auto_recal) begin
      wait_us(20.0);
      check(!lock && band == 4'(b0) && !cal_fail && !pre, "no recalibration unless asked");
      t_step = $realtime;
      bus_write(4'h0, 8'h03);             // enable, recalibrate
    end
    check_calibration(t_step, 60.0);
    check(band != 4'(b0), "new band after the step");
    bus_read(4'h3, st);
    check(st[1] == 1'b1, "unlock seen is sticky");
    bus_write(4'h0, auto_recal ? 8'h19 : 8'h11);
    bus_read(4'h3, st);
    check(st == 8'h01, $sformatf("status 0x%02h after clearing", st));
  endtask

  task automatic case_registers();
    logic [7:0] d;
    bit got;
    int b;
    do_reset();
    wait_us(1.0);
    bus_read(4'h0, d);  check(d == 8'h01, $sformatf("control resets to 0x01 (0x%02h)", d));
    bus_read(4'h1, d);  check(d == 8'h08, "band override resets to 8");
    bus_read(4'h2, d);  check(d == 8'h08, "trim override resets to 8");
    bus_read(4'h3, d);  check(d == 8'h08, $sformatf("status busy during start (0x%02h)", d));
    for (int a = 6; a < 16; a++) begin
      bus_write(4'(a), 8'hff);
      bus_read(4'(a), d);
      check(d == 8'h00, $sformatf("address %0d reads zero", a));
    end
    bus_read(4'h0, d);  check(d == 8'h01, "unknown writes leave control");
    bus_read(4'h1, d);  check(d == 8'h08, "unknown writes leave band override");
    bus_read(4'h2, d);  check(d == 8'h08, "unknown writes leave trim override");
    check(!pd && pre && !pfd_en, "unknown writes leave the start");
    bus_write(4'h1, 8'hf5);
    bus_read(4'h1, d);  check(d == 8'h05, "band override write, read");
    bus_write(4'h2, 8'ha3);
    bus_read(4'h2, d);  check(d == 8'h03, "trim override write, read");
    check_calibration(t_rst_rise, 40.0);
    // manual, right band
    b = int'(band);
    bus_write(4'h1, 8'(b));
    bus_write(4'h2, 8'h03);
    bus_write(4'h0, 8'h05);
    @(negedge clk62);
    check(band == 4'(b) && trim == 4'd3, "overrides drive band and trim");
    bus_write(4'h0, 8'h07);               // recalibrate in manual: no search
    wait_us(1.0);
    check(band == 4'(b) && pre && !pfd_en, "manual restart holds the override");
    wait_flag(1'b0, 20.0, got);
    check(got, "manual lock on the right band");
    check(band == 4'(b) && trim == 4'd3, "no search in manual");
    // manual, unreachable band
    bus_write(4'h1, 8'(b > 7 ? b - 5 : b + 5));
    wait_us(20.0);
    check(!lock, "no lock on a wrong band");
    // automatic again
    bus_write(4'h0, 8'h03);
    check_calibration($realtime, 40.0);
    // disable: powered down
    bus_write(4'h0, 8'h00);
    @(negedge clk62);
    check(pd && !div_rstb && pre && !pfd_en && !lock && !cal_fail, "enable off powers down");
    bus_read(4'h0, d);  check(d == 8'h00, "control reads 0 when off");
    wait_us(5.0);
    check(pd && !lock, "stays off");
    t_rst_rise = $realtime;
    bus_write(4'h0, 8'h01);
    check_calibration(t_rst_rise, 40.0);
    check_startup();
  endtask

  task automatic case_reset_mid_search();
    do_reset();
    wait(div_rstb);
    wait_us(2.3);
    check(pre && !pfd_en && !lock, "in the search");
    #1234;
    rst_n = 1'b0;
    #1;
    check(pd && !div_rstb && pre && !pfd_en && !lock && !cal_fail, "reset: control outputs");
    check(band == 4'd8 && trim == 4'd8 && rdata == 8'h00 && clk62 == 1'b0, "reset: codes, bus, clk62");
    #200000;
    rst_n      = 1'b1;
    t_rst_rise = $realtime;
    t_div_rise = -1.0;
    t_pfd_rise = -1.0;
    check_calibration(t_rst_rise, 40.0);
    check_startup();
    hold_lock(20);
  endtask

  // manual set in the middle of the search: the override's trim is held with the preset on and the PFD off for the
  // trim settle before the PFD starts (the monitor above checks the wait), then the loop locks on the override
  task automatic case_manual_mid_search();
    bit got;
    real t_set;
    int b;
    do_reset();
    b = best_band();
    bus_write(4'h1, 8'(b));
    bus_write(4'h2, 8'h03);
    wait(div_rstb);
    wait_us(2.3);
    check(pre && !pfd_en && !lock, "in the search");
    bus_write(4'h0, 8'h05);
    t_set = $realtime;
    @(negedge clk62);
    check(band == 4'(b) && trim == 4'd3, "overrides drive band and trim at once");
    wait_us(1.0);
    check(pre && !pfd_en, "preset held while the override's trim settles");
    wait_flag(1'b0, 20.0, got);
    check(got, "manual lock after the trim settle");
    check(t_pfd_rise - t_set >= TRIM_SET * T62_PS, "PFD started after the trim settle");
    check(early_pfd == 0, "no PFD start inside a trim settle");
  endtask

  //------------------------------------------------------------------------------
  // main
  //------------------------------------------------------------------------------
  initial begin : main
    int fd, k, n;
    real lo, hi;
    if (!$value$plusargs("case=%s", case_name)) case_name = "nominal";
    if (!$value$plusargs("table=%s", table_file)) begin
      $display("error: no +table= band table");
      $fatal(1);
    end
    void'($value$plusargs("seed=%d", seed));
    trace = $test$plusargs("trace");
    fd = $fopen(table_file, "r");
    if (fd == 0) begin
      $display("error: cannot read %s", table_file);
      $fatal(1);
    end
    for (int b = 0; b < 16; b++) begin
      n = $fscanf(fd, "%d %f %f\n", k, lo, hi);
      if (n != 3 || k != b) begin
        $display("error: %s line %0d unreadable", table_file, b + 1);
        $fatal(1);
      end
      f_lo[b] = lo * 1.0e9;
      f_hi[b] = hi * 1.0e9;
    end
    $fclose(fd);

    case (case_name)
      "nominal":          case_nominal();
      "band_edge":        case_band_edge();
      "range_edge_low":   case_range_edge(15, 2.0);
      "range_edge_high":  case_range_edge(0, -2.0);
      "cal_fail_fast":    case_cal_fail(15, 20.0);
      "cal_fail_slow":    case_cal_fail(0, -20.0);
      "dead_oscillator":  case_dead();
      "aligned_jitter":   case_aligned_jitter();
      "slow_slip":        case_slow_slip();
      "freq_step":        case_freq_step(1'b0);
      "freq_step_recal":  case_freq_step(1'b1);
      "registers":        case_registers();
      "reset_mid_search": case_reset_mid_search();
      "manual_mid_search": case_manual_mid_search();
      default: begin
        $display("error: unknown case %s", case_name);
        $fatal(1);
      end
    endcase
    $display("case %s failures %0d", case_name, fails);
    $finish;
  end

  initial begin : watchdog
    #2.0e9;
    $display("check FAIL: %s: watchdog at 2 ms", case_name);
    $display("case %s failures %0d", case_name, fails + 1);
    $fatal(1);
  end

endmodule
