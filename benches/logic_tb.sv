// logic_tb: self-checking bench of band_search around the real-number model of the ring (Icarus).
//
// band_search (rtl/band_search.sv) sets the code of vco_model (model/vco_model.sv) and counts its div8,
// as on the chip: clk_ref 25 MHz, target 160, vsg 0.8 V at the corner's own vdd_c and temp_c (read from
// the model once it has loaded its coefficients). The picked code is judged against the model's own
// freq_ghz: it must be the code nearest the frequency that the search aims at,
//     f_aim = 8 * target / (32 * T_ref)        (1.00 GHz at T_ref = 40 ns, target 160),
// nearest in |f - f_aim|, or the other code of a step whose midpoint lies within ZONE_COUNTS counts of
// f_aim (design review DR-6; see ZONE_COUNTS).
//
// One run is one case at one corner (benches/logic.py starts them):
//   +coeffs=PATH   the corner's coefficients (tests/cases/model_<corner>.txt); read by the model, which
//                  stops the run if the file is missing or unreadable
//   +corner=NAME   printed with every line
//   +run=NAME      the case:
//     startup      the ordinary start-up at 1.00 GHz: done rises, fail stays low, the nearest code,
//                  done within the search's duration, and the code holds
//     en_late      en rises 2000 clk_ref cycles (80 us) after rst_n: outputs hold code 16, done 0, fail 0
//                  and the ring is held while en is low; then a whole search (design review DR-5)
//     en_toggle    en falls for 6 cycles in the approximation (cycle 100) and again in the count of c+1
//                  (cycle 2300 of the fresh search): code 16, done 0, fail 0 while en is low, then a
//                  fresh search of the full duration
//     rst_mid      rst_n asserted for 5 cycles in the approximation (cycle 150) and in the count of c
//                  (cycle 400): the outputs go to code 16, done 0, fail 0 at once (asynchronously), then
//                  a fresh search of the full duration
//     dead         the ring held dead (no div8) with en high: fail rises within 50 cycles, done never
//                  rises in 5000 cycles (more than a whole search) and fail holds; en low clears fail;
//                  then en rises with the ring alive: a fresh search that ends with fail low
//     revive       the ring dead with en high (fail rises), then starting in the middle of a window of
//                  the restarted search, en still high: the search ends with the nearest code and fail
//                  low; f_aim is code 24's frequency, so the first trial (code 16) must keep its bit
//     no_clk       no clk_ref at all, the ring running: after the reset pulse the outputs hold code 16,
//                  done 0, fail 0 for 20 us
//     frac         +frac=X: a whole start-up with f_aim at the place X of the step that brackets
//                  1.00 GHz (X = 0 at the slower code c+1, 1 at the faster code c; the DR-6 sweep
//                  across the step, logic.py runs X = 0.1, 0.3, 0.45, 0.55, 0.7, 0.9)
//     oob_high     target above the band (1.15 times the model's code-0 frequency): ends at code 0
//     oob_low      target below the band (0.85 times the model's code-31 frequency): ends at code 31
//   The final searches of en_late, en_toggle, rst_mid and dead are also points of the DR-6 sweep: their
//   clk_ref period is scaled so that f_aim lies OFFSET counts (of the 64-window count, one count =
//   f_aim/10,240) from the midpoint of the step that brackets 1.00 GHz, OFFSET = -1.5, -0.3, +0.3, +1.5
//   (positive: nearer the faster code c); the ordinary start-up, at 1.00 GHz, is the fifth point. How a
//   search was started does not change its final compare.
//
// Prints every failed check as "FAIL corner case: what", a line "point ..." for each search's pick
// (benches/logic.py reads them for the wrong-pick zone), and at its end:
//   cases = N
//   failures = N

