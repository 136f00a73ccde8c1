// ctrl_fuse: bench-side wrapper that runs alnorm_ctrl in ngspice's d_cosim (Icarus), with one
// input vector and one output vector, and a fuse model. Not part of the IP.
// The fuse is outside the IP: an unblown fuse reads 0; when done rises the bench "blows" the
// fuse with code_out, as the tester would, and from then on the fuse holds that code for ever,
// whatever clk, rst_n and test_en do. misread7 and misread0 make the fuse read bit 7 or bit 0
// the wrong way (a blown bit that reads open, or an unblown one that reads blown): the verify
// bench's faulty parts. The other benches hold them low.
`timescale 1ns / 1ps
module ctrl_fuse (
    // d_cosim maps the SPICE port lists MSB first: [clk rst_n test_en read_en cmp misread7
    // misread0] and [done code_out7 .. code_out0 code7 .. code0]
    input  logic [6:0]  din,   // {clk, rst_n, test_en, read_en, cmp, misread7, misread0}
    output logic [16:0] dout   // {done, code_out[7:0], code[7:0]}
);
  logic [7:0] fuse = 8'h00;
  logic [7:0] trim_in, code, code_out;
  logic       done;

  always @(posedge done) fuse <= code_out;
  assign trim_in = fuse ^ {din[1], 6'b00_0000, din[0]};

  alnorm_ctrl u_ctrl (
      .clk(din[6]), .rst_n(din[5]), .test_en(din[4]), .read_en(din[3]), .cmp(din[2]),
      .trim_in(trim_in), .code(code), .code_out(code_out), .done(done)
  );

  assign dout = {done, code_out, code};
endmodule
