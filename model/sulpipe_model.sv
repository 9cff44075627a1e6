// sulpipe_model: real-number model of the converter
`timescale 1ns/1ps
// Real-number model of the sulpipe 7-bit pipelined ADC: five 1.5-bit MDAC stages, the 2-bit flash and the
// product's own correction logic (rtl/sulpipe_digital.sv). sulpipe design description, section Model.
//
// Parameters come from a text file named by the plusarg +params=FILE: one "key value" a line, "#" starts a
// comment, SI units. A missing key, a repeated key or an unreadable line is fatal ($fatal, exit code 1).
// Keys: t_amp, seed; s1. to s5.: gain_n gain_z gain_p vos vref_n vref_p tau slew sigma th_hi th_lo;
// f.th_hi f.th_mid f.th_lo.
//
// Timing as the converter's (header of rtl/sulpipe_digital.sv): stages 1, 3, 5 sample and decide at PHI1
// falling, stages 2, 4 and the flash at PHI2 falling, each reading the residue that the stage before
// computed at its previous (opposite-phase) edge. Raw bits change 1 ns after the decision and hold for a
// period; while EN is low every raw bit is 0 (the comparators' EN force).

// ---------------- parameter file ----------------
package sulpipe_model_pkg;

  // Value of `key` in the file named by +params=. Every line of the file is checked on every call, so an
  // unreadable line is fatal whichever key is asked for.
  function automatic real param(input string key);
    string fname, line, k, extra;
    int    fd, i, n, lineno, hits;
    real   v, value;
    if (!$value$plusargs("params=%s", fname))
      $fatal(1, "sulpipe_model: no parameter file (plusarg +params=FILE)");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "sulpipe_model: cannot open parameter file %s", fname);
    hits = 0;
    lineno = 0;
    value = 0.0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      for (i = 0; i < line.len(); i++) if (line[i] == "#") break;   // cut the comment
      if (i == 0) line = "";
      else line = line.substr(0, i - 1);
      if ($sscanf(line, "%s", k) != 1) continue;                   // blank line
      n = $sscanf(line, "%s %f %s", k, v, extra);
      if (n != 2) $fatal(1, "sulpipe_model: %s line %0d: not \"key value\": %s", fname, lineno, line);
      if (k == key) begin
        hits++;
        value = v;
      end
    end
    $fclose(fd);
    if (hits == 0) $fatal(1, "sulpipe_model: %s: key %s missing", fname, key);
    if (hits > 1)  $fatal(1, "sulpipe_model: %s: key %s given %0d times", fname, key, hits);
    return value;
  endfunction

endpackage

// ---------------- one 1.5-bit MDAC stage with its sub-ADC (sulpipe design description, section Model) ----------------
// At the falling edge of its sampling phase:
//   D = +1 if vin > th_hi, 0 if th_lo < vin <= th_hi, -1 otherwise   (raw bits H = vin > th_hi, L = vin > th_lo)
//   v_inf = G_D (vin + n - vos) - D Vref_D,   n ~ N(0, sigma^2) drawn from a fixed seed,
// G_D = gain_n, gain_z, gain_p and Vref_D = vref_n (D = -1), vref_p (D = +1). Over the amplify time t_amp the
// opamp output starts from its reset (0) and follows one pole tau with a slew limit slew:
//   |v_inf| <= slew tau:  e = |v_inf| exp(-t_amp / tau)
//   else t_sl = (|v_inf| - slew tau) / slew,  e = |v_inf| - slew t_amp             if t_sl >= t_amp
//                                             e = slew tau exp(-(t_amp - t_sl) / tau) otherwise
//   vout = v_inf - sign(v_inf) e        (tau = 0: settled, e = 0)
module sulpipe_model_stage #(
  parameter string NAME  = "s1",   // key prefix in the parameter file
  parameter int    INDEX = 1       // stage number, keeps each stage's noise draws its own
) (
  input  logic clk,                // sampling phase: sample and decide at its falling edge
  input  logic en,
  input  real  vin,                // differential input, V
  output real  vout = 0.0,         // residue for the next stage, V
  output logic h = 1'b0,           // raw bits, 0 while EN is low
  output logic l = 1'b0
);
  import sulpipe_model_pkg::param;

  real t_amp, gain_n, gain_z, gain_p, vos, vref_n, vref_p, tau, slew, sigma, th_hi, th_lo;
  int  seed;

  initial begin
    t_amp  = param("t_amp");
    seed   = $rtoi(param("seed")) ^ (INDEX * 32'h9e37_79b9);   // one noise sequence a stage
    gain_n = param({NAME, ".gain_n"});
    gain_z = param({NAME, ".gain_z"});
    gain_p = param({NAME, ".gain_p"});
    vos    = param({NAME, ".vos"});
    vref_n = param({NAME, ".vref_n"});
    vref_p = param({NAME, ".vref_p"});
    tau    = param({NAME, ".tau"});
    slew   = param({NAME, ".slew"});
    sigma  = param({NAME, ".sigma"});
    th_hi  = param({NAME, ".th_hi"});
    th_lo  = param({NAME, ".th_lo"});
    if (t_amp <= 0.0 || tau < 0.0 || slew <= 0.0 || sigma < 0.0)
      $fatal(1, "sulpipe_model: %s: t_amp and slew must be > 0, tau and sigma >= 0", NAME);
  end

  // n ~ N(0, sigma^2), Box-Muller on the stage's own $random sequence
  function automatic real noise();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;   // (0, 1]
    u2 = $unsigned($random(seed)) / 4294967296.0;           // [0, 1)
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  int  d;
  real n, v_inf, a, e, t_sl;
  bit  hb, lb;

  always @(negedge clk) begin
    hb = (vin > th_hi);
    lb = (vin > th_lo);
    d  = hb ? 1 : lb ? 0 : -1;
    n  = noise();
    case (d)
       1: v_inf = gain_p * (vin + n - vos) - vref_p;
       0: v_inf = gain_z * (vin + n - vos);
      default: v_inf = gain_n * (vin + n - vos) + vref_n;
    endcase
    a = (v_inf < 0.0) ? -v_inf : v_inf;
    if (tau == 0.0) e = 0.0;
    else if (a <= slew * tau) e = a * $exp(-t_amp / tau);
    else begin
      t_sl = (a - slew * tau) / slew;
      e = (t_sl >= t_amp) ? a - slew * t_amp : slew * tau * $exp(-(t_amp - t_sl) / tau);
    end
    vout = (v_inf < 0.0) ? v_inf + e : v_inf - e;
    #1;                                    // the latch takes the decision 1 ns after the edge
    if (en) begin
      h = hb;
      l = lb;
    end
  end

  always @(negedge en) begin               // EN low forces the latch at once
    h = 1'b0;
    l = 1'b0;
  end
endmodule

// ---------------- the 2-bit flash (sulpipe design description, section Model) ----------------
// value = (v > th_hi) + (v > th_mid) + (v > th_lo), as the thermometer bits F2 F1 F0, at the falling edge of
// its sampling phase; the bits change 1 ns later and are 0 while EN is low.
module sulpipe_model_flash (
  input  logic clk,
  input  logic en,
  input  real  vin,
  output logic f2 = 1'b0,
  output logic f1 = 1'b0,
  output logic f0 = 1'b0
);
  import sulpipe_model_pkg::param;

  real th_hi, th_mid, th_lo;
  initial begin
    th_hi  = param("f.th_hi");
    th_mid = param("f.th_mid");
    th_lo  = param("f.th_lo");
  end

  bit b2, b1, b0;
  always @(negedge clk) begin
    b2 = (vin > th_hi);
    b1 = (vin > th_mid);
    b0 = (vin > th_lo);
    #1;
    if (en) {f2, f1, f0} = {b2, b1, b0};
  end

  always @(negedge en) {f2, f1, f0} = 3'b000;
endmodule

// ---------------- the converter (sulpipe design description, section Model) ----------------
// Stages 1, 3, 5 on PHI1, stages 2, 4 and the flash on PHI2; the raw bits go to the product's correction
// logic, so the model's codes are corrected exactly as the converter's.
module sulpipe_model (
  input  logic       phi1,
  input  logic       phi2,
  input  logic       en,
  input  real        vin,          // VINP - VINN, V
  output logic [6:0] dout,
  output logic       oor,
  output logic       dvalid,
  output logic       fastchg
);
  real r1, r2, r3, r4, r5;          // residues of stages 1 to 5
  wire [12:0] raw;                  // S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0

  sulpipe_model_stage #(.NAME("s1"), .INDEX(1)) s1 (.clk(phi1), .en, .vin(vin), .vout(r1), .h(raw[12]), .l(raw[11]));
  sulpipe_model_stage #(.NAME("s2"), .INDEX(2)) s2 (.clk(phi2), .en, .vin(r1),  .vout(r2), .h(raw[10]), .l(raw[9]));
  sulpipe_model_stage #(.NAME("s3"), .INDEX(3)) s3 (.clk(phi1), .en, .vin(r2),  .vout(r3), .h(raw[8]),  .l(raw[7]));
  sulpipe_model_stage #(.NAME("s4"), .INDEX(4)) s4 (.clk(phi2), .en, .vin(r3),  .vout(r4), .h(raw[6]),  .l(raw[5]));
  sulpipe_model_stage #(.NAME("s5"), .INDEX(5)) s5 (.clk(phi1), .en, .vin(r4),  .vout(r5), .h(raw[4]),  .l(raw[3]));
  sulpipe_model_flash                           fl (.clk(phi2), .en, .vin(r5),  .f2(raw[2]), .f1(raw[1]), .f0(raw[0]));

  sulpipe_digital dig (.phi1, .phi2, .en, .raw, .dout, .oor, .dvalid, .fastchg);
endmodule
