// sulpipe_model_run: harness of the model for its Python runner
`timescale 1ns/1ps
// Harness of the model for python/sulpipe/model_run.py: clocks as the converter's (period 100 ns, PHI1 high
// 0..45 ns, PHI2 high 50..95 ns; sulpipe design description, section Timing), EN rising at +en_rise=NS ns,
// the differential input of period p (line p of +vin=FILE, one value a line, V) set 1 ns into period p, and
// the outputs read at 70 ns of period p, written to +out=FILE as "p dout oor dvalid fastchg" with DOUT in
// binary (so that an X or Z shows). +n=N periods are run; the last line is "end N". EN is unknown at t = 0
// and low from 0.1 ns, so that its fall clears the logic as at power-up.
module sulpipe_model_run;
  logic phi1 = 1'b0, phi2 = 1'b0, en = 1'bx;   // EN unknown at t = 0, driven low at 0.1 ns (power-up)
  real  vin = 0.0;
  logic [6:0] dout;
  logic oor, dvalid, fastchg;

  sulpipe_model dut (.phi1, .phi2, .en, .vin, .dout, .oor, .dvalid, .fastchg);

  string fvin, fout;
  int    nper, fd_in, fd_out, p;
  real   t_en, v;
  real   vtab[];

  initial begin
    if (!$value$plusargs("vin=%s", fvin)) $fatal(1, "sulpipe_model_run: no +vin=FILE");
    if (!$value$plusargs("out=%s", fout)) $fatal(1, "sulpipe_model_run: no +out=FILE");
    if (!$value$plusargs("n=%d", nper) || nper < 1) $fatal(1, "sulpipe_model_run: no +n=N (N >= 1)");
    if (!$value$plusargs("en_rise=%f", t_en)) $fatal(1, "sulpipe_model_run: no +en_rise=NS");
    vtab = new[nper];
    fd_in = $fopen(fvin, "r");
    if (fd_in == 0) $fatal(1, "sulpipe_model_run: cannot open %s", fvin);
    for (p = 0; p < nper; p++)
      if ($fscanf(fd_in, "%f", v) != 1) $fatal(1, "sulpipe_model_run: %s: value %0d missing", fvin, p);
      else vtab[p] = v;
    $fclose(fd_in);
    fd_out = $fopen(fout, "w");
    if (fd_out == 0) $fatal(1, "sulpipe_model_run: cannot write %s", fout);
  end

  initial begin : clocks
    forever begin
      phi1 = 1'b1;
      #45 phi1 = 1'b0;
      #5  phi2 = 1'b1;
      #45 phi2 = 1'b0;
      #5;
    end
  end

  initial begin : enable
    #0.1 en = 1'b0;
    #0.15;                                 // after the set-up block above has read t_en
    if (t_en < 0.25) $fatal(1, "sulpipe_model_run: +en_rise must be >= 0.25 ns");
    #(t_en - 0.25) en = 1'b1;
  end

  initial begin : stimulus_and_read
    int q;
    #0.5;                                  // after the set-up block above
    for (q = 0; q < nper; q++) begin
      #(q * 100.0 + 1.0 - $realtime) vin = vtab[q];
      #(q * 100.0 + 70.0 - $realtime);
      $fdisplay(fd_out, "%0d %b %b %b %b", q, dout, oor, dvalid, fastchg);
    end
    $fdisplay(fd_out, "end %0d", nper);
    $fclose(fd_out);
    $finish(0);
  end
endmodule
