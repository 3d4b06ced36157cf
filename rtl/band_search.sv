// band_search: start-up band search of the Jinvo ring VCO.
//
// Sets the 5-bit capacitor bank so that the ring runs nearest 1.00 GHz at vsg = 0.8 V
// (Jinvo - architecture, "Band search"). More code = more capacitance = slower ring.
//
//   clk_ref  25 MHz from the bench (40 ns); all search logic runs on it.
//   div8     the ring divided by eight, about 90 to 280 MHz, unrelated to clk_ref;
//            only the edge counter and its synchronisers run on it.
//   target   counts expected over one window W = 32 clk_ref periods at the wanted
//            frequency: 1.00 GHz / 8 * 1.28 us = 160. Pins, so another reference can be used.
//
// Sequence, from each rise of en (synchronised):
//   1. successive approximation from the MSB: set the bit, wait 2 clk_ref cycles for the
//      ring to settle, count one window W; a count above target (too fast) keeps the bit,
//      otherwise it is dropped. Result c.
//   2. c and c+1 bracket the target. Count each over 64 W and keep the one whose count lies
//      nearer 64 * target (ties keep c). c = 31 keeps 31; a code 0 already too slow keeps 0:
//      every bit is dropped, and code 0 counts nearer the target than the slower code 1.
//   3. raise done and hold the code.
//   A window counting under target/4 (target*16 for the long windows) means the ring does not
//   oscillate: done stays low, fail rises and the search starts again from the MSB
//   (Jinvo - design review of the plan, DR-5). fail stays high until a search finishes or
//   en falls. The first window after a dead one that counts at least target/4 is counted again
//   before it decides anything: a ring that starts while a window is open gives it a short count.
//
// Why 64 windows for the final compare (design review, DR-6): over 4 W each count is
// 640 +- 1, so the compare is known to +-0.31%; against band steps of 1.8-3.7% that keeps the
// farther code 9-17% of the time at a corner. Over 64 W a count is 10,240 +- 1 (+-0.01%,
// +-0.02% on the difference of two), far below half a step.
//
// Duration: a step is settle 2 + open 1 + window + still 2 + decide 1 clk_ref cycles: five of
// 38 and two of 2054, plus 2 for the en synchroniser, 4300 cycles = 172 us from en (2246 when
// c = 31, which needs no c+1 count). A recount after a dead window adds one step of 38.
//
// Clock crossing (design review, DR-7): the window enable crosses clk_ref -> div8 through two
// flops. The count crosses div8 -> clk_ref as a registered Gray-coded bus, read only while it
// stands still: before the window opens and two clk_ref cycles (80 ns) after it closes. The
// counter's last step comes at the second div8 edge after the close, 22 ns at 90 MHz, so it is
// still for any div8 above 25 MHz. Below that a window counts under 32, already under target/4
// (40): a dead ring. The Gray code makes a read that meets a moving counter wrong by one count,
// not by a power of two. The bus needs set_max_delay -datapath_only, clocks in asynchronous groups.
// A dead div8 never moves the counter, so the difference of the two reads is zero: no stale
// count survives. 15 bits hold 64 W up to a div8 of 400 MHz (counts 32,767).
//
// Reset: rst_n asserts asynchronously and deasserts through two flops in each clock domain.
// In reset and while en (two flops into clk_ref) is low: code = 16 (band middle), done = 0,
// fail = 0. All outputs are flops.

