// tia_harness.svh: what the model's benches (search_tb.sv, yield_tb.sv) share: alnorm_ctrl around
// the real-number model, the tester's 100 uA and reference, and its 1 MHz clock. Included inside
// the bench's module; compiled with -I benches/model.
  localparam real I_TEST = 100e-6;  // A, the tester's sink in test mode
  localparam int MAX_CLOCKS = 100;  // a search without done by then is a failure

  real iin = 0.0, vcm = 1.0, vref = 2.0, temp = 27.0, vdda = 3.3;
  logic clk = 1'b0, rst_n = 1'b1, test = 1'b0, range = 1'b0;
  logic [7:0] trim_in = 8'h00;
  logic [7:0] code, code_out;
  logic done, cmp;
  real vout;

  // no read mode and no power-down here: the search and the chords only
  alnorm_ctrl ctrl (.clk(clk), .rst_n(rst_n), .test_en(test), .read_en(1'b0), .cmp(cmp),
                    .trim_in(trim_in), .code(code), .code_out(code_out), .done(done));
  alnorm_tia_model tia (.iin_a(iin), .vcm_v(vcm), .vref_v(vref), .temp_c(temp), .vdda_v(vdda),
                        .code(code), .test(test), .range(range), .pd(1'b0), .vout_v(vout),
                        .cmp(cmp));

  // tester's clock, 1 MHz
  always #500 clk = ~clk;
