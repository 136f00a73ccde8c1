// alnorm_ctrl: test-mode trim logic of the Alnorm TIA (VDDD, 1.2 V).
//
// Normal mode (test_en = 0): code = trim_in, through gates only. No clock and no reset act on
// this path, so the field's static clock and power-on reset leave the fused code in force.
//
// Test mode (test_en = 1): after WAIT_CYCLES clocks (comparator enable and bias settling), an
// 8-step binary search, MSB first. Per bit k: set bit k (SET); the TIA and comparator settle for
// one clock; the asynchronous cmp goes through a two-flop synchroniser and the search reads
// only its second flop, two clocks after the trial: keep bit k if cmp = 1 (VOUT > VREF, the
// resistance still above 10 kOhm), else clear it. After bit 0, done rises and code_out holds the
// code to be read and fused. Three clocks a bit: the trial is set at edge E0, cmp_meta samples the
// settled comparator at E1, cmp_sync holds it at E2, and E3 decides bit k and sets the trial of bit
// k-1. 8 + 24 clocks, 32 us at the 1 MHz tester clock.
//
// Read mode (test_en = 1 and read_en = 1): the fused code (trim_in) drives the matrix and code_out,
// so the tester reads back what it blew and verifies the part on the comparator (enabled by TEST at
// the analog top). No search runs: read_en high, like test_en low, holds the search at its start
// (done and the search register kept), so entering read mode mid-search leaves done low, and
// leaving it starts a whole fresh search with code_out known throughout.
`timescale 1ns / 1ps
module alnorm_ctrl #(
    parameter int WAIT_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       test_en,   // tester's TEST, synchronous to clk while testing
    input  logic       read_en,   // tester's READ, with test_en: fused code on matrix and code_out
    input  logic       cmp,       // comparator via ls_dn, asynchronous to clk
    input  logic [7:0] trim_in,   // fused code, static in the field
    output logic [7:0] code,      // D7..D0 to the level shifters and the matrix
    output logic [7:0] code_out,  // the search result to fuse; in read mode, the fused code
    output logic       done
);
  typedef enum logic [1:0] {IDLE, SETTLE, SYNC, DECIDE} state_t;

  state_t     state;
  logic [3:0] wait_cnt;
  logic [2:0] bit_k;
  logic [7:0] sar;
  logic       cmp_meta, cmp_sync;
  logic       search_en;  // test mode, not read mode: the search may run

  assign search_en = test_en && !read_en;

  // Two-flop synchroniser: the search never reads cmp_meta.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      wait_cnt <= '0;
      bit_k    <= 3'd7;
      sar      <= '0;
      done     <= 1'b0;
    end else if (!search_en) begin
      // leaving test mode, or entering read mode, ends a search; the result stays on code_out
      state    <= IDLE;
      wait_cnt <= '0;
      bit_k    <= 3'd7;
    end else begin
      case (state)
        IDLE: begin
          if (!done) begin
            if (wait_cnt == 4'(WAIT_CYCLES - 1)) begin
              state <= SETTLE;
              bit_k <= 3'd7;
              sar   <= 8'b1000_0000;  // trial of bit 7: the resistance one MSB weight lower
            end else begin
              wait_cnt <= wait_cnt + 4'd1;
            end
          end
        end
        SETTLE: state <= SYNC;    // cmp_meta samples the settled comparator at this edge
        SYNC:   state <= DECIDE;  // cmp_sync takes it at this edge
        DECIDE: begin
          sar[bit_k] <= cmp_sync;  // keep the bit while R is still above 10 kOhm
          if (bit_k == 3'd0) begin
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            sar[bit_k - 3'd1] <= 1'b1;  // trial of the next bit
            bit_k <= bit_k - 3'd1;
            state <= SETTLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

  // gates only from trim_in to code: combinational in normal and in read mode
  assign code_out = (test_en && read_en) ? trim_in : sar;
  assign code     = search_en ? sar : trim_in;
endmodule
