// sulpipe_digital: RSD correction, out-of-range flag and wake sequencer
`timescale 1ns/1ps
// sulpipe_digital: RSD alignment and correction, out-of-range flag and wake sequencer of the
// sulpipe 7-bit pipelined ADC (sulpipe design description, doc/design.md; design review F3, F5, F7, F8 in doc/design_review.rst).
//
// Timing (period 100 ns, PHI1 high 0..45 ns, PHI2 high 50..95 ns). Sample n is taken at P1E falling,
// ~44 ns into period n. Its decisions, each held by an SR latch for a whole period:
//   stage 1 ~44 ns of n, stage 2 ~94 ns of n, stage 3 ~44 ns of n+1, stage 4 ~94 ns of n+1,
//   stage 5 ~44 ns of n+2, flash ~94 ns of n+2.
// Odd stages are registered on PHI1 rising, even stages and the flash on PHI2 rising, each >= 50 ns
// after its decision and ~44 ns before the next one:
//   S1(n) PHI1 rise starting n+1, S2(n) PHI2 rise in n+1, S3(n) PHI1 n+2, S4(n) PHI2 n+2,
//   S5(n) PHI1 n+3, F(n) PHI2 n+3, and DOUT(n) is registered at the PHI1 rise starting n+4.
// The correction is done on the way: each capture shifts the partial sum left and adds its digit,
// acc_k = 2*acc_(k-1) + b_k, so that DOUT = b1*32 + b2*16 + b3*8 + b4*4 + b5*2 + flash.
// Every register in the pipe takes its data from the other phase's registers (or from the raw
// bits), so there is no same-edge register-to-register path.
//
// Sleep (F5): while EN is low the pipeline's clocks are stopped by two latch-based clock gates
// (a latch transparent while its phase is low, ANDed with the phase: the standard integrated
// clock-gate cell, glitch-free because the enable only changes while the phase is low).
// Only the EN synchroniser, two flops on raw PHI1, keeps clocking. The synchroniser is a reset
// synchroniser: EN low clears both flops at once, EN high is shifted in on PHI1, so that even an
// EN-low pulse shorter than a period restarts the whole wake sequence.
// The sequencer's flops and the pipe's (async clear by EN) never see EN rise next to a gated PHI1 or
// PHI2 edge: a gated edge needs en_s2 high through the whole low phase before it, hence EN high since
// then. EN low clears the pipe and DOUT at once (DOUT 0, OOR 1), so no output is unknown after power-up.
//
// Wake (F7, F8): edge k below is the k-th PHI1 rising edge after EN rises. The synchroniser
// output rises at edge 2; the gated PHI1 first rises at edge 3 (gated PHI2 from the PHI2 rise
// that follows edge 2).
//   FASTCHG = en & !done; done is cleared asynchronously while en is low and set at edge 4,
//   so FASTCHG is a pulse of 3 to 4 periods from EN rising, and 0 whenever en is 0.
//   DVALID is cleared asynchronously (directly) by en low and set at edge DVALID_COUNT.
//   The DOUT registered at edge k is the sample taken ~44 ns into the period that started at
//   edge k-4, that is (k-5)*100+44 to (k-4)*100+44 ns after EN rose. The first sample whose six
//   captures all ran on the gated clocks comes out at edge 6, so DVALID_COUNT must be >= 6
//   (checked at elaboration); any larger count only moves the first valid sample later.
//   Set it from the slowest corner's measured wake-up t_w (time after EN from which samples are
//   good): DVALID_COUNT >= 5 + ceil((t_w - 44 ns) / 100 ns).
//   DVALID_COUNT = 14 (~1.4 us, the wake budget of the design description): first flagged sample >= 944 ns after EN.

module sulpipe_digital (
  input  logic        phi1,
  input  logic        phi2,
  input  logic        en,
  input  logic [12:0] raw,     // S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0
  output logic [6:0]  dout,    // offset binary, 0 = -FS, 127 = +FS
  output logic        oor,
  output logic        dvalid,
  output logic        fastchg
);

  localparam int DVALID_COUNT = 14;             // PHI1 rising edges after EN (set from the slowest corner's wake, F8)
  localparam int FASTCHG_EDGE = 4;              // done set at this PHI1 rising edge after EN (F7)
  localparam int SYNC_EDGES   = 2;              // edges spent in the synchroniser
  localparam int WCNT_MAX     = DVALID_COUNT - SYNC_EDGES - 1;  // wcnt before the DVALID edge
  localparam int WCNT_W       = $clog2(WCNT_MAX + 1);

  // Elaboration check: a smaller count would flag a code still holding pre-wake captures.
  if (DVALID_COUNT < 6) begin : g_bad_count
    $error("sulpipe_digital: DVALID_COUNT must be >= 6");
  end

  // ---------------- stage digits: b = H + L (0..2), flash = F2 + F1 + F0 (0..3) ----------------
  logic [1:0] b1, b2, b3, b4, b5, fl;
  assign b1 = {1'b0, raw[12]} + {1'b0, raw[11]};
  assign b2 = {1'b0, raw[10]} + {1'b0, raw[9]};
  assign b3 = {1'b0, raw[8]}  + {1'b0, raw[7]};
  assign b4 = {1'b0, raw[6]}  + {1'b0, raw[5]};
  assign b5 = {1'b0, raw[4]}  + {1'b0, raw[3]};
  assign fl = {1'b0, raw[2]}  + {1'b0, raw[1]} + {1'b0, raw[0]};

  // ---------------- EN reset synchroniser on raw PHI1 (never gated) ----------------
  logic en_s1, en_s2;
  always_ff @(posedge phi1 or negedge en) begin
    if (!en) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
    end
  end

  // ---------------- latch-based clock gates (intended latches: exactly these two) ----------------
  logic en_g1, en_g2, gclk1, gclk2;
  always_latch begin
    if (!phi1) en_g1 = en_s2;    // transparent while PHI1 is low
  end
  always_latch begin
    if (!phi2) en_g2 = en_s2;    // transparent while PHI2 is low
  end
  assign gclk1 = phi1 & en_g1;
  assign gclk2 = phi2 & en_g2;

  // ---------------- RSD alignment and correction pipeline ----------------
  logic [1:0] acc1;   // b1                       PHI1, start of n+1
  logic [2:0] acc2;   // 2*acc1 + b2 (0..6)       PHI2, n+1
  logic [3:0] acc3;   // 2*acc2 + b3 (0..14)      PHI1, n+2
  logic [4:0] acc4;   // 2*acc3 + b4 (0..30)      PHI2, n+2
  logic [5:0] acc5;   // 2*acc4 + b5 (0..62)      PHI1, n+3
  logic [6:0] acc6;   // 2*acc5 + flash (0..127)  PHI2, n+3

  // EN low clears the pipe and DOUT at once (DOUT 0 with OOR 1, so OOR = (DOUT is 0 or 127) holds
  // throughout): no register of the pipe is ever unknown after power-up with EN low.
  always_ff @(posedge gclk1 or negedge en) begin
    if (!en) begin
      acc1 <= '0;
      acc3 <= '0;
      acc5 <= '0;
      dout <= '0;
      oor  <= 1'b1;
    end else begin
      acc1 <= b1;
      acc3 <= {acc2, 1'b0} + {2'b00, b3};
      acc5 <= {acc4, 1'b0} + {4'b0000, b5};
      dout <= acc6;                                 // DOUT(n) at the PHI1 rise starting n+4
      // 127 is reached only with every b_k = 2 and flash = 3, and 0 only with every digit 0,
      // so "every stage and the flash saturate the same way" is exactly acc6 at an end code.
      oor  <= (acc6 == 7'd127) || (acc6 == 7'd0);
    end
  end

  always_ff @(posedge gclk2 or negedge en) begin
    if (!en) begin
      acc2 <= '0;
      acc4 <= '0;
      acc6 <= '0;
    end else begin
      acc2 <= {acc1, 1'b0} + {1'b0, b2};
      acc4 <= {acc3, 1'b0} + {3'b000, b4};
      acc6 <= {acc5, 1'b0} + {5'b00000, fl};
    end
  end

  // ---------------- wake sequencer ----------------
  // wcnt counts gated PHI1 edges (edge 3 onward) and saturates; before edge k it holds k-3.
  logic [WCNT_W-1:0] wcnt;
  logic              done;

  always_ff @(posedge gclk1 or negedge en) begin
    if (!en) begin
      wcnt   <= '0;
      done   <= 1'b0;
      dvalid <= 1'b0;
    end else begin
      if (wcnt != WCNT_W'(WCNT_MAX)) wcnt <= wcnt + 1'b1;
      if (wcnt == WCNT_W'(FASTCHG_EDGE - SYNC_EDGES - 1)) done   <= 1'b1;
      if (wcnt == WCNT_W'(WCNT_MAX))                      dvalid <= 1'b1;
    end
  end

  assign fastchg = en & ~done;

endmodule
