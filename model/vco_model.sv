// vco_model: real-number model of the Jinvo ring VCO, for the band search's benches (Icarus).
//
// The period (Jinvo - architecture, "Model"):
//
//   T(code, vsg, vdd, temp) = ( t0 + t1 * (1 + r*code) * h(vsg) )
//                             * (1 + kv*(vdd - vdd_c)) * (1 + kt*(temp - temp_c))
//   h(vsg) = 1 + h1*x + h2*x^2 + h3*x^3,  x = vsg - 0.8 V       h(0.8 V) = 1
//
// t0 is the fixed part of the four stages' delay (the pairs, the buffers' inputs), which neither the
// loads nor the bank move; t1*(1 + r*code) is the part that the loads charge, proportional to the
// node capacitance, which grows by r of its code-0 value a code; h(vsg) is how the triode loads
// tune it; it takes a cubic because the tuning curve is S-shaped (steeper in the middle than at 0.6 V,
// where the PMOS loads are near threshold, or at 1.0 V): a quadratic missed codes 4 and 28 by up to
// 1.7% at typical, the cubic by 0.3% (docs/failures.md F19). Because t0 is not tuned, the tuning range grows with code, as the transistors' does
// (design review RV-8); a separable f(code)*g(vsg) cannot follow that. kv and kt are the supply
// and temperature slopes at code 16 around the corner's own vdd_c and temp_c.
//
// The coefficients are one corner's fit (benches/model.py, make model), read from the file named
// by the parameter COEFFS or, if that is empty, by the plusarg +coeffs=PATH: lines "name = value"
// (t0_ps t1_ps r h1 h2 h3 kv kt vdd_c temp_c, each required; lines starting with # are comments).
//
// Outputs: ph[0..7], eight square waves 45 degrees apart in order (ph[k] rises T/8 after
// ph[k-1]), and div8, ph[0] divided by eight as the prescaler does it. While en is low the ring is
// held (the hold-down): ph holds 8'b1111_0000 and div8 is 0 (the prescaler's reset). From en rising
// the first edge comes after T_START_PS (a parameter, not fitted; see below), then an edge every
// T/8, with T worked out afresh whenever an input changes, so a new code, vsg, vdd or temp
// takes effect within an eighth of a period (the transistors settle over a few periods; the band
// search waits 80 ns after each new code).
//
// The model says nothing of swing, phase error or current: it is a frequency model.

