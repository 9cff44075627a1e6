// tb_sulpipe_model: self-checking bench of the model with the product logic
`timescale 1ns/1ps
// Testbench of the real-number model with the product's correction logic (Icarus, iverilog -g2012).
// Run: tb/run_logic.sh, which passes +params=tb/ideal_params.txt (ideal stages and flash).
//
// Clock as the design description (doc/design.md, Timing): period 100 ns, PHI1 high 0..45 ns, PHI2 high
// 50..95 ns. The differential input of period p is set 1 ns into the period, so the stage-1 sample at PHI1
// falling takes it; the code of the sample of period p is read at 70 ns of period p + 4 (latency 4 by edges).
//
// Power-up: EN is unknown at t = 0 and driven low at 1 ns (the host holds EN low while the supply comes up);
// it rises at 330 ns. Four ramps of code centres, vin = (c - 63.5) LSB for c = -3 .. 130 (3 codes beyond
// each end of full scale), up, down, up, down, each after a wake; EN falls three times between them: inside
// PHI1 high, inside PHI2 high with a low pulse shorter than a period, and in a gap.
// Checks:
//   ramps: every code equals clip(c, 0, 127), written here from c; DVALID is high on every ramp code;
//     OOR equals (code is 0 or 127) on every sample and is high on the six samples beyond full scale
//     (design review R4-2);
//   X/Z (reset test): DOUT, OOR, DVALID and FASTCHG carry no X or Z at any PHI1 or PHI2 edge (rising or
//     falling, 1 ps after it) from the first PHI1 rise after EN rises to EN's fall; DVALID and FASTCHG carry
//     none 1 ps after EN falls and at every edge while EN is low. Tested by reduction XOR (=== 1'bx): Icarus
//     13 gives $isunknown({1'b0, 1'b0}) = 1.
// The last line printed is "failures = N"; a bench that did not do its checks counts failures.

module tb_sulpipe_model;

  localparam real T    = 100.0;
  localparam real LSB  = 0.5 / 64.0;
  localparam int  NRAMP = 134;                 // c = -3 .. 130
  localparam int  NPER  = 660;                 // periods run

  logic phi1 = 1'b0, phi2 = 1'b0, en = 1'bx;
  real  vin = 0.0;
  logic [6:0] dout;
  logic oor, dvalid, fastchg;

  sulpipe_model dut (.phi1, .phi2, .en, .vin, .dout, .oor, .dvalid, .fastchg);

  int failures = 0;
  int n_ramp_checks = 0, n_oor_beyond = 0, n_x_checks = 0, n_x_low_checks = 0, n_en_falls = 0;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL t=%0.3f ns: %s", $realtime, msg);
  endtask

  // ---------------- the ramps: start period, direction ----------------
  int  r_start[0:3] = '{16, 180, 340, 500};
  bit  r_down [0:3] = '{0, 1, 0, 1};
  // code centre c (-3 .. 130) of the sample taken in period p, or 999 outside the ramps
  function automatic int centre_of(input int p);
    for (int r = 0; r < 4; r++)
      if (p >= r_start[r] && p < r_start[r] + NRAMP)
        return r_down[r] ? 130 - (p - r_start[r]) : -3 + (p - r_start[r]);
    return 999;
  endfunction

  // ---------------- clocks ----------------
  int per = -1;
  initial begin : clocks
    forever begin
      per++;
      phi1 = 1'b1;
      #45 phi1 = 1'b0;
      #5  phi2 = 1'b1;
      #45 phi2 = 1'b0;
      #5;
    end
  end

  // ---------------- input ----------------
  initial begin : stimulus
    int c;
    for (int p = 0; p < NPER; p++) begin
      #(p * T + 1.0 - $realtime);
      c = centre_of(p);
      vin = (c == 999) ? 0.0 : (c - 63.5) * LSB;
    end
  end

  // ---------------- EN: power-up, three sleeps ----------------
  real fall_at[0:2] = '{160 * T + 22.6, 320 * T + 72.4, 480 * T + 47.0};   // PHI1 high, PHI2 high, gap
  real rise_at[0:2] = '{163 * T + 61.0, 320 * T + 98.0, 485 * T + 97.5};   // the second low pulse: 25.6 ns
  initial begin : en_stim
    #1.0 en = 1'b0;
    #(330.0 - $realtime) en = 1'b1;
    for (int k = 0; k < 3; k++) begin
      #(fall_at[k] - $realtime) en = 1'b0;
      #(rise_at[k] - $realtime) en = 1'b1;
    end
  end

  // ---------------- X/Z checks ----------------
  bit armed = 0;             // from the first PHI1 rise after EN rises until EN falls
  always @(negedge en) begin
    armed = 0;
    n_en_falls++;
    #0.001;
    n_x_low_checks++;
    if (((^{dvalid, fastchg}) === 1'bx)) fail($sformatf("dvalid=%b fastchg=%b just after EN fell", dvalid, fastchg));
  end

  task automatic x_check(input string at_edge);
    #0.001;
    if (en === 1'b1 && armed) begin
      n_x_checks++;
      if (((^{dout, oor, dvalid, fastchg}) === 1'bx))
        fail($sformatf("X/Z at %s: dout=%b oor=%b dvalid=%b fastchg=%b", at_edge, dout, oor, dvalid, fastchg));
    end else if (en === 1'b0) begin
      n_x_low_checks++;
      if (((^{dvalid, fastchg}) === 1'bx))
        fail($sformatf("X/Z at %s with EN low: dvalid=%b fastchg=%b", at_edge, dvalid, fastchg));
    end
  endtask

  always @(posedge phi1) begin
    if (en === 1'b1) armed = 1;
    x_check("PHI1 rise");
  end
  always @(negedge phi1) x_check("PHI1 fall");
  always @(posedge phi2) x_check("PHI2 rise");
  always @(negedge phi2) x_check("PHI2 fall");

  // ---------------- ramp checks at 70 ns of each period ----------------
  initial begin : reads
    int c, want;
    for (int p = 0; p < NPER; p++) begin
      #(p * T + 70.0 - $realtime);
      c = centre_of(p - 4);
      if (c != 999) begin
        want = (c < 0) ? 0 : (c > 127) ? 127 : c;
        n_ramp_checks++;
        if (dvalid !== 1'b1) fail($sformatf("period %0d: dvalid=%b on a ramp code", p, dvalid));
        if (dout !== want[6:0]) fail($sformatf("period %0d: centre %0d: dout=%0d want %0d", p, c, dout, want));
        if (oor !== ((dout === 7'd0) || (dout === 7'd127)))
          fail($sformatf("period %0d: dout=%0d but oor=%b", p, dout, oor));
        if (c < 0 || c > 127) begin
          n_oor_beyond++;
          if (oor !== 1'b1) fail($sformatf("period %0d: centre %0d beyond full scale: oor=%b", p, c, oor));
        end
      end
    end
    // the bench must have done its work
    $display("model ramps: %0d codes checked, %0d beyond full scale; X/Z checks %0d with EN high, %0d with EN low; EN falls %0d",
             n_ramp_checks, n_oor_beyond, n_x_checks, n_x_low_checks, n_en_falls);
    if (n_ramp_checks != 4 * NRAMP) fail($sformatf("%0d ramp codes checked, want %0d", n_ramp_checks, 4 * NRAMP));
    if (n_oor_beyond != 4 * 6) fail($sformatf("%0d codes beyond full scale checked, want 24", n_oor_beyond));
    if (n_en_falls != 4) fail($sformatf("%0d EN falls, want 4 (power-up and three sleeps)", n_en_falls));
    if (n_x_checks < 4 * (NPER - 40)) fail($sformatf("only %0d X/Z checks with EN high", n_x_checks));
    if (n_x_low_checks < 20) fail($sformatf("only %0d X/Z checks with EN low", n_x_low_checks));
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog: a run that hangs is a failure, not a silence.
  initial begin
    #((NPER + 10) * T);
    failures++;
    $display("FAIL watchdog: bench did not finish");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
