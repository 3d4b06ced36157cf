// cal_tb: the whole start-up search in Icarus around the real-number model (benches/model.py, make cal).
//
// band_search (rtl/band_search.sv) with vco_model (model/vco_model.sv): clk_ref 25 MHz, target 160
// (1.00 GHz), vsg, vdd and temp from plusargs (+vsg= +vdd= +temp=; vsg 0.8 V and the fit's own
// vdd_c and temp_c when left out; the coefficients from +coeffs=PATH, read by the model). rst_n is pulsed, en rises 200 ns later, and the bench waits for done.
// Prints, as "name = number":
//   cal_code       the code that the search holds at done
//   cal_freq_ghz   the model's frequency at that code
//   code_1ghz      the model's code nearest 1.00 GHz (least |f - 1.00 GHz|) at the same vsg, vdd, temp
//   missed_codes   |cal_code - code_1ghz|: codes between the pick and the nearest, 0 when it picks it
//   done_us        time from en rising to done, in us
// $fatal when done does not rise within 8000 clk_ref cycles (320 us), fail rises, or an output is
// unknown after reset.

`timescale 1ps/1fs

module cal_tb;

  localparam real T_REF_PS = 40000.0;    // clk_ref 25 MHz
  localparam int  TARGET   = 160;        // counts over W = 32 clk_ref periods at 1.00 GHz / 8

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b1;
  logic       en      = 1'b0;
  logic [4:0] code;
  logic       done, fail, div8;
  logic [7:0] ph;
  real        vsg = 0.8, vdd = 1.2, temp = 27.0;
  logic [6:0] outs;                      // a named vector: Icarus 13's $isunknown on a concatenation
  assign outs = {code, done, fail};      // reported 1 with every bit known

  vco_model   vco (.en(en), .code(code), .vsg(vsg), .vdd(vdd), .temp(temp), .ph(ph), .div8(div8));
  band_search dut (.clk_ref(clk_ref), .rst_n(rst_n), .en(en), .div8(div8), .target(10'(TARGET)),
                   .code(code), .done(done), .fail(fail));

  always #(T_REF_PS / 2.0) clk_ref = ~clk_ref;

  initial begin
    realtime t_en;
    int      best;
    real     f, d, dbest;
    #1000;                               // the model has read its coefficients at time 0
    vdd  = vco.vdd_c;
    temp = vco.temp_c;
    void'($value$plusargs("vsg=%f", vsg));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("temp=%f", temp));
    rst_n = 1'b0;
    #50000 rst_n = 1'b1;
    #1;
    if ($isunknown(outs)) $fatal(1, "cal_tb: unknown output after reset");
    #200000 en = 1'b1;
    t_en = $realtime;
    fork
      wait (done === 1'b1);
      begin
        repeat (8000) @(posedge clk_ref);
        $fatal(1, "cal_tb: no done within 8000 clk_ref cycles (code %0d, fail %b)", code, fail);
      end
    join_any
    disable fork;
    if (fail !== 1'b0) $fatal(1, "cal_tb: done with fail high");
    if (vco.code_unknown_seen) $fatal(1, "cal_tb: the ring ran on an unknown code");
    best = 0;
    dbest = 1.0e9;
    for (int c = 0; c < 32; c++) begin
      f = vco.freq_ghz(c, vsg, vdd, temp);
      d = (f > 1.0) ? f - 1.0 : 1.0 - f;
      if (d < dbest) begin
        dbest = d;
        best  = c;
      end
    end
    $display("# vsg %.3f V, vdd %.3f V, temp %.1f C", vsg, vdd, temp);
    $display("cal_code = %0d", code);
    $display("cal_freq_ghz = %.5f", vco.freq_ghz(code, vsg, vdd, temp));
    $display("code_1ghz = %0d", best);
    $display("missed_codes = %0d", (code > best) ? code - best : best - code);
    $display("done_us = %.2f", ($realtime - t_en) / 1.0e6);
    $finish;
  end

endmodule
