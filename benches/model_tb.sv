// model_tb: the real-number model's frequency at a list of points (benches/model.py's check).
//
// Plusargs: +coeffs=PATH (the fitted coefficients, read by vco_model) and +points=PATH (one point a
// line: code vsg vdd temp; lines starting with # are comments). The model runs with en high; at each
// point the inputs change, four periods pass, then ph[0]'s rising edges are timed over 20 periods.
// Prints "point I f_ghz = F" for each point, then "points = N". Any bad line or time-out is $fatal.

`timescale 1ps/1fs

module model_tb;

  logic       en   = 1'b0;
  logic [4:0] code = 5'd16;
  real        vsg  = 0.8, vdd = 1.2, temp = 27.0;
  logic [7:0] ph;
  logic       div8;

  vco_model dut (.en(en), .code(code), .vsg(vsg), .vdd(vdd), .temp(temp), .ph(ph), .div8(div8));

  initial begin
    string  path, line;
    int     fd, n, c, got;
    real    v, vd, tc, t_a, t_b;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "model_tb: no +points=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", path);
    #1000 en = 1'b1;
    n = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      got = $sscanf(line, "%d %f %f %f", c, v, vd, tc);
      if (got != 4) $fatal(1, "model_tb: %s: unread line: %s", path, line);
      code = 5'(c);
      vsg  = v;
      vdd  = vd;
      temp = tc;
      repeat (4) @(posedge ph[0]);
      t_a = $realtime;
      repeat (20) @(posedge ph[0]);
      t_b = $realtime;
      $display("point %0d f_ghz = %.6f", n, 20.0 * 1000.0 / (t_b - t_a));
      n++;
    end
    $fclose(fd);
    $display("points = %0d", n);
    $finish;
  end

  initial begin
    #10_000_000;                         // 10 us: far more than any list of points needs
    $fatal(1, "model_tb: time-out");
  end

endmodule
