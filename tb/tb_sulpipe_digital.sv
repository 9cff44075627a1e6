// tb_sulpipe_digital: self-checking bench of sulpipe_digital
`timescale 1ns/1ps
// Testbench of sulpipe_digital (Icarus, iverilog -g2012). Run: tb/run_logic.sh
//
// Clock as the design description (doc/design.md, Timing): period 100 ns, PHI1 high 0..45 ns, PHI2 high 50..95 ns.
// The 13 raw bits come from a behavioural model of the sub-ADCs with the designed decision and hold
// timing: sample n (taken at 44 ns of period n) is decided by stage 1 at 44 ns of n, stage 2 at
// 94 ns of n, stage 3 at 44 ns of n+1, stage 4 at 94 ns of n+1, stage 5 at 44 ns of n+2 and the
// flash at 94 ns of n+2; each latch output is x for 20 ns after its decision (so a capture taken
// too soon after a decision fails) and then holds that decision until its next one.
// While EN is low every latch is forced to FORCED (at once when EN falls, F6).
// A sample is "good" when the analog is awake: taken >= T_WAKE after the last EN rise, with
// T_WAKE = (DVALID_COUNT - 5) * 100 + 44 ns, the earliest sample that the count can flag (the
// count's contract, see the RTL header). Samples taken earlier carry corrupt digits (stage 1
// digit moved), and samples whose decisions meet EN low carry FORCED or corrupt bits.
//
// Sequence of samples (nominal digits; expected codes computed here, independently of the DUT):
//   A  972 samples: every (b1..b5, flash) pattern of thermometer bits, 3^5 x 4, shuffled with a
//      fixed seed; expected = b1*32 + b2*16 + b3*8 + b4*4 + b5*2 + flash.
//   B  ideal-pipeline ramps, vin at code centres from 2 LSB below -FS to 2 LSB above +FS, up and
//      down, once with ideal thresholds and once with stage comparator offsets (+-50 mV, inside
//      the RSD range); expected = clip(floor(64*vin/Vref) + 64, 0, 127), the converter's ideal code.
//   C  all 8192 raw words (bubbles included); expected = sum over stages of (H + L) weights + flash.
//   D  eight EN cycles: EN falls at 8 places (each half of each phase and both gaps) and rises at
//      8 places in the period, one low pulse shorter than a period.
// Checks: the code just after each PHI1 rise m is sample m-4's (so the latency is 4 by edges; the
// number of checks where samples m-3, m-4, m-5 all differ is counted and must be large), DOUT and
// OOR change only at PHI1 rising edges or, cleared to 0 and 1, at once when EN falls,
// OOR = (code is 0 or 127), DVALID rises exactly at the
// DVALID_COUNT-th PHI1 rise after EN and drops at once when EN falls, no code from a sample that is
// not good is ever flagged valid, FASTCHG is 0 whenever EN is 0 and is high from EN rising to the 4th
// PHI1 rise (a 300..400 ns pulse), and no gated clock rises while EN is low.
// The last line printed is "failures = N"; a bench that did not do its checks counts failures.

module tb_sulpipe_digital;

  localparam real T      = 100.0;
  localparam real VREF   = 0.5;
  localparam int  NMAX   = 12000;
  int  K;        // the RTL's DVALID_COUNT, read from the instance
  real T_WAKE;
  localparam logic [12:0] FORCED = 13'b0;

  logic phi1 = 0, phi2 = 0, en = 0;
  logic [12:0] raw = FORCED;
  logic [6:0] dout;
  logic oor, dvalid, fastchg;

  sulpipe_digital dut (.phi1, .phi2, .en, .raw, .dout, .oor, .dvalid, .fastchg);

  // ---------------- sample tables ----------------
  logic [12:0] rawnom [0:NMAX-1];   // nominal raw word of each sample
  logic [12:0] rawbad [0:NMAX-1];   // corrupt word (stage 1 digit moved) for samples not awake
  int          expc   [0:NMAX-1];   // expected code
  bit          good   [0:NMAX-1];   // sample taken while awake (EN high, >= T_WAKE after its rise)

  int failures = 0;
  int n_abc_checks = 0;     // checks of samples in parts A, B, C: each exactly once
  int n_code_checks = 0, n_latency_checks = 0, n_oor_hi = 0, n_oor_lo = 0;
  int n_dvalid_rise_ok = 0, n_fast_pulses = 0, n_en_falls = 0, n_en_rises = 0;
  int nseq = 0;
  int seed = 32'h5eed_2026;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL t=%0.3f ns: %s", $realtime, msg);
  endtask

  // digit -> thermometer bits
  function automatic logic [1:0] hl(input int b);
    return (b == 0) ? 2'b00 : (b == 1) ? 2'b01 : 2'b11;
  endfunction
  function automatic logic [2:0] fbits(input int f);
    return (f == 0) ? 3'b000 : (f == 1) ? 3'b001 : (f == 2) ? 3'b011 : 3'b111;
  endfunction
  function automatic logic [12:0] word(input int b1, b2, b3, b4, b5, f);
    return {hl(b1), hl(b2), hl(b3), hl(b4), hl(b5), fbits(f)};
  endfunction
  function automatic logic [12:0] corrupt(input logic [12:0] w);
    int b1;
    b1 = w[12] + w[11];
    b1 = (b1 + 1) % 3;
    return {hl(b1), w[10:0]};
  endfunction

  task automatic push(input logic [12:0] w, input int code);
    if (nseq >= NMAX) begin
      fail("sample table full");
      return;
    end
    rawnom[nseq] = w;
    rawbad[nseq] = corrupt(w);
    expc[nseq]   = code;
    nseq++;
  endtask

  // Ideal 1.5-bit pipeline with given stage threshold offsets and an ideal 2-bit flash.
  real os[1:5];   // stage threshold offsets used by push_vin
  task automatic push_vin(input real vin);
    real r, c;
    int  b[1:5], f, code, k;
    r = vin;
    for (k = 1; k <= 5; k++) begin
      b[k] = ((r > VREF / 4 + os[k]) ? 1 : 0) + ((r > -VREF / 4 + os[k]) ? 1 : 0);
      r = 2.0 * r - (b[k] - 1) * VREF;
    end
    f = ((r > VREF / 2) ? 1 : 0) + ((r > 0.0) ? 1 : 0) + ((r > -VREF / 2) ? 1 : 0);
    c = $floor(64.0 * vin / VREF) + 64.0;
    code = (c < 0.0) ? 0 : (c > 127.0) ? 127 : $rtoi(c);
    push(word(b[1], b[2], b[3], b[4], b[5], f), code);
  endtask

  task automatic push_random(input int count);
    int i, b1, b2, b3, b4, b5, f;
    for (i = 0; i < count; i++) begin
      b1 = $unsigned($random(seed)) % 3; b2 = $unsigned($random(seed)) % 3;
      b3 = $unsigned($random(seed)) % 3; b4 = $unsigned($random(seed)) % 3;
      b5 = $unsigned($random(seed)) % 3; f  = $unsigned($random(seed)) % 4;
      push(word(b1, b2, b3, b4, b5, f), b1*32 + b2*16 + b3*8 + b4*4 + b5*2 + f);
    end
  endtask

  int S_A, S_B, S_C, S_D;

  initial begin : build_sequence
    int i, j, tmp, b1, b2, b3, b4, b5, f;
    int idx[0:971];
    real lsb;
    K = dut.DVALID_COUNT;
    T_WAKE = (K - 5) * T + 44.0;
    lsb = VREF / 64.0;
    push_random(20);
    // A: every digit pattern, shuffled
    S_A = nseq;
    for (i = 0; i < 972; i++) idx[i] = i;
    for (i = 971; i > 0; i--) begin
      j = $unsigned($random(seed)) % (i + 1);
      tmp = idx[i]; idx[i] = idx[j]; idx[j] = tmp;
    end
    for (i = 0; i < 972; i++) begin
      tmp = idx[i];
      f  = tmp % 4; tmp = tmp / 4;
      b5 = tmp % 3; tmp = tmp / 3;
      b4 = tmp % 3; tmp = tmp / 3;
      b3 = tmp % 3; tmp = tmp / 3;
      b2 = tmp % 3; tmp = tmp / 3;
      b1 = tmp % 3;
      push(word(b1, b2, b3, b4, b5, f), b1*32 + b2*16 + b3*8 + b4*4 + b5*2 + f);
    end
    // B: ramps through the ideal pipeline
    S_B = nseq;
    for (i = 1; i <= 5; i++) os[i] = 0.0;
    for (i = -2; i <= 129; i++) push_vin((i - 64 + 0.5) * lsb);
    for (i = 129; i >= -2; i--) push_vin((i - 64 + 0.5) * lsb);
    os[1] = 0.050; os[2] = -0.050; os[3] = 0.045; os[4] = -0.040; os[5] = 0.030;
    for (i = -2; i <= 129; i++) push_vin((i - 64 + 0.5) * lsb);
    for (i = 129; i >= -2; i--) push_vin((i - 64 + 0.5) * lsb);
    // C: every raw word
    S_C = nseq;
    for (i = 0; i < 8192; i++) begin
      tmp = 0;
      for (j = 0; j < 5; j++)
        tmp += (((i >> (12 - 2*j)) & 1) + ((i >> (11 - 2*j)) & 1)) << (5 - j);
      tmp += ((i >> 2) & 1) + ((i >> 1) & 1) + (i & 1);
      push(i[12:0], tmp);
    end
    push_random(6);
    // D: EN cycles
    S_D = nseq;
    push_random(NMAX - nseq);
  end

  // ---------------- clocks ----------------
  int per = -1;
  initial begin : clocks
    forever begin
      per++;
      phi1 = 1;
      #45 phi1 = 0;
      #5  phi2 = 1;
      #45 phi2 = 0;
      #5;
    end
  end

  // ---------------- EN history ----------------
  real t_rise = -1.0e9, t_fall = -1.0e9;
  int  edges_since_rise = 0;     // PHI1 rising edges since EN last rose
  always @(posedge en) begin
    t_rise = $realtime;
    edges_since_rise = 0;
    n_en_rises++;
  end
  always @(negedge en) begin
    t_fall = $realtime;
    raw = FORCED;                // every SR latch forced while EN is low
    n_en_falls++;
    #0.001;
    if (dvalid !== 1'b0) fail("dvalid not low at once after EN fell");
    if (fastchg !== 1'b0) fail("fastchg not low at once after EN fell");
    if (dout !== 7'd0 || oor !== 1'b1) fail($sformatf("dout=%b oor=%b just after EN fell, want 0 and 1", dout, oor));
  end
  always @(posedge phi1) edges_since_rise++;

  // ---------------- sub-ADC model: decisions at 44 ns and 94 ns, held a period ----------------
  function automatic logic [12:0] word_of(input int s, input real t_dec);
    // word this sample's latches take at a decision at t_dec
    if (s < 0 || s >= NMAX) return FORCED;
    if (!en) return FORCED;
    if (good[s] && t_rise < (s * T + 44.0)) return rawnom[s];
    return rawbad[s];
  endfunction

  // Each latch output is unknown (x) from its decision for T_RES (comparator regeneration and
  // the latch's own delay, taken long), then holds the decision until the next one.
  localparam real T_RES = 20.0;
  initial begin : subadc
    int  m;
    real tm;
    logic [12:0] w;
    for (int s = 0; s < NMAX; s++) good[s] = 0;
    #0.002;
    for (m = 0; m < NMAX; m++) begin
      #(m * T + 44.0 - $realtime);
      tm = $realtime;
      // stage-1 decision of sample m: is it taken while the analog is awake?
      good[m] = en && (tm - t_rise >= T_WAKE);
      if (en) begin raw[12:11] = 'x; raw[8:7] = 'x; raw[4:3] = 'x; end
      #(T_RES);
      w = word_of(m, tm);     raw[12:11] = w[12:11];   // stage 1, sample m
      w = word_of(m - 1, tm); raw[8:7]   = w[8:7];     // stage 3, sample m-1
      w = word_of(m - 2, tm); raw[4:3]   = w[4:3];     // stage 5, sample m-2
      #(m * T + 94.0 - $realtime);
      tm = $realtime;
      if (en) begin raw[10:9] = 'x; raw[6:5] = 'x; raw[2:0] = 'x; end
      #(T_RES);
      w = word_of(m, tm);     raw[10:9]  = w[10:9];    // stage 2, sample m
      w = word_of(m - 1, tm); raw[6:5]   = w[6:5];     // stage 4, sample m-1
      w = word_of(m - 2, tm); raw[2:0]   = w[2:0];     // flash, sample m-2
    end
  end

  // A sample is clean if good and EN stayed high from its sampling instant to the check.
  function automatic bit clean(input int s);
    if (s < 0 || s >= NMAX) return 0;
    return good[s] && (t_fall < s * T + 44.0);
  endfunction

  // ---------------- EN stimulus ----------------
  real fo[0:7] = '{11.0, 33.5, 47.0, 61.5, 83.0, 97.0, 22.6, 72.4};  // fall offsets in the period
  int  np[0:7] = '{3, 5, 2, 0, 4, 6, 3, 1};                          // periods later for the rise
  real ro[0:7] = '{2.5, 17.0, 44.5, 91.5, 47.5, 61.0, 83.0, 97.5};   // rise offsets in the period
  bit  done_all = 0;

  initial begin : en_stim
    int c, p;
    #20.0 en = 1;                                // first wake, 20 ns into period 0
    wait (per == S_D);
    for (c = 0; c < 8; c++) begin
      p = per + 1;
      #(p * T + fo[c] - $realtime) en = 0;
      if ((p + np[c]) * T + ro[c] <= $realtime) fail("EN stimulus: rise before fall");
      #((p + np[c]) * T + ro[c] - $realtime) en = 1;
      #((K + 8) * T);
    end
    #(2 * T);
    done_all = 1;
  end

  // ---------------- checks at each PHI1 rising edge ----------------
  int m_chk;
  always @(posedge phi1) begin
    #0.25;
    m_chk = per;
    // DVALID exactly at the K-th edge after EN rose, and FASTCHG until the 4th.
    if (dvalid !== (en && edges_since_rise >= K))
      fail($sformatf("dvalid=%b at edge %0d after EN (want rise at %0d)", dvalid, edges_since_rise, K));
    else if (en && edges_since_rise == K) n_dvalid_rise_ok++;
    if (fastchg !== (en && edges_since_rise < 4))
      fail($sformatf("fastchg=%b at edge %0d after EN", fastchg, edges_since_rise));
    // code of sample m-4 just after the PHI1 rise starting period m
    if (dvalid === 1'b1) begin : code_check
      int s;
      s = m_chk - 4;
      if (!clean(s)) fail($sformatf("corrupt sample %0d flagged valid", s));
      else begin
        n_code_checks++;
        if (s >= S_A && s < S_C + 8192) n_abc_checks++;
        if (dout !== expc[s][6:0])
          fail($sformatf("sample %0d: dout=%0d want %0d (sample m-3 %0d, m-5 %0d)",
                         s, dout, expc[s], expc[s+1], expc[s-1]));
        if (oor !== ((expc[s] == 0) || (expc[s] == 127)))
          fail($sformatf("sample %0d code %0d: oor=%b", s, expc[s], oor));
        if (oor === 1'b1 && dout == 127) n_oor_hi++;
        if (oor === 1'b1 && dout == 0)   n_oor_lo++;
        if (expc[s] != expc[s+1] && expc[s] != expc[s-1] && clean(s - 1)) n_latency_checks++;
      end
    end
  end

  // DOUT, OOR and DVALID's rise change only at PHI1 rising edges (times that are multiples of T).
  function automatic bit on_phi1_edge();
    real ph;
    ph = $realtime - T * $floor($realtime / T);
    return (ph < 0.0005) || (ph > T - 0.0005);
  endfunction
  // EN low clears DOUT to 0 with OOR 1 at once, off the edges: the one other change allowed.
  always @(dout or oor)
    if ($realtime > 0 && !on_phi1_edge() && !(en === 1'b0 && dout === 7'd0 && oor === 1'b1))
      fail("dout/oor changed off a PHI1 rise");
  always @(posedge dvalid) if (!on_phi1_edge()) fail("dvalid rose off a PHI1 rise");

  // FASTCHG: 0 whenever EN is 0; a 300..400 ns pulse from EN rising.
  real t_fast_rise;
  always @(en or fastchg) begin
    #0.001;
    if (en === 1'b0 && fastchg !== 1'b0) fail("fastchg high with en low");
  end
  always @(posedge fastchg) begin
    t_fast_rise = $realtime;
    if ($realtime - t_rise > 0.001) fail("fastchg did not rise with EN");
  end
  always @(negedge fastchg) begin
    if (en) begin
      if (($realtime - t_fast_rise) <= 300.0 || ($realtime - t_fast_rise) > 400.0)
        fail($sformatf("fastchg pulse %0.3f ns", $realtime - t_fast_rise));
      else n_fast_pulses++;
    end
  end

  // Clocks gated in sleep: no gated clock edge while EN (or its synchronised copy) is low.
  always @(posedge dut.gclk1) if (dut.gclk1 === 1'b1 && !en) fail("gated PHI1 rose while EN low");
  always @(posedge dut.gclk2) if (dut.gclk2 === 1'b1 && !en) fail("gated PHI2 rose while EN low");

  // ---------------- end ----------------
  initial begin : finish
    wait (done_all);
    $display("sample table: %0d samples (A from %0d, B from %0d, C from %0d, D from %0d); DVALID_COUNT = %0d, T_WAKE = %0.1f ns",
             nseq, S_A, S_B, S_C, S_D, K, T_WAKE);
    $display("parts A-C: %0d of %0d samples checked", n_abc_checks, S_C + 8192 - S_A);
    $display("code checks %0d, latency-discriminating %0d, oor at 127: %0d, at 0: %0d",
             n_code_checks, n_latency_checks, n_oor_hi, n_oor_lo);
    $display("EN rises %0d, falls %0d, fastchg pulses ok %0d, dvalid rises at edge %0d: %0d",
             n_en_rises, n_en_falls, n_fast_pulses, K, n_dvalid_rise_ok);
    // the bench must have done its work
    if (n_abc_checks != 972 + 528 + 8192 || S_C + 8192 - S_A != 972 + 528 + 8192)
      fail($sformatf("parts A-C: %0d of %0d samples checked", n_abc_checks, S_C + 8192 - S_A));
    if (n_latency_checks < 1000) fail("too few latency-discriminating checks");
    if (n_oor_hi < 4 || n_oor_lo < 4) fail("OOR not seen at both ends");
    if (n_en_rises != 9 || n_en_falls != 8) fail("EN stimulus incomplete");
    if (n_fast_pulses != 9) fail("fastchg pulses not all measured");
    if (n_dvalid_rise_ok != 9) fail("dvalid rise not seen after every EN rise");
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog: a run that hangs is a failure, not a silence.
  initial begin
    #((NMAX - 10) * T);
    failures++;
    $display("FAIL watchdog: bench did not finish");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