`timescale 1ps/1fs

module vco_model #(
    parameter string COEFFS     = "",
    // From en rising to the first edge: start_ns of the whole macro on the extracted core was
    // 0.9 to 3.2 ns at every corner (tb_vco, README's CI run); the model takes the slowest.
    parameter real   T_START_PS = 3200.0
) (
    input  logic       en,
    input  logic [4:0] code,
    input  real        vsg,              // tuning drive, V (0.6 to 1.0)
    input  real        vdd,              // supply, V
    input  real        temp,             // temperature, degrees C
    output logic [7:0] ph,
    output logic       div8
);

  // ------------------------------------------------------------------ coefficients
  real t0_ps, t1_ps, r, h1, h2, h3, kv, kt, vdd_c, temp_c;
  bit  loaded = 1'b0;

  task automatic load(input string path);
    int    fd, got, seen;
    string line, name;
    real   v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "vco_model: cannot open coefficients %s", path);
    seen = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      got = $sscanf(line, "%s = %f", name, v);
      if (got != 2) $fatal(1, "vco_model: %s: unread line: %s", path, line);
      // (if-else, not case: Icarus 13 cannot case on a string)
      if      (name == "t0_ps")  begin t0_ps  = v; seen |= 1 << 0; end
      else if (name == "t1_ps")  begin t1_ps  = v; seen |= 1 << 1; end
      else if (name == "r")      begin r      = v; seen |= 1 << 2; end
      else if (name == "h1")     begin h1     = v; seen |= 1 << 3; end
      else if (name == "h2")     begin h2     = v; seen |= 1 << 4; end
      else if (name == "h3")     begin h3     = v; seen |= 1 << 5; end
      else if (name == "kv")     begin kv     = v; seen |= 1 << 6; end
      else if (name == "kt")     begin kt     = v; seen |= 1 << 7; end
      else if (name == "vdd_c")  begin vdd_c  = v; seen |= 1 << 8; end
      else if (name == "temp_c") begin temp_c = v; seen |= 1 << 9; end
      // other lines name other figures of the fit (residuals), which the model does not use
    end
    $fclose(fd);
    if (seen != 10'h3ff) $fatal(1, "vco_model: %s lacks coefficients (mask %b)", path, seen);
    if (!(t0_ps >= 0.0) || !(t1_ps > 0.0)) $fatal(1, "vco_model: %s: t0 %f, t1 %f", path, t0_ps, t1_ps);
    loaded = 1'b1;
  endtask

  initial begin
    string path;
    path = COEFFS;
    if (path == "" && !$value$plusargs("coeffs=%s", path))
      $fatal(1, "vco_model: no coefficients (parameter COEFFS or +coeffs=PATH)");
    load(path);
  end

  // ------------------------------------------------------------------ the equation
  // Static functions: the benches call them hierarchically; nothing here recurses.
  function real h(input real v);
    real x;
    x = v - 0.8;
    return 1.0 + x * (h1 + x * (h2 + x * h3));
  endfunction

  function real period_ps(input int c, input real v, input real vd, input real tc);
    return (t0_ps + t1_ps * (1.0 + r * c) * h(v)) * (1.0 + kv * (vd - vdd_c)) * (1.0 + kt * (tc - temp_c));
  endfunction

  function real freq_ghz(input int c, input real v, input real vd, input real tc);
    return 1000.0 / period_ps(c, v, vd, tc);
  endfunction

  // ------------------------------------------------------------------ edges
  localparam logic [7:0] HELD = 8'b1111_0000;

  int   step;                            // which eighth of the period comes next (0..7)
  int   n_ph0;                           // ph[0] rising edges since en rose, modulo 8
  real  t_step = 0.0;                    // an eighth of the period at the present inputs
  bit   code_unknown_seen = 1'b0;        // set if code was X or Z while en was high (benches read it)

  // The period is worked out when an input changes, not at every edge (the logic bench runs many
  // 172 us searches); an unknown code while en is high is flagged and runs as code 16.
  task update_step;
    bit x;
    x = $isunknown(code);
    if (x && en === 1'b1) code_unknown_seen = 1'b1;
    t_step = period_ps(x ? 16 : int'(code), vsg, vdd, temp) / 8.0;
    if (!(t_step > 0.0)) $fatal(1, "vco_model: period %f ps at code %0d vsg %f", 8.0 * t_step, code, vsg);
  endtask

  always @(code or vsg or vdd or temp or en)
    if (loaded) update_step();

  initial begin
    ph   = HELD;
    div8 = 1'b0;
  end

  // en low holds the ring and resets the prescaler at once.
  always @(negedge en) begin
    disable osc;
    ph   = HELD;
    div8 = 1'b0;
  end

  always @(posedge en) begin : osc
    ph    = HELD;
    div8  = 1'b0;
    step  = 0;
    n_ph0 = 0;
    #(T_START_PS);
    update_step();
    forever begin
      // step k: ph[k] rises and ph[k+4] falls (ph[k-4] for k >= 4)
      ph[step]           = 1'b1;
      ph[(step + 4) % 8] = 1'b0;
      if (step == 0) begin
        n_ph0 = (n_ph0 + 1) % 8;
        if (n_ph0 == 1 || n_ph0 == 5) div8 = ~div8;   // a toggle every fourth ph[0] edge
      end
      step = (step + 1) % 8;
      #(t_step);
    end
  end

endmodule
