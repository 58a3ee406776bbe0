`timescale 1ns/1ps
// kp_tune_tb: the logic bench of the tune loop (Icarus, iverilog -g2012; run by
// benches/tune_logic.py, which writes the cases and reads what this prints).
//
// The sensing chain and the filter are a table model:
//   sensed(c) = gain(c) + e(c)               dB, gain per code from the case, e the sensing error
//   P(c)      = sensed(c) >= THETA           the comparator's truth in a search decision
//   pilot check: the truth is "no pilot"
// The comparator tells the truth only when the decision was taken on settled signals: the code,
// sw (low), pchk and rfon unchanged and the chain awake (ten high for T_WAKE) for T_SETTLE
// before az fell, and sw high for T_SETTLE at lclk's rise, with the code and pchk unchanged
// since az fell. Otherwise it answers wrong (the truth inverted), so a cut settle count gives
// wrong codes; each such decision is also listed as a failure of its own.
//
// Checks, each failure printed as "FAIL <case>: <what>":
//   - every search: the pilot check first, at the code as it was before start; then the codes
//     tested and the result equal a reference search run here on the same sensed predicate;
//   - where some code's gain lies within 0.5 dB of 0 dB, the chosen code's does too;
//   - no pilot: done with err after one decision, the code as it was before start;
//   - done held with the chain off and the code steady until the next start;
//   - reset mid-search: everything idle at once, the held code 0, no search afterwards until a
//     new start (a start held high through reset is no rising edge), then a good search;
//   - start again mid-search: the search restarts from the pilot check and ends as a fresh one;
//   - auto low mid-search: code = b and the chain off at once, the search aborted; auto high
//     again keeps the hand-set code and starts nothing; then a good search from that code;
//   - the sequence of ten, rfon, sw, pchk, az and lclk (below, "sequence").
// Each case ends with "CASE <name> ok|FAIL us=<start to done, us> gain=<chosen gain, dB>
// allowed=<0|1>", and the run with "END cases=<count>".

module kp_tune_tb;
  parameter int N = 3;     // the code width; SETTLE and WAKE stay the design's own defaults

  localparam int  NC       = 1 << N;
  localparam int  MAXDEC   = 24;
  localparam real TCLK     = 20.0;    // ns, 50 MHz
  localparam real T_SETTLE = 150.0;   // ns: a code step settles in <= 100 ns (row code_step), the detectors follow
  localparam real T_WAKE   = 150.0;   // ns: the chain's bias after ten rises (the model's figure)
  localparam real THETA    = -0.18;   // dB: the threshold, half a step low (design review T3)
  localparam real WINDOW   = 0.5;     // dB: the row's window around 0 dB
  localparam int  TIMEOUT  = 400;     // clocks a search may take before it counts as hung
  localparam real IN_DLY   = 7.0;     // ns after a rising edge at which the bench drives inputs

  // Case kinds (the case file's second column).
  localparam int K_SEARCH = 0, K_NOPILOT = 1, K_RESET = 2, K_RESTART = 3, K_AUTO = 4;

  logic         clk = 1'b0, rst_n = 1'b0, start = 1'b0, auto = 1'b0, cmp = 1'b0;
  logic [N-1:0] b = '0;
  wire  [N-1:0] code;
  wire          done, err, ten, sw, rfon, pchk, az, lclk;

  kp_tune #(.N(N)) dut (
    .clk, .rst_n, .start, .auto, .b, .cmp, .code, .done, .err, .ten, .sw, .rfon, .pchk, .az, .lclk);

  always #(TCLK / 2) clk = ~clk;

  // ---- the case ---------------------------------------------------------------------------
  string  cname;
  int     kind, param, prior;
  bit     pilot;
  real    gain [0:NC-1];
  real    serr [0:NC-1];
  int     nfail;                 // failures of this case

  function automatic bit pred(input int c);
    return (gain[c] + serr[c]) >= THETA;
  endfunction

  task automatic fail(input string what);
    nfail++;
    if (nfail <= 6) $display("FAIL %s: %s", cname, what);
    else if (nfail == 7) $display("FAIL %s: (further failures of this case not printed)", cname);
  endtask

  // The reference search on the same sensed predicate.
  int ref_r;
  int ref_codes [0:MAXDEC-1];
  task automatic reference();
    int r, t;
    r = 0;
    for (int k = N - 1; k >= 0; k--) begin
      t = r + (1 << k);
      ref_codes[N - 1 - k] = t - 1;
      if (!pred(t - 1)) r = t;
    end
    ref_r = r;
  endtask

  // ---- the comparator model and the decision log -----------------------------------------
  realtime t_code = 0, t_sw = 0, t_ten = -1.0e6, t_rfon = 0, t_pchk = 0, t_az_fall = 0, t_lclk = 0;
  always @(code) t_code = $realtime;
  always @(sw)   t_sw   = $realtime;
  always @(rfon) t_rfon = $realtime;
  always @(pchk) t_pchk = $realtime;
  always @(posedge ten) t_ten = $realtime;

  bit           ok_a, pchk_a;
  realtime      margin_a;        // phase A: from the last change (or the chain's wake) to az's fall
  logic [N-1:0] code_a;
  int           ndec;
  int           dec_code [0:MAXDEC-1];
  bit           dec_pchk [0:MAXDEC-1];
  realtime      dec_t    [0:MAXDEC-1];

  function automatic realtime latest(input realtime a, input realtime b2);
    return (a > b2) ? a : b2;
  endfunction

  always @(negedge az) if (rst_n && auto) begin
    realtime ready;
    t_az_fall = $realtime;
    ready = latest(latest(t_code, t_sw), latest(latest(t_rfon, t_pchk), t_ten + T_WAKE));
    margin_a = $realtime - ready;
    ok_a = (margin_a >= T_SETTLE - 0.001) && ten && rfon && !sw;
    code_a = code;
    pchk_a = pchk;
    if (!(ten && rfon && !sw && !lclk))
      fail($sformatf("sequence: az fell with ten=%b rfon=%b sw=%b lclk=%b", ten, rfon, sw, lclk));
  end

  always @(posedge lclk) if (rst_n && auto) begin
    bit ok_b, truth;
    t_lclk = $realtime;
    ok_b = ok_a && sw && !az && ten && rfon && ($realtime - t_sw >= T_SETTLE - 0.001)
           && (t_code <= t_az_fall) && (t_pchk <= t_az_fall) && (code == code_a) && (pchk == pchk_a);
    truth = pchk ? !pilot : pred(code);
    if (ndec < MAXDEC) begin
      dec_code[ndec] = code;
      dec_pchk[ndec] = pchk;
      dec_t[ndec]    = $realtime;
    end
    ndec++;
    if (!(sw && !az && ten && rfon))
      fail($sformatf("sequence: lclk rose with sw=%b az=%b ten=%b rfon=%b", sw, az, ten, rfon));
    if (!ok_b)
      fail($sformatf("decision %0d (code %0d, pchk %b) taken before the chain settled: phase A %0.0f ns, phase B %0.0f ns (%0.0f ns each needed)",
                     ndec - 1, code, pchk, margin_a, $realtime - t_sw, T_SETTLE));
    #2 cmp = ok_b ? truth : !truth;
  end

  always @(negedge lclk) #1 cmp = 1'bx;   // valid only while lclk is high

  // The sequence around lclk's fall, sw's rise and az's rise (only where reset and auto let
  // the loop run: both end a decision at once, which the cycle checks below judge).
  always @(negedge lclk) if (rst_n && auto) begin
    realtime high;
    high = $realtime - t_lclk;
    #0.1;
    if (rst_n && auto) begin
      if (high < TCLK - 0.01 || high > TCLK + 0.01)
        fail($sformatf("sequence: lclk high for %0.1f ns, not one clock", high));
      if (sw || !((az && ten) || (done && !ten && !az)))
        fail($sformatf("sequence: after lclk fell sw=%b az=%b ten=%b done=%b", sw, az, ten, done));
    end
  end

  always @(posedge sw) if (rst_n && auto) begin
    if (az || lclk || !ten || !rfon)
      fail($sformatf("sequence: sw rose with az=%b lclk=%b ten=%b rfon=%b", az, lclk, ten, rfon));
    if ($realtime - t_az_fall < TCLK - 0.01 || $realtime - t_az_fall > TCLK + 0.01)
      fail($sformatf("sequence: sw rose %0.1f ns after az fell, not one clock", $realtime - t_az_fall));
  end

  // Mid-cycle checks of what must hold at all times.
  always @(negedge clk) begin
    if (!ten && (rfon || sw || az || lclk || pchk))
      fail($sformatf("sequence: ten low with rfon=%b sw=%b az=%b lclk=%b pchk=%b", rfon, sw, az, lclk, pchk));
    if (ten && !rfon)  fail("sequence: ten high with rfon low");
    if (done && ten)   fail("sequence: done with the chain on");
    if (err && !done)  fail("err without done");
    if (lclk && (!sw || az)) fail($sformatf("sequence: lclk high with sw=%b az=%b", sw, az));
    if (sw && az)      fail("sequence: sw and az high together");
    if (!auto && (code !== b || done || err || ten))
      fail($sformatf("auto low: code=%0d (b=%0d) done=%b err=%b ten=%b", code, b, done, err, ten));
    if (!rst_n && (ten || done || err || (auto && code !== '0)))
      fail($sformatf("in reset: ten=%b done=%b err=%b code=%0d", ten, done, err, code));
    // (a reduction, not $isunknown: Icarus 13 reports a concatenation with a net in it as unknown)
    if ((^{code, done, err, ten, sw, rfon, pchk, az, lclk}) === 1'bx)
      fail($sformatf("an output is unknown: code=%b done=%b err=%b ten=%b sw=%b rfon=%b pchk=%b az=%b lclk=%b", code, done, err, ten, sw, rfon, pchk, az, lclk));
  end

  realtime t_done = 0;
  int      ndone = 0;
  always @(posedge done) begin t_done = $realtime; ndone++; end

  // ---- helpers -------------------------------------------------------------------------------
  task automatic edge_in(input int n = 1);     // n rising edges, then the inputs' moment
    repeat (n) @(posedge clk);
    #(IN_DLY);
  endtask

  task automatic check_idle(input string when, input int want_code);
    #1;
    if (ten || rfon || sw || az || lclk || pchk || done || err || code !== want_code[N-1:0])
      fail($sformatf("%s: ten=%b rfon=%b sw=%b az=%b lclk=%b pchk=%b done=%b err=%b code=%0d (want %0d, idle)",
                     when, ten, rfon, sw, az, lclk, pchk, done, err, code, want_code));
  endtask

  // Hand-set mode at code c, then auto high, b moved away: the loop holds c.
  task automatic set_prior(input int c);
    edge_in();
    auto = 1'b0;
    b    = c[N-1:0];
    #1 if (code !== c[N-1:0]) fail($sformatf("auto low: code %0d, b %0d", code, c));
    edge_in(4);
    auto = 1'b1;
    #1 if (code !== c[N-1:0]) fail($sformatf("auto rose: code %0d, not the hand-set %0d", code, c));
    edge_in(4);
    b = ~c[N-1:0];
    check_idle("auto high, b moved", c);
  endtask

  // Waits for done (at most TIMEOUT clocks from now); 1 when it came.
  task automatic wait_done(input int n0, output bit came);
    came = 1'b0;
    for (int k = 0; k < TIMEOUT; k++) begin
      if (ndone > n0) begin came = 1'b1; break; end
      edge_in();
    end
    if (!came && ndone > n0) came = 1'b1;
  endtask

  // Judges the search whose decisions start at log index i0, from code c0, after done.
  real us, gsel;
  bit  allowed;
  task automatic judge_search(input int i0, input int c0, input realtime t0);
    int want_dec, want_code;
    bit want_err;
    logic [N-1:0] held;
    want_err  = !pilot;
    want_dec  = pilot ? N + 1 : 1;
    want_code = pilot ? ref_r : c0;
    us = (t_done - t0) / 1000.0;
    if (ndec - i0 != want_dec)
      fail($sformatf("%0d decisions, not %0d", ndec - i0, want_dec));
    if (ndec - i0 >= 1 && i0 < MAXDEC) begin
      if (!dec_pchk[i0] || dec_code[i0] != c0)
        fail($sformatf("first decision: pchk=%b code=%0d, not the pilot check at code %0d", dec_pchk[i0], dec_code[i0], c0));
    end
    for (int j = 1; j < want_dec && i0 + j < ndec && i0 + j < MAXDEC; j++)
      if (dec_pchk[i0 + j] || dec_code[i0 + j] != ref_codes[j - 1])
        fail($sformatf("decision %0d: code %0d pchk %b, the reference tests %0d", j, dec_code[i0 + j], dec_pchk[i0 + j], ref_codes[j - 1]));
    #1;
    if (!done || err !== want_err || code !== want_code[N-1:0])
      fail($sformatf("after the search: done=%b err=%b code=%0d; want done=1 err=%b code=%0d", done, err, code, want_err, want_code));
    if (ten || rfon || sw || az || lclk || pchk)
      fail($sformatf("after the search the chain is on: ten=%b rfon=%b sw=%b az=%b lclk=%b pchk=%b", ten, rfon, sw, az, lclk, pchk));
    // The row's window, where the table lets some code reach it.
    allowed = 1'b0;
    for (int c = 0; c < NC; c++) if (gain[c] <= WINDOW && gain[c] >= -WINDOW) allowed = 1'b1;
    gsel = $isunknown(code) ? 99.0 : gain[code];
    if (pilot && allowed && (gsel > WINDOW || gsel < -WINDOW))
      fail($sformatf("chosen code %0d gives %0.3f dB, outside 0 +- %0.1f dB", code, gsel, WINDOW));
    // Held until the next start.
    held = code;
    for (int k = 0; k < 12; k++) begin
      edge_in();
      if (!done || code !== held || ten) begin
        fail($sformatf("not held after done: done=%b code=%0d (was %0d) ten=%b", done, code, held, ten));
        break;
      end
    end
  endtask

  // One search from start to done, judged.
  task automatic search(input int c0);
    int i0, n0;
    realtime t0;
    bit came;
    edge_in();
    i0 = ndec; n0 = ndone;
    start = 1'b1; t0 = $realtime;
    edge_in(3);
    start = 1'b0;
    wait_done(n0, came);
    if (!came) fail("no done");
    else judge_search(i0, c0, t0);
  endtask

  // ---- the cases ---------------------------------------------------------------------------
  int fd, rc, ncases, nbad;
  string path;

  task automatic run_case();
    int i0, n0, c0;
    realtime t1;
    bit came;
    us = -1.0; gsel = 0.0; allowed = 1'b0;
    reference();
    case (kind)
      K_SEARCH, K_NOPILOT: begin
        set_prior(prior);
        search(prior);
      end
      K_RESET: begin
        // Reset param clocks after start, two clocks long; start still high through it when
        // param is under 3.
        set_prior(prior);
        edge_in();
        start = 1'b1;
        for (int k = 1; k <= param; k++) begin
          edge_in();
          if (k == 3) start = 1'b0;
        end
        #4 rst_n = 1'b0;                        // between edges, off the bench's sampling moments
        check_idle("reset asserted", 0);
        edge_in(2);
        rst_n = 1'b1;
        for (int k = 0; k < 40; k++) begin
          edge_in();
          if (k == 3) start = 1'b0;
          if (ten || done || code !== '0) begin
            fail($sformatf("after reset: ten=%b done=%b code=%0d; want idle at code 0", ten, done, code));
            break;
          end
        end
        search(0);
      end
      K_RESTART: begin
        // start again param clocks after the first (param >= 5: start low in between). The
        // restart takes effect on the third edge after it; the code it starts from is the
        // first search's result if that search has ended by then, else the code before start.
        set_prior(prior);
        edge_in();
        start = 1'b1;
        for (int k = 1; k <= param; k++) begin
          edge_in();
          if (k == 3) start = 1'b0;
        end
        start = 1'b1; t1 = $realtime;
        edge_in(2);
        c0 = done ? code : prior;
        edge_in();
        start = 1'b0;
        n0 = ndone;
        i0 = 0;
        while (i0 < ndec && i0 < MAXDEC && dec_t[i0] < t1 + 3.0 * TCLK - IN_DLY) i0++;
        wait_done(n0, came);
        if (!came) fail("no done after the restart");
        else judge_search(i0, c0, t1);
      end
      K_AUTO: begin
        // auto low param clocks after start, for six clocks with b moving in the first four
        // (b is a static pin: steady for two clocks before auto rises); then auto high.
        set_prior(prior);
        edge_in();
        start = 1'b1;
        for (int k = 1; k <= param; k++) begin
          edge_in();
          if (k == 3) start = 1'b0;
        end
        auto = 1'b0;
        check_idle("auto fell", b);
        for (int k = 0; k < 6; k++) begin
          edge_in();
          if (k == 3) start = 1'b0;
          if (k < 4) b = b + N'(k + 1);
          check_idle("auto low, b moving", b);
        end
        auto = 1'b1;
        check_idle("auto rose", b);
        c0 = b;
        for (int k = 0; k < 40; k++) begin
          edge_in();
          if (k == 2) b = ~b;                   // b moves with auto high: no effect
          if (ten || done || code !== c0[N-1:0]) begin
            fail($sformatf("after auto rose: ten=%b done=%b code=%0d; want idle at the hand-set %0d", ten, done, code, c0));
            break;
          end
        end
        search(c0);
      end
      default: fail($sformatf("unknown case kind %0d", kind));
    endcase
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", path)) begin
      $display("ERROR no +cases=FILE");
      $finish;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end
    ncases = 0; nbad = 0; ndec = 0;
    // Power-on reset, auto low.
    rst_n = 1'b0;
    edge_in(3);
    rst_n = 1'b1;
    edge_in(3);
    forever begin
      int pl;
      rc = $fscanf(fd, "%s %d %d %d %d", cname, kind, param, pl, prior);
      if (rc != 5) break;
      pilot = pl[0];
      for (int c = 0; c < NC; c++) rc = $fscanf(fd, "%f", gain[c]);
      for (int c = 0; c < NC; c++) rc = $fscanf(fd, "%f", serr[c]);
      if (rc != 1) begin
        $display("ERROR case %s: short line", cname);
        $finish;
      end
      nfail = 0;
      ndec  = 0;
      run_case();
      ncases++;
      if (nfail) nbad++;
      $display("CASE %s %s us=%0.4f gain=%0.4f allowed=%0d", cname, nfail ? "FAIL" : "ok", us, gsel, allowed);
    end
    $fclose(fd);
    $display("END cases=%0d failed=%0d", ncases, nbad);
    $finish;
  end

endmodule
