// sulpipe_cosim: d_cosim wrapper of sulpipe_digital
`timescale 1ns/1ps
// d_cosim bench wrapper of sulpipe_digital (design review F4): one input vector and one output
// vector, so that no simulator back end can reorder the clocks, EN or the raw bits.
// ngspice's d_cosim (ivlng) maps a vector MSB first: the first node of the instance's input list is
// din[15], the first of its output list is dout[9] (checked by tests/cosim_patterns.sp).
//   din  = {en, phi2, phi1, raw[12:0]}     raw = S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0
//   dout = {fastchg, dvalid, oor, code[6:0]}
module sulpipe_cosim (
  input  logic [15:0] din,
  output logic [9:0]  dout
);
  sulpipe_digital u_dig (
    .phi1    (din[13]),
    .phi2    (din[14]),
    .en      (din[15]),
    .raw     (din[12:0]),
    .dout    (dout[6:0]),
    .oor     (dout[7]),
    .dvalid  (dout[8]),
    .fastchg (dout[9])
  );
endmodule
