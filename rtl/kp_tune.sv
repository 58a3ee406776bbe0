// kp_tune: the tune-mode loop of kunpass (architecture, "Beyond the specification", part 2).
//
// With auto high, a rising edge of start runs one search: a pilot check, then a successive
// approximation over the loss code, each step one decision of the sensing chain (two envelope
// detectors, a preamp, a clocked comparator). With auto low the hand-set code b passes straight
// through and the loop is idle. One clock (the radio's, 50 MHz); no latches.
//
// One decision, at clock edges (every output below is a flop, so none of them glitches):
//   TRACK   code under test applied; ten=1 rfon=1 sw=0 az=1 lclk=0; SETTLE clocks
//           (SETTLE + WAKE for the first decision of a search: the chain's bias wakes)
//   STORE   az=0 for one clock: its falling edge stores phase A
//   PHB     sw=1 (detectors swapped, phase B); SETTLE clocks
//   DECIDE  lclk=1 for one clock; at the next edge cmp is sampled, lclk drops, az rises, sw falls
//
// The pilot check (pchk=1, code left as it was) comes first: cmp = 1 there means no pilot, and
// the search ends with done and err, the code as before start, the chain off.
// The search (design review T3: one threshold, half a step low; the lowest code at or above it):
//   r = 0; for k = N-1 down to 0: test code r + 2^k - 1; if cmp == 0 then r = r + 2^k.
// Every test leaves code r - 1 tested below the threshold (if r > 0) and code r at or above it
// (if r < 2^N - 1), so the result is the lowest code above when the sensed gain rises with the
// code. After the last decision: code = r, done = 1, the chain off, the code held until the
// next start.

