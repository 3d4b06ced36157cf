// band_pick_tb: runs band_search on a measured band table.
//
// Not the model: div8 is a stimulus built from a table of the ring's frequency at each of the
// 32 codes (measured in ngspice by the band bench, or written by hand for tests). At each div8
// edge the next half period is 4/f(code) ns for the code band_search outputs at that moment,
// so a new code takes effect at the next div8 edge.
//
// Plusargs:
//   +table=PATH        32 frequencies in GHz, one a line, code 0 first; lines starting with #
//                      are comments. Required.
//   +max_cycles=N      clk_ref cycles allowed from the last rise of en to done (default 8000).
//   +dead              div8 never toggles: must end with fail high and done never high.
//                      ($test$plusargs matches prefixes: no other plusarg starts with dead.)
//   +live_at=N         div8 silent until clk_ref cycle N after en rises, then live: fail must
//                      rise, and the restarted search must finish with fail low.
//   +en_drop=N         en falls at clk_ref cycle N after its rise for 4 cycles, then rises again:
//                      outputs must return to code 16, done 0, fail 0 while en is low.
//
// Prints, on success, exactly:
//   code = N
//   f_pick_ghz = X
//   cycles = N          (clk_ref cycles from the last rise of en to done)
// With +dead it prints "fail = 1" and "done = 0" instead. Any time-out, unexpected fail,
// unknown output after reset, or bad table ends with $fatal (non-zero exit).