`timescale 1ps/1fs

module logic_tb;

  localparam real T_REF_PS    = 40000.0;   // clk_ref 25 MHz
  localparam int  TARGET      = 160;       // counts over W = 32 clk_ref at 1.00 GHz / 8
  localparam real VSG         = 0.8;       // tuning mid-point
  // Search duration from the rise of en to done, in clk_ref cycles: five steps of 38 and two of 2054,
  // plus 2 for the en synchroniser (rtl/band_search.sv), measured 4300 with en raised between edges;
  // 2246 when c = 31 needs no count of c+1. After rst_n rises with en high, 2 more for the reset
  // synchroniser. A search that finishes sooner is not a fresh one.
  localparam int  DUR_FULL    = 4300;
  localparam int  DUR_31      = 2246;
  localparam int  DUR_TOL     = 2;
  // Wrong-pick zone allowed around a step's midpoint, in counts of one 64-window count (f_aim/10,240).
  // Each 64 W count is the number of div8 edges in a fixed time, so it lies within one count of its ideal
  // value; band_search keeps c+1 when n_c + n_c1 > 2*64*target, and the sum is off by less than two
  // counts, which moves the decision point by less than one count of f_aim. 0.1 count more covers the
  // model's edge times, kept to 1 fs (at most 1 fs an eighth of a period, 8e-6 of it: 0.08 count on
  // a count of 10,240, 0.08 on the decision point). 1.1 counts is 0.7-1.1% of a 1.8-3.7% step.
  localparam real ZONE_COUNTS = 1.1;

  // ------------------------------------------------------------------ the chip's pins
  logic       clk_ref = 1'b0;
  logic       rst_n;                       // unknown until the first reset, as at power-up
  logic       en = 1'b0;
  logic [9:0] target = 10'(TARGET);
  logic [4:0] code;
  logic       done, fail;
  logic [7:0] ph;
  logic       div8;
  real        vsg = VSG, vdd = 1.2, temp = 27.0;

  bit  ring_dead = 1'b0;                   // the ring does not oscillate (latched): held like en low
  logic en_ring;
  assign en_ring = en & ~ring_dead;

  vco_model u_vco (
    .en   (en_ring),
    .code (code),
    .vsg  (vsg),
    .vdd  (vdd),
    .temp (temp),
    .ph   (ph),
    .div8 (div8)
  );

  band_search dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .en      (en),
    .div8    (div8),
    .target  (target),
    .code    (code),
    .done    (done),
    .fail    (fail)
  );

  // ------------------------------------------------------------------ clk_ref
  real t_ref_ps = T_REF_PS;                // scaled for the DR-6 sweep
  bit  clk_on   = 1'b0;
  initial forever begin
    if (clk_on) #(t_ref_ps / 2.0) clk_ref = ~clk_ref;
    else begin clk_ref = 1'b0; wait (clk_on); end
  end

  int cyc = 0;                             // clk_ref cycles since the last rise of en (or of rst_n)
  always @(posedge clk_ref) cyc <= cyc + 1;

  int n_div8 = 0;                          // div8 rising edges, for the bench's own stimulus checks
  always @(posedge div8) n_div8++;

  // ------------------------------------------------------------------ bookkeeping
  string corner = "?", run = "";
  string cname  = "";                      // the case now running
  int    failures = 0, cases = 0;

  task automatic bad(input string what);
    failures++;
    $display("FAIL %s %s: %s", corner, cname, what);
  endtask

  // Every output must be known from the first reset on (checked at each falling clk_ref edge, and by a
  // 10 ns tick while clk_ref is stopped). Reported once a case.
  bit         known_from = 1'b0;
  bit         unknown_told = 1'b0;
  logic [6:0] outs;
  assign outs = {code, done, fail};
  task automatic check_known();
    if (known_from && !unknown_told && $isunknown(outs)) begin
      unknown_told = 1'b1;
      bad($sformatf("unknown output: code=%b done=%b fail=%b", code, done, fail));
    end
  endtask
  always @(negedge clk_ref) check_known();
  always #10000 if (!clk_on) check_known();

  // ------------------------------------------------------------------ the model's frequencies
  function automatic real f_of(input int c);
    return u_vco.freq_ghz(c, vsg, vdd, temp);
  endfunction

  function automatic int nearest(input real fa);
    int  best = 0;
    for (int c = 1; c < 32; c++)
      if ((f_of(c) > fa ? f_of(c) - fa : fa - f_of(c)) < (f_of(best) > fa ? f_of(best) - fa : fa - f_of(best)))
        best = c;
    return best;
  endfunction

  // the code c with f(c) >= fa > f(c+1), kept within 0..30 (the step that brackets fa)
  function automatic int bracket(input real fa);
    int c = 0;
    while (c < 30 && f_of(c + 1) >= fa) c++;
    return c;
  endfunction

  // f_aim for a point OFFSET counts from the midpoint of the step that brackets 1.00 GHz; one count is
  // f_aim / (64 * target), so f_aim = f_mid / (1 - offset / (64 * target)).
  function automatic real aim_at(input real offset);
    int  c;
    real fm;
    c  = bracket(1.0);
    fm = 0.5 * (f_of(c) + f_of(c + 1));
    return fm / (1.0 - offset / (64.0 * TARGET));
  endfunction

  // ------------------------------------------------------------------ stimulus helpers
  task automatic between_edges();          // a moment 30% of a period after a rising clk_ref edge
    @(posedge clk_ref);
    #(0.3 * t_ref_ps);
  endtask

  task automatic expect_idle(input string when);   // code 16, done 0, fail 0 now
    if (code !== 5'd16 || done !== 1'b0 || fail !== 1'b0)
      bad($sformatf("%s: code=%0d done=%b fail=%b, want 16, 0, 0", when, code, done, fail));
  endtask

  task automatic idle_for(input int n, input string when);   // ... at n falling edges, told once
    bit told = 1'b0;
    repeat (n) begin
      @(negedge clk_ref);
      if (!told && (code !== 5'd16 || done !== 1'b0 || fail !== 1'b0)) begin
        told = 1'b1;
        expect_idle(when);
      end
    end
  endtask

  task automatic set_aim(input real fa);   // clk_ref period for f_aim = 8 * target / (32 * T_ref)
    t_ref_ps = 1000.0 * TARGET / (4.0 * fa);
  endtask

  // reset pulse: asserted between edges, outputs checked at once (asynchronous), held 5 cycles
  task automatic reset_pulse(input string when);
    between_edges();
    rst_n = 1'b0;
    known_from = 1'b1;
    #1.0;
    expect_idle({when, ", 1 ps after rst_n fell"});
    idle_for(5, {when, ", rst_n low"});
    between_edges();
    rst_n = 1'b1;
  endtask

  task automatic en_rise();
    between_edges();
    en  = 1'b1;
    cyc = 0;
  endtask

  // The ring's frequency at the aim and the pick: judged, printed and held.
  //   fa        the frequency the search aims at (GHz)
  //   dur       the expected cycles from cyc = 0 to done (a fresh search); below 0: not checked
  //   fail_set  fail is already high from dead windows and must fall with done
  task automatic finish_search(input real fa, input int dur, input bit fail_set = 1'b0);
    int  n, alt, p, c;
    real fm, off, cnt, x;
    bit  told_fail = 1'b0;
    int  limit;
    limit = (dur < 0 ? DUR_FULL + 100 : dur) + 200;
    // wait for done; fail must stay low in a search of a running ring (high, if set, until done)
    while (done !== 1'b1 && cyc < limit) begin
      @(negedge clk_ref);
      if (fail !== (fail_set ? 1'b1 : 1'b0) && done !== 1'b1 && !told_fail) begin
        told_fail = 1'b1;
        bad($sformatf("fail=%b at cycle %0d before done, want %b (code %0d)", fail, cyc, fail_set, code));
      end
    end
    if (done !== 1'b1) begin
      bad($sformatf("no done within %0d cycles (code %0d, fail %b)", limit, code, fail));
      return;
    end
    if (dur >= 0 && (cyc < dur - DUR_TOL || cyc > dur + DUR_TOL))
      bad($sformatf("done at cycle %0d, not a fresh search's %0d +- %0d", cyc, dur, DUR_TOL));
    if (fail !== 1'b0) bad("done with fail high");
    p   = code;
    n   = nearest(fa);
    cnt = fa / (64.0 * TARGET);            // one count of the 64-window count, in GHz
    // the other code of the step around fa, and fa's distance from that step's midpoint in counts
    alt = (n == 0) ? 1 : (n == 31) ? 30 : (f_of(n) > fa ? n + 1 : n - 1);
    fm  = 0.5 * (f_of(n) + f_of(alt));
    off = (fa - fm) / cnt;
    c   = (alt > n) ? n : alt;             // the faster code of that step
    x   = (fa - f_of(c + 1)) / (f_of(c) - f_of(c + 1));
    $display("point corner=%s case=%s f_aim_ghz=%.6f pick=%0d nearer=%0d other=%0d x=%.5f offset_counts=%.3f step_counts=%.2f farther=%0d cycles=%0d",
             corner, cname, fa, p, n, alt, x, off, (f_of(c) - f_of(c + 1)) / cnt, p != n, cyc);
    if (p != n) begin
      if (p != alt)
        bad($sformatf("picked code %0d (%.5f GHz); nearest %0d (%.5f GHz) for f_aim %.5f GHz",
                      p, f_of(p), n, f_of(n), fa));
      else if (off > ZONE_COUNTS || off < -ZONE_COUNTS)
        bad($sformatf("picked the farther code %0d (%.5f GHz), nearer %0d (%.5f GHz); f_aim %.6f GHz is %.2f counts from the midpoint, outside +-%.1f",
                      p, f_of(p), n, f_of(n), fa, off, ZONE_COUNTS));
    end
    // done holds the code for 200 cycles
    begin
      bit told = 1'b0;
      repeat (200) begin
        @(negedge clk_ref);
        if (!told && (code !== 5'(p) || done !== 1'b1 || fail !== 1'b0)) begin
          told = 1'b1;
          bad($sformatf("after done: code=%0d done=%b fail=%b, want %0d, 1, 0", code, done, fail, p));
        end
      end
    end
  endtask

  // ------------------------------------------------------------------ the cases
  task automatic start_case(input string name);
    cname = name;
    cases++;
    unknown_told = 1'b0;
  endtask

  // a case's start: its name, clk_ref set for f_aim and running, then the reset pulse
  task automatic open_case(input string name, input real fa);
    start_case(name);
    set_aim(fa);
    clk_on = 1'b1;
    reset_pulse("reset");
  endtask

  task automatic case_startup();
    open_case("startup", 1.0);
    repeat (3) between_edges();
    en_rise();
    finish_search(1.0, DUR_FULL);
  endtask

  task automatic case_en_late();
    real fa;
    int  d0;
    fa = aim_at(-1.5);
    open_case("en_late", fa);
    d0 = n_div8;
    idle_for(2000, "en low for 2000 cycles after reset");
    if (n_div8 != d0) bad("the ring ran while en was low (bench stimulus)");
    en_rise();
    finish_search(fa, DUR_FULL);
  endtask

  task automatic en_drop(input int at, input string where);
    wait (cyc >= at);
    between_edges();
    en = 1'b0;
    repeat (3) @(posedge clk_ref);         // two synchroniser flops, then the reset of the search
    #1.0;
    expect_idle({"3 cycles after en fell ", where});
    idle_for(3, {"en low ", where});
    en_rise();
  endtask

  task automatic case_en_toggle();
    real fa;
    fa = aim_at(-0.3);
    open_case("en_toggle", fa);
    en_rise();
    en_drop(100, "in the approximation");
    en_drop(2300, "in the count of c+1");
    finish_search(fa, DUR_FULL);
  endtask

  task automatic rst_drop(input int at, input string where);
    wait (cyc >= at);
    reset_pulse({"rst_n mid-search ", where});
    cyc = 0;                                // the search restarts from the release
  endtask

  task automatic case_rst_mid();
    real fa;
    fa = aim_at(0.3);
    open_case("rst_mid", fa);
    en_rise();
    rst_drop(150, "in the approximation");
    rst_drop(400, "in the count of c");
    finish_search(fa, DUR_FULL + 2);
  endtask

  task automatic case_dead();
    real fa;
    int  d0, c_fail;
    bit  told_done = 1'b0, told_drop = 1'b0;
    fa = aim_at(1.5);
    ring_dead = 1'b1;
    open_case("dead", fa);
    d0 = n_div8;
    en_rise();
    c_fail = -1;
    while (cyc < 5000) begin
      @(negedge clk_ref);
      if (fail === 1'b1 && c_fail < 0) c_fail = cyc;
      if (done !== 1'b0 && !told_done) begin
        told_done = 1'b1;
        bad($sformatf("dead ring: done=%b at cycle %0d, code %0d", done, cyc, code));
      end
      if (c_fail >= 0 && fail !== 1'b1 && !told_drop) begin
        told_drop = 1'b1;
        bad($sformatf("dead ring: fail fell at cycle %0d after rising at %0d", cyc, c_fail));
      end
    end
    if (c_fail < 0) bad("dead ring: fail never rose in 5000 cycles");
    else if (c_fail > 50) bad($sformatf("dead ring: fail rose only at cycle %0d (want within 50)", c_fail));
    if (n_div8 != d0) bad("div8 toggled with the ring dead (bench stimulus)");
    $display("dead corner=%s fail_cycle=%0d", corner, c_fail);
    // en low clears fail; then the ring is alive and the search starts afresh
    between_edges();
    en = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1.0;
    expect_idle("3 cycles after en fell with fail high");
    idle_for(5, "en low after a dead ring");
    ring_dead = 1'b0;
    en_rise();
    finish_search(fa, DUR_FULL);
  endtask

  task automatic case_revive();
    real fa;
    int  c_fail;
    fa = f_of(24);                          // a code above 16: the first trial (16) must keep its bit
    ring_dead = 1'b1;
    open_case("revive", fa);
    en_rise();
    while (fail !== 1'b1 && cyc < 100) @(posedge clk_ref);
    c_fail = cyc;
    if (fail !== 1'b1) bad("dead ring: fail never rose in 100 cycles");
    // A dead round is 38 cycles from the decision that raised fail (seen here one edge later): settle 2,
    // open 1, window 32 (its cycles 3 to 35), still 2, decide 1. The ring starts 20 cycles into the
    // round after next, 17 cycles into its window, which so counts about half the edges of a whole one.
    wait (cyc >= c_fail + 2 * 38 + 19);
    #(0.5 * t_ref_ps);
    ring_dead = 1'b0;
    cyc = 0;
    finish_search(fa, -1, 1'b1);
  endtask

  task automatic case_no_clk();
    int d0;
    start_case("no_clk");
    clk_on = 1'b0;
    #1000.0 rst_n = 1'b0;
    known_from = 1'b1;
    #1.0;
    expect_idle("no clk_ref, 1 ps after rst_n fell");
    #100000.0 rst_n = 1'b1;
    #50000.0 en = 1'b1;
    d0 = n_div8;
    begin
      bit told = 1'b0;
      repeat (2000) begin                   // 20 us, a check every 10 ns
        #10000.0;
        if (!told && (code !== 5'd16 || done !== 1'b0 || fail !== 1'b0)) begin
          told = 1'b1;
          expect_idle("no clk_ref, en high");
        end
      end
    end
    if (n_div8 - d0 < 100) bad($sformatf("the ring gave only %0d div8 edges in 20 us (bench stimulus)", n_div8 - d0));
  endtask

  task automatic case_oob(input bit high);
    real fa;
    int  want;
    start_case(high ? "oob_high" : "oob_low");
    // the target pins move f_aim out of the band; clk_ref stays at 40 ns
    fa     = high ? 1.15 * f_of(0) : 0.85 * f_of(31);
    target = 10'($rtoi(fa * TARGET + 0.5));
    fa     = real'(target) / TARGET;       // what the pins ask for
    want   = high ? 0 : 31;
    if (nearest(fa) != want) bad($sformatf("bench: f_aim %.4f GHz is not outside the band", fa));
    set_aim(1.0);
    clk_on = 1'b1;
    reset_pulse("reset");
    en_rise();
    finish_search(fa, high ? DUR_FULL : DUR_31);
  endtask

  task automatic case_frac();
    real fa, xf;
    int  c;
    if (!$value$plusargs("frac=%f", xf)) $fatal(1, "logic_tb: case frac needs +frac=X");
    c  = bracket(1.0);
    fa = f_of(c + 1) + xf * (f_of(c) - f_of(c + 1));
    open_case("frac", fa);
    repeat (3) between_edges();
    en_rise();
    finish_search(fa, DUR_FULL);
  endtask

  // ------------------------------------------------------------------ sequence
  initial begin
    void'($value$plusargs("corner=%s", corner));
    if (!$value$plusargs("run=%s", run)) $fatal(1, "logic_tb: no +run=CASE given");
    wait (u_vco.loaded);                   // the model stops the run itself if it cannot read its file
    vdd  = u_vco.vdd_c;
    temp = u_vco.temp_c;
    $display("logic_tb: corner %s, case %s, vdd %.3f V, temp %.1f C, vsg %.2f V; f(0) %.4f, f(31) %.4f GHz; 1.00 GHz between codes %0d and %0d",
             corner, run, vdd, temp, vsg, f_of(0), f_of(31), bracket(1.0), bracket(1.0) + 1);
    #1000.0;
    if      (run == "startup")   case_startup();
    else if (run == "en_late")   case_en_late();
    else if (run == "en_toggle") case_en_toggle();
    else if (run == "rst_mid")   case_rst_mid();
    else if (run == "dead")      case_dead();
    else if (run == "no_clk")    case_no_clk();
    else if (run == "revive")    case_revive();
    else if (run == "frac")      case_frac();
    else if (run == "oob_high")  case_oob(1'b1);
    else if (run == "oob_low")   case_oob(1'b0);
    else $fatal(1, "logic_tb: unknown case %s", run);
    if (u_vco.code_unknown_seen) begin
      cname = run;
      bad("the model saw an unknown code while the ring ran");
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
