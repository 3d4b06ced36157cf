// reset_tb: band_search's outputs are known after reset, from a start with every flop unknown (Icarus).
//
// Icarus starts every 4-state variable at X, so each band_search below begins with all its flops and
// outputs unknown, as at power-up; the bench checks that premise at 0.5 ns, before any reset. rst_n is X
// until 1 ns, then falls (asynchronous reset) and rises at 201 ns (or on a clk_ref edge, scenario
// rel_edge). Five copies, one a scenario, run side by side:
//   en_low     clk_ref 25 MHz, div8 125 MHz, en low throughout
//   en_high    as en_low with en high from the start: the search starts as reset is released
//   no_clk     no clk_ref edge at all (held low), div8 running, en high
//   no_div8    clk_ref running, div8 held low (a dead ring), en high: fail rises
//   rel_edge   as en_high, rst_n released exactly on a rising clk_ref edge
// div8 here is a plain stimulus at 125 MHz (the logic's reset does not depend on the ring's frequency).
// From 1 ps after rst_n falls until 40 us (two approximation rounds and into the compare), every output
// bit is sampled each nanosecond; a bit that is X or Z at any sample counts once.
//
// Prints:
//   unknown_before_reset = N   output bits unknown at 0.5 ns (must be all 35: the premise)
//   flops_before_reset = N     flop bits unknown at 0.5 ns (of flop_bits)
//   flop_bits = N              flop bits watched a copy, times five
//   unknown_flops = N          flop bits unknown 1 ps after rst_n falls
//   unknown_outputs = N        output bits (code, done, fail of five copies) unknown at any sample after
//                              rst_n fell
//   cases = 5
//   failures = N               the premise not met (outputs known before any reset)

`timescale 1ps/1fs

module reset_tb;

  localparam int N = 5;
  localparam int FLOP_BITS = 116;

  // scenario settings, bit i for scenario i in the order above (bit 0 = en_low)
  localparam logic [N-1:0] CLK_ON  = 5'b11011;
  localparam logic [N-1:0] DIV_ON  = 5'b10111;
  localparam logic [N-1:0] EN_HI   = 5'b11110;
  localparam logic [N-1:0] ON_EDGE = 5'b10000;
  function automatic string name_of(input int i);
    return i == 0 ? "en_low" : i == 1 ? "en_high" : i == 2 ? "no_clk" : i == 3 ? "no_div8" : "rel_edge";
  endfunction

  logic clk_run = 1'b0;                    // the running clk_ref, 40 ns
  always #20000 clk_run = ~clk_run;
  logic div_run = 1'b0;                    // the running div8, 8 ns, phase unrelated to clk_ref
  initial begin
    #1300;
    forever #4000 div_run = ~div_run;
  end

  logic       rst_n_off;                   // X until 1 ns, low, high at 201 ns (between edges)
  logic       rst_n_edge;                  // X until 1 ns, low, high on the rising edge at 220 ns
  initial begin
    #1000   rst_n_off = 1'b0; rst_n_edge = 1'b0;
    #200000 rst_n_off = 1'b1;
  end
  always @(posedge clk_run) if ($time == 220000) rst_n_edge = 1'b1;

  logic [6:0]           outs  [N];
  logic [FLOP_BITS-1:0] flops [N];

  for (genvar i = 0; i < N; i++) begin : g
    logic [4:0] code;
    logic       done, fail;
    band_search dut (
      .clk_ref (CLK_ON[i] ? clk_run : 1'b0),
      .rst_n   (ON_EDGE[i] ? rst_n_edge : rst_n_off),
      .en      (EN_HI[i]),
      .div8    (DIV_ON[i] ? div_run : 1'b0),
      .target  (10'd160),
      .code    (code),
      .done    (done),
      .fail    (fail)
    );
    assign outs[i]  = {code, done, fail};
    assign flops[i] = {dut.rst_ref_q1, dut.rst_n_ref, dut.rst_div_q1, dut.rst_n_div, dut.en_q1,
                       dut.en_s, dut.win_q1, dut.win_s, dut.cnt_bin, dut.cnt_gray, dut.state, dut.tmr,
                       dut.lng, dut.sel1, dut.bitk, dut.c_q, dut.snap, dut.base, dut.n_c, dut.win,
                       dut.code_q, dut.done_q, dut.fail_q, dut.recount};
  end

  // bit by bit: Icarus 13's $isunknown on a concatenation was seen to misreport (band_pick_tb)
  function automatic int n_unknown7(input logic [6:0] v);
    int n = 0;
    for (int b = 0; b < 7; b++) if (v[b] !== 1'b0 && v[b] !== 1'b1) n++;
    return n;
  endfunction
  function automatic int n_unknownf(input logic [FLOP_BITS-1:0] v);
    int n = 0;
    for (int b = 0; b < FLOP_BITS; b++) if (v[b] !== 1'b0 && v[b] !== 1'b1) n++;
    return n;
  endfunction

  logic [6:0] seen [N];                    // output bits seen unknown after rst_n fell
  int failures = 0;
  int nbefore = 0, fbefore = 0, fafter = 0, total = 0;

  initial begin
    for (int i = 0; i < N; i++) seen[i] = '0;
    #500;
    for (int i = 0; i < N; i++) begin
      nbefore += n_unknown7(outs[i]);
      fbefore += n_unknownf(flops[i]);
    end
    if (nbefore != 7 * N) begin
      failures++;
      $display("FAIL reset: only %0d of %0d output bits unknown before reset: the X start is not there",
               nbefore, 7 * N);
    end
    #501;                                  // 1 ps after rst_n fell
    for (int i = 0; i < N; i++) begin
      fafter += n_unknownf(flops[i]);
      if (n_unknownf(flops[i]) != 0)
        $display("reset: %s: %0d flop bits unknown 1 ps after rst_n fell", name_of(i), n_unknownf(flops[i]));
    end
    repeat (40000) begin                   // to 40 us, each nanosecond
      for (int i = 0; i < N; i++)
        for (int b = 0; b < 7; b++)
          if (outs[i][b] !== 1'b0 && outs[i][b] !== 1'b1) seen[i][b] = 1'b1;
      #1000;
    end
    for (int i = 0; i < N; i++) begin
      total += $countones(seen[i]);
      if (seen[i] != 0)
        $display("FAIL reset: %s: output bits %b (code[4:0], done, fail) unknown after rst_n fell",
                 name_of(i), seen[i]);
      $display("reset: %s: code %0d done %b fail %b at 40 us", name_of(i), outs[i][6:2], outs[i][1], outs[i][0]);
    end
    $display("unknown_before_reset = %0d", nbefore);
    $display("flops_before_reset = %0d", fbefore);
    $display("flop_bits = %0d", FLOP_BITS * N);
    $display("unknown_flops = %0d", fafter);
    $display("unknown_outputs = %0d", total);
    $display("cases = %0d", N);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