`timescale 1ps/1fs

module band_pick_tb;

  localparam real T_REF_PS = 40000.0;    // clk_ref 25 MHz
  localparam int  TARGET   = 160;        // counts over W = 32 clk_ref at 1.00 GHz / 8

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b1;            // falls at 1 ns: a clean asynchronous reset edge
  logic       en      = 1'b0;
  logic       div8    = 1'b0;
  logic [4:0] code;
  logic       done, fail;

  band_search dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .en      (en),
    .div8    (div8),
    .target  (10'(TARGET)),
    .code    (code),
    .done    (done),
    .fail    (fail)
  );

  // ------------------------------------------------------------------ options and table
  real    f_ghz [0:31];
  string  table_path;
  int     max_cycles = 8000;
  bit     dead_mode  = 1'b0;
  int     live_at = 0;
  int     en_drop    = 0;

  task automatic read_table();
    int    fd, n, got;
    string line;
    real   v;
    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "band_pick: no +table=PATH given");
    fd = $fopen(table_path, "r");
    if (fd == 0) $fatal(1, "band_pick: cannot open table %s", table_path);
    n = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      got = $sscanf(line, "%f", v);
      if (got != 1) continue;
      if (n >= 32) $fatal(1, "band_pick: table %s has more than 32 values", table_path);
      if (!(v > 0.0)) $fatal(1, "band_pick: table %s code %0d: frequency %f not positive",
                             table_path, n, v);
      f_ghz[n] = v;
      n++;
    end
    $fclose(fd);
    if (n != 32) $fatal(1, "band_pick: table %s has %0d values, not 32", table_path, n);
  endtask

  initial begin
    read_table();
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("live_at=%d", live_at));
    void'($value$plusargs("en_drop=%d", en_drop));
    dead_mode = $test$plusargs("dead");
  end

  // ------------------------------------------------------------------ clocks
  always #(T_REF_PS / 2.0) clk_ref = ~clk_ref;

  int cyc = 0;                           // clk_ref cycles since the last rise of en
  always @(posedge clk_ref) cyc <= cyc + 1;

  // div8: half period 4/f(code) ns, taken afresh at every edge; starts 7.3 ns in, an
  // arbitrary phase against clk_ref. Silent while dead.
  initial begin
    real hp;
    #7300.0;
    forever begin
      if (dead_mode || (live_at > 0 && !(en && cyc >= live_at))) begin
        @(posedge clk_ref);              // no edges; look again next reference cycle
      end else begin
        hp = 4000.0 / f_ghz[$isunknown(code) ? 16 : code];
        #(hp) div8 = ~div8;
      end
    end
  end

  // ------------------------------------------------------------------ checks
  // From the reset edge on, no output may be unknown. Checked on a named vector: Icarus 13's
  // $isunknown on a concatenation reported 1 with every bit known.
  bit         checking = 1'b0;
  logic [6:0] outs;
  assign outs = {code, done, fail};
  always @(negedge clk_ref)
    if (checking && $isunknown(outs))
      $fatal(1, "band_pick: unknown output after reset: code=%b done=%b fail=%b",
             code, done, fail);

  bit fail_seen = 1'b0;
  bit done_seen = 1'b0;
  always @(negedge clk_ref) begin
    if (fail === 1'b1) fail_seen = 1'b1;
    if (done === 1'b1) done_seen = 1'b1;
  end

  // ------------------------------------------------------------------ sequence
  initial begin
    #1000.0 rst_n = 1'b0;
    #1.0    checking = 1'b1;
    repeat (5) @(posedge clk_ref);
    #3000.0 rst_n = 1'b1;                // released off the clock edge, as a pin would be
    repeat (4) @(posedge clk_ref);
    #5000.0 en = 1'b1;                   // en rises a few cycles after reset is released
    cyc = 0;

    if (en_drop > 0) begin
      wait (cyc >= en_drop);
      #5000.0 en = 1'b0;
      repeat (4) @(posedge clk_ref);
      #1.0;
      if (code !== 5'd16 || done !== 1'b0 || fail !== 1'b0)
        $fatal(1, "band_pick: en low but code=%0d done=%b fail=%b (want 16, 0, 0)",
               code, done, fail);
      $display("band_pick: en dropped at cycle %0d; outputs back to code 16, done 0, fail 0",
               en_drop);
      #5000.0 en = 1'b1;
      cyc = 0;
    end

    if (dead_mode) begin
      // the search must flag the dead ring and keep trying, never raising done
      wait (fail === 1'b1 || done === 1'b1 || cyc >= max_cycles);
      if (done === 1'b1) $fatal(1, "band_pick: dead div8 but done rose, code %0d", code);
      if (fail !== 1'b1) $fatal(1, "band_pick: dead div8 but no fail in %0d cycles", cyc);
      $display("band_pick: dead div8: fail at cycle %0d", cyc);
      repeat (400) @(posedge clk_ref);   // several restarts: fail must hold, done stay low
      #1.0;
      if (done_seen || fail !== 1'b1)
        $fatal(1, "band_pick: dead div8: done_seen=%b fail=%b after restarts", done_seen, fail);
      $display("fail = 1");
      $display("done = 0");
      $finish;
    end

    wait (done === 1'b1 || cyc >= max_cycles || (fail === 1'b1 && live_at == 0));
    if (fail === 1'b1 && done !== 1'b1)
      $fatal(1, "band_pick: fail rose at cycle %0d with code %0d (no oscillation seen)",
             cyc, code);
    if (done !== 1'b1)
      $fatal(1, "band_pick: time-out: no done within %0d clk_ref cycles, code %0d", max_cycles,
             code);
    if (fail !== 1'b0) $fatal(1, "band_pick: done with fail still high");
    if (live_at > 0) begin
      if (!fail_seen) $fatal(1, "band_pick: div8 dead until cycle %0d but fail never rose",
                             live_at);
      $display("band_pick: fail rose while div8 was dead and cleared at done");
    end
    // done must hold the code
    begin
      logic [4:0] c0;
      int         cdone;
      c0    = code;
      cdone = cyc;
      repeat (100) @(posedge clk_ref);
      #1.0;
      if (done !== 1'b1 || code !== c0 || fail !== 1'b0)
        $fatal(1, "band_pick: code or done did not hold after done");
      $display("code = %0d", c0);
      $display("f_pick_ghz = %.5f", f_ghz[c0]);
      $display("cycles = %0d", cdone);
    end
    $finish;
  end

endmodule
