// ctrl_fuse: bench-side wrapper that runs alnorm_ctrl in ngspice's d_cosim (Icarus), with one
// input vector and one output vector, and a fuse model. Not part of the IP.
// The fuse is outside the IP: an unblown fuse reads 0; when done rises the bench "blows" the
// fuse with code_out, as the tester would, and from then on trim_in holds that code for ever,
// whatever clk, rst_n and test_en do.
`timescale 1ns / 1ps
module ctrl_fuse (
    // d_cosim maps the SPICE port lists MSB first: [clk rst_n test_en cmp] and
    // [done code_out7 .. code_out0 code7 .. code0]
    input  logic [3:0]  din,   // {clk, rst_n, test_en, cmp}
    output logic [16:0] dout   // {done, code_out[7:0], code[7:0]}
);
  logic [7:0] fuse = 8'h00;
  logic [7:0] code, code_out;
  logic       done;

  always @(posedge done) fuse <= code_out;

  alnorm_ctrl u_ctrl (
      .clk(din[3]), .rst_n(din[2]), .test_en(din[1]), .cmp(din[0]),
      .trim_in(fuse), .code(code), .code_out(code_out), .done(done)
  );

  assign dout = {done, code_out, code};
endmodule