module band_search (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    input  logic       div8,
    input  logic [9:0] target,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

  localparam int CW        = 15;         // counter width: 64 W at 280 MHz is 22,938 counts
  localparam int W_SHORT   = 32;         // one window W, in clk_ref cycles
  localparam int W_LONG    = 64 * 32;    // 64 W for the bracket compare (DR-6)
  localparam int T_SETTLE  = 2;          // clk_ref cycles for the ring to settle on a new code
  localparam int T_STILL   = 2;          // clk_ref cycles from window close to the read
  localparam logic [4:0] CODE_MID = 5'd16;

  // ------------------------------------------------------------------ reset synchronisers
  logic rst_ref_q1, rst_n_ref;           // rst_n into clk_ref
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) {rst_n_ref, rst_ref_q1} <= 2'b00;
    else        {rst_n_ref, rst_ref_q1} <= {rst_ref_q1, 1'b1};

  logic rst_div_q1, rst_n_div;           // rst_n into div8
  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) {rst_n_div, rst_div_q1} <= 2'b00;
    else        {rst_n_div, rst_div_q1} <= {rst_div_q1, 1'b1};

  // ------------------------------------------------------------------ en into clk_ref
  logic en_q1, en_s;                     // two flops: en is asynchronous to clk_ref
  always_ff @(posedge clk_ref or negedge rst_n_ref)
    if (!rst_n_ref) {en_s, en_q1} <= 2'b00;
    else            {en_s, en_q1} <= {en_q1, en};

  // ------------------------------------------------------------------ div8 domain: counter
  logic          win;                    // window enable, clk_ref domain (flop)
  logic          win_q1, win_s;          // two flops into div8
  logic [CW-1:0] cnt_bin;                // free-running while win_s is high, never cleared by en
  logic [CW-1:0] cnt_gray;               // registered Gray copy: the only bus that crosses

  logic [CW-1:0] cnt_next;
  assign cnt_next = cnt_bin + 1'b1;

  always_ff @(posedge div8 or negedge rst_n_div)
    if (!rst_n_div) begin
      {win_s, win_q1} <= 2'b00;
      cnt_bin         <= '0;
      cnt_gray        <= '0;
    end else begin
      {win_s, win_q1} <= {win_q1, win};
      if (win_s) begin
        cnt_bin  <= cnt_next;
        cnt_gray <= cnt_next ^ (cnt_next >> 1);
      end
    end

  // ------------------------------------------------------------------ clk_ref domain: search

  typedef enum logic [2:0] {
    S_SETTLE,                            // new code on the bank; wait, then take the first read
    S_OPEN,                              // latch the first read as base, open the window
    S_WINDOW,                            // window open for 32 or 2048 cycles
    S_STILL,                             // window closed; wait until the counter stands still
    S_EVAL,                              // count = second read - base; decide
    S_DONE                               // code held, done high
  } state_t;

  state_t        state;
  logic [10:0]   tmr;                    // settle, window and still timer (up to 2047)
  logic          lng;                    // 0: successive approximation, 1: bracket compare
  logic          sel1;                   // in the compare: 0 counting c, 1 counting c+1
  logic [2:0]    bitk;                   // bit under trial
  logic [4:0]    c_q;                    // result of the approximation
  logic [CW-1:0] snap;                   // Gray bus captured while it stands still
  logic [CW-1:0] base;                   // counter before the window
  logic [CW-1:0] n_c;                    // long count at code c
  logic [4:0]    code_q;
  logic          done_q, fail_q;
  logic          recount;                // the last window counted dead: count the next live one again

  // Gray to binary: bit i is the parity of Gray bits i and above
  logic [CW-1:0] snap_bin;
  always_comb
    for (int i = 0; i < CW; i++) snap_bin[i] = ^(snap >> i);

  // count over the window just closed; modulo 2^15, so the counter may wrap between reads
  logic [CW-1:0] n;
  assign n = snap_bin - base;

  // thresholds
  logic [15:0] t_long;                   // 64 * target: 10,240 at 160
  logic        dead_s, dead_l, fast_s;
  assign t_long = {target, 6'b0};
  assign fast_s = {1'b0, n} > {6'b0, target};          // count above target: too fast
  assign dead_s = {1'b0, n} < {8'b0, target[9:2]};      // under target/4 over W
  assign dead_l = {1'b0, n} < {2'b0, target, 4'b0};     // under 64*target/4 over 64 W

  // distances to 64 * target for the bracket compare
  logic [16:0] d_c, d_c1;
  always_comb begin
    d_c  = ({2'b0, n_c} >= {1'b0, t_long}) ? ({2'b0, n_c} - {1'b0, t_long})
                                           : ({1'b0, t_long} - {2'b0, n_c});
    d_c1 = ({2'b0, n}   >= {1'b0, t_long}) ? ({2'b0, n}   - {1'b0, t_long})
                                           : ({1'b0, t_long} - {2'b0, n});
  end

  // trial code for the next bit down: the accepted bits with bit (bitk - 1) set
  logic [4:0] kept, trial_next;
  assign kept       = fast_s ? code_q : (code_q & ~(5'd1 << bitk));
  assign trial_next = kept | (5'd1 << (bitk - 3'd1));

  always_ff @(posedge clk_ref or negedge rst_n_ref)
    if (!rst_n_ref) begin
      state  <= S_SETTLE;
      tmr    <= 11'(T_SETTLE - 1);
      lng    <= 1'b0;
      sel1   <= 1'b0;
      bitk   <= 3'd4;
      c_q    <= '0;
      snap   <= '0;
      base   <= '0;
      n_c    <= '0;
      win    <= 1'b0;
      code_q <= CODE_MID;
      done_q <= 1'b0;
      fail_q <= 1'b0;
      recount <= 1'b0;
    end else if (!en_s) begin
      // held in reset while en is low; the first trial (MSB set) is code 16 as well
      state  <= S_SETTLE;
      tmr    <= 11'(T_SETTLE - 1);
      lng    <= 1'b0;
      sel1   <= 1'b0;
      bitk   <= 3'd4;
      win    <= 1'b0;
      code_q <= CODE_MID;
      done_q <= 1'b0;
      fail_q <= 1'b0;
      recount <= 1'b0;
    end else begin
      case (state)
        S_SETTLE:
          if (tmr == '0) begin
            snap  <= cnt_gray;           // first read: window closed, counter still
            state <= S_OPEN;
          end else tmr <= tmr - 1'b1;

        S_OPEN: begin
          base  <= snap_bin;
          win   <= 1'b1;
          tmr   <= lng ? 11'(W_LONG - 1) : 11'(W_SHORT - 1);
          state <= S_WINDOW;
        end

        S_WINDOW:
          if (tmr == '0) begin         // win was high for exactly W (or 64 W) cycles
            win   <= 1'b0;
            tmr   <= 11'(T_STILL - 1);
            state <= S_STILL;
          end else tmr <= tmr - 1'b1;

        S_STILL:
          if (tmr == '0) begin
            snap  <= cnt_gray;           // second read, two cycles after the close
            state <= S_EVAL;
          end else tmr <= tmr - 1'b1;

        S_EVAL: begin
          tmr   <= 11'(T_SETTLE - 1);
          state <= S_SETTLE;
          if (lng ? dead_l : dead_s) begin
            // no oscillation: flag it and start again from the MSB
            fail_q <= 1'b1;
            recount <= 1'b1;
            lng    <= 1'b0;
            sel1   <= 1'b0;
            bitk   <= 3'd4;
            code_q <= CODE_MID;
          end else if (recount) begin
            // Fix (logic bench, case revive): a ring that starts while a window of the restarted
            // search is open gives that window a short count, above target/4 but below target, and
            // the trial bit was dropped on it: aiming at code 24's frequency, the search ended at
            // code 16 with fail low. The same trial is counted again, now over a whole window.
            recount <= 1'b0;
          end else if (!lng) begin
            if (bitk == 3'd0) begin      // approximation done: c = kept
              c_q    <= kept;
              code_q <= kept;
              lng    <= 1'b1;
              sel1   <= 1'b0;
            end else begin
              bitk   <= bitk - 3'd1;
              code_q <= trial_next;
            end
          end else if (!sel1) begin      // long count at c taken
            n_c <= n;
            if (c_q == 5'd31) begin      // no c+1: keep 31
              code_q <= c_q;
              done_q <= 1'b1;
              fail_q <= 1'b0;
              state  <= S_DONE;
            end else begin
              code_q <= c_q + 5'd1;
              sel1   <= 1'b1;
            end
          end else begin                 // long count at c+1 taken: keep the nearer, ties c
            code_q <= (d_c1 < d_c) ? c_q + 5'd1 : c_q;
            done_q <= 1'b1;
            fail_q <= 1'b0;
            state  <= S_DONE;
          end
        end

        S_DONE: ;                        // hold until en falls or reset

        default: state <= S_SETTLE;
      endcase
    end

  assign code = code_q;
  assign done = done_q;
  assign fail = fail_q;

endmodule