module kp_tune #(
  parameter int N      = 3,  // code width: 3 here, 4 for the fourth order
  parameter int SETTLE = 8,  // clocks before each phase's sample: 8 x 20 ns = 160 ns >= 150 ns
  parameter int WAKE   = 8   // extra clocks on a search's first decision for the chain's bias
) (
  input  logic         clk,    // 50 MHz, the radio's
  input  logic         rst_n,  // asynchronous reset, active low (released through two flops)
  input  logic         start,  // a rising edge starts a search; again mid-search restarts it
  input  logic         auto,   // 1: the loop owns the code; 0: code = b straight through
  input  logic [N-1:0] b,      // the hand-set code (pins b0..b2)
  input  logic         cmp,    // the comparator's decision, valid while lclk is high
  output logic [N-1:0] code,   // to the DAC
  output logic         done,   // high after a search until the next start
  output logic         err,    // with done: no pilot
  output logic         ten,    // sensing chain enable
  output logic         sw,     // 0 = phase A, 1 = phase B (detectors swapped)
  output logic         rfon,   // RF switches closed
  output logic         pchk,   // pilot check
  output logic         az,     // comparator storage caps track; falling edge stores phase A
  output logic         lclk    // comparator clock: rising edge decides
);

  localparam int              CW  = $clog2(SETTLE + WAKE + 1);
  localparam logic [N-1:0]    TOP = N'(1) << (N - 1);   // first bit tried: 2^(N-1)

  typedef enum logic [2:0] {IDLE, TRACK, STORE, PHB, DECIDE, FIN} state_t;

  // Reset: asserted at once, released on the clock (two flops), so that every other flop
  // leaves reset on the same edge.
  logic rst_q1, rst_q2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_q2, rst_q1} <= 2'b00;
    else        {rst_q2, rst_q1} <= {rst_q1, 1'b1};

  // auto and start come from the radio, unrelated to this clock's phase: two flops each.
  // Both reset to 1: a start held high through reset is not taken for a rising edge when reset
  // ends, and with auto high the held code stays 0 after reset (auto low makes it follow b two
  // clocks later; the outputs follow the pin auto itself at once).
  logic auto_q1, auto_s;
  logic start_q1, start_s, start_d;
  always_ff @(posedge clk or negedge rst_q2)
    if (!rst_q2) begin
      {auto_s, auto_q1}            <= 2'b11;
      {start_d, start_s, start_q1} <= 3'b111;
    end else begin
      {auto_s, auto_q1}            <= {auto_q1, auto};
      {start_d, start_s, start_q1} <= {start_s, start_q1, start};
    end

  wire go = auto_s & start_s & ~start_d;  // a synchronised rising edge of start, in auto

  state_t         state;
  logic [CW-1:0]  cnt;      // clocks left in TRACK or PHB
  logic [N-1:0]   r;        // the search's result so far
  logic [N-1:0]   bitk;     // one-hot: the bit 2^k under test
  logic [N-1:0]   hold;     // the code before start: b while auto is low, else the last result
  logic [N-1:0]   code_q;   // the code applied
  logic           done_q, err_q, ten_q, sw_q, rfon_q, pchk_q, az_q, lclk_q;

  // The result of the decision being sampled (search decisions only).
  wire [N-1:0] r_next = cmp ? r : (r | bitk);
  wire [N-1:0] bit_n  = bitk >> 1;

  always_ff @(posedge clk or negedge rst_q2) begin
    if (!rst_q2) begin
      state  <= IDLE;
      cnt    <= '0;
      r      <= '0;
      bitk   <= '0;
      hold   <= '0;
      code_q <= '0;
      {done_q, err_q, ten_q, sw_q, rfon_q, pchk_q, az_q, lclk_q} <= '0;
    end else if (!auto_s) begin
      // Hand-set mode: any search aborted, the chain off, the held code follows b.
      state  <= IDLE;
      hold   <= b;
      code_q <= b;
      {done_q, err_q, ten_q, sw_q, rfon_q, pchk_q, az_q, lclk_q} <= '0;
    end else if (go) begin
      // A search (or a restart): the pilot check at the code as it was before start.
      state  <= TRACK;
      cnt    <= CW'(SETTLE + WAKE);
      code_q <= hold;
      {done_q, err_q} <= 2'b00;
      {ten_q, rfon_q, pchk_q, az_q, sw_q, lclk_q} <= 6'b111100;
    end else begin
      case (state)
        TRACK:
          if (cnt == CW'(1)) begin state <= STORE; az_q <= 1'b0; end
          else cnt <= cnt - CW'(1);
        STORE: begin
          state <= PHB;
          sw_q  <= 1'b1;
          cnt   <= CW'(SETTLE);
        end
        PHB:
          if (cnt == CW'(1)) begin state <= DECIDE; lclk_q <= 1'b1; end
          else cnt <= cnt - CW'(1);
        DECIDE: begin
          // cmp sampled: the decision ends; the next one (if any) starts on this edge.
          lclk_q <= 1'b0;
          sw_q   <= 1'b0;
          az_q   <= 1'b1;
          pchk_q <= 1'b0;
          cnt    <= CW'(SETTLE);
          state  <= TRACK;
          if (pchk_q) begin
            if (cmp) begin
              // No pilot: done with err, the code as before start, the chain off.
              state  <= FIN;
              code_q <= hold;
              {done_q, err_q, ten_q, rfon_q, az_q} <= 5'b11000;
            end else begin
              r      <= '0;
              bitk   <= TOP;
              code_q <= TOP - N'(1);
            end
          end else if (bitk[0]) begin
            // The last decision: the result applied and held.
            state  <= FIN;
            code_q <= r_next;
            hold   <= r_next;
            {done_q, err_q, ten_q, rfon_q, az_q} <= 5'b10000;
          end else begin
            r      <= r_next;
            bitk   <= bit_n;
            code_q <= r_next | (bit_n - N'(1));
          end
        end
        default: ;  // IDLE, FIN: wait for start
      endcase
    end
  end

  // auto low hands the code to b and turns the chain off at once, ahead of the two flops that
  // abort the search.
  assign code = auto ? code_q : b;
  assign done = auto & done_q;
  assign err  = auto & err_q;
  assign ten  = auto & ten_q;
  assign sw   = auto & sw_q;
  assign rfon = auto & rfon_q;
  assign pchk = auto & pchk_q;
  assign az   = auto & az_q;
  assign lclk = auto & lclk_q;

endmodule
