// logic_tb: alnorm_ctrl around the TIA model, with the tester's faults and the reset test, and read
// mode: read-back of the fused word, the tester's verify in both ranges, read mode entered and left
// mid-search
`timescale 1ns / 1ps
module logic_tb;
  localparam real I_TEST = 100e-6;
  localparam real VCM = 1.0;
  localparam real VREF = 2.0;
  localparam real VDDA = 3.3;
  localparam int HALF_NS = 500;
  localparam int CLOCK_LIMIT = 64;
  localparam int STOP_CLOCKS = 200;
  localparam longint WATCHDOG_CLOCKS = 100_000;
  // verify in read mode: VREF at VCM + the range's target -/+ 15 mV (1.0 V: +-1.5 %; 0.25 V: +-6 %)
  localparam real VERIFY_TARGET1_V = 1.0;
  localparam real VERIFY_TARGET2_V = 0.25;
  localparam real VERIFY_HALF_V = 15e-3;
  localparam int VERIFY_CLOCKS = 3;  // the pole (10 ns) and the comparator (80 ns) settle in one

  typedef enum {CMP_MODEL, CMP_LOW, CMP_HIGH, CMP_UNKNOWN} cmp_source_t;

  logic clk = 1'b0;
  logic rst_n;
  logic test_en = 1'b0;
  logic read_en = 1'b0;
  logic range = 1'b0;
  logic [7:0] trim_in = 8'hA5;
  logic [7:0] code, code_out;
  logic done;
  logic cmp_model, cmp;
  cmp_source_t cmp_source = CMP_UNKNOWN;
  bit clk_run = 1'b0;
  real iin_a = 0.0, temp_c = 27.0, vcm_v = VCM, vref_v = VREF, vdda_v = VDDA;
  real vout_v;

  alnorm_ctrl dut (
      .clk(clk), .rst_n(rst_n), .test_en(test_en), .read_en(read_en), .cmp(cmp),
      .trim_in(trim_in), .code(code), .code_out(code_out), .done(done));

  // the logic has no PD: the model stays powered
  alnorm_tia_model tia (
      .iin_a(iin_a), .vcm_v(vcm_v), .vref_v(vref_v), .temp_c(temp_c), .vdda_v(vdda_v),
      .code(code), .test(test_en), .range(range), .pd(1'b0), .vout_v(vout_v), .cmp(cmp_model));

  // comparator as the logic sees it: the model's, or a tester fault
  assign cmp = cmp_source == CMP_MODEL ? cmp_model :
               cmp_source == CMP_LOW   ? 1'b0 :
               cmp_source == CMP_HIGH  ? 1'b1 : 1'bx;

  // tester's 100 uA reaches IIN through the switch closed only in test mode
  always @(test_en) iin_a = (test_en === 1'b1) ? I_TEST : 0.0;

  // tester clock, 1 MHz; stops at the level it has when clk_run falls
  always #HALF_NS if (clk_run) clk = ~clk;

  // Icarus 13 answers $isunknown of a concatenation wrongly after its first use: test the
  // reduction of a vector instead, whose x or z reads x
  function automatic bit unknown8(input logic [7:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic bit outputs_unknown();
    return (^{code, code_out, done}) === 1'bx;
  endfunction

  int checks = 0, failures = 0;
  int reset_checks = 0, reset_unknowns = 0;
  int searches = 0, saturated = 0, offset_moves = 0;
  int fault_cases = 0, reset_cases = 0;
  int readback_checks = 0, verify_cases = 0, read_cases = 0;
  int search_clocks_max = 0;
  int nonmonotonic = 0;
  real margin_min_uv = 1.0e9;
  bit w4_shown = 1'b0;
  string case_name = "power-up";

  // unknowns on the outputs: after the first reset, any change to x or z is seen here, a reset
  // unknown in the reset test and a failed check elsewhere
  bit watch = 1'b0;
  bit reset_phase = 1'b0;
  always @(code or code_out or done)
    if (watch && outputs_unknown()) begin
      if (reset_phase) begin
        reset_unknowns++;
        $display("logic_tb: reset unknown %s: changed at %0t ns (code %b code_out %b done %b)",
                 case_name, $time, code, code_out, done);
      end else begin
        check(1'b0, $sformatf("output unknown at %0t ns", $time));
      end
    end

  function automatic int search_clocks();
    return dut.WAIT_CYCLES + 3 * 8;
  endfunction

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("logic_tb: miss %s: %s (code %b code_out %b done %b)", case_name, what, code,
               code_out, done);
    end
  endtask

  // Count an unknown output in the reset test; each sample is one check.
  task automatic reset_sample(string when);
    reset_checks++;
    if (outputs_unknown()) begin
      reset_unknowns++;
      $display("logic_tb: reset unknown %s: %s at %0t ns (code %b code_out %b done %b)",
               case_name, when, $time, code, code_out, done);
    end
  endtask

  // Find the largest code whose static VOUT at the test current exceeds the threshold, scanning
  // down from 255 (the first code above is the largest, rising or not below it); 0 if none is.
  // margin_v: the threshold's distance from VOUT at that code and at the code above it.
  real margin_v;
  function automatic int largest_above(real threshold);
    real v, v_above;
    margin_v = 1.0e9;
    for (int c = 255; c >= 0; c--) begin
      v = tia.vout_at(c, I_TEST);
      if (v > threshold) begin
        margin_v = v - threshold;
        if (c < 255 && threshold - v_above < margin_v) margin_v = threshold - v_above;
        return c;
      end
      v_above = v;
    end
    margin_v = threshold - v_above;
    return 0;
  endfunction

  // Name the die as the model sees it, offsets left out when asked.
  function automatic string die_key(bit with_offsets);
    return $sformatf("%.12g %.12g %.12g %.12g %.12g %.12g %.12g %.12g", tia.res_scale_rhigh,
                     tia.res_scale_rsil, with_offsets ? tia.vos_opamp_v : 0.0,
                     with_offsets ? tia.vos_cmp_v : 0.0, temp_c, vdda_v, vcm_v, vref_v);
  endfunction

  // dies scanned so far, with their reference and margin (Icarus has no associative arrays)
  string scanned_key[$];
  int scanned_code[$];
  real scanned_margin[$];

  // Reference of a search: the comparator's threshold, offsets of the die included (each die
  // scanned once), with margin_v as largest_above gives it.
  function automatic int reference();
    string key;
    int code_found;
    key = die_key(1'b1);
    foreach (scanned_key[n])
      if (scanned_key[n] == key) begin
        margin_v = scanned_margin[n];
        return scanned_code[n];
      end
    code_found = largest_above(vref_v + tia.vos_cmp_v);
    scanned_key.push_back(key);
    scanned_code.push_back(code_found);
    scanned_margin.push_back(margin_v);
    return code_found;
  endfunction

  // Plain 10 kOhm crossing: the same die with both offsets taken out.
  function automatic int crossing_10k();
    real vos_opamp, vos_cmp;
    int c;
    vos_opamp = tia.vos_opamp_v;
    vos_cmp = tia.vos_cmp_v;
    tia.vos_opamp_v = 0.0;
    tia.vos_cmp_v = 0.0;
    c = reference();
    tia.vos_opamp_v = vos_opamp;
    tia.vos_cmp_v = vos_cmp;
    return c;
  endfunction

  // Keep the smallest distance of a decisive code from the threshold: a decision closer than the
  // pole settles within a clock would not be the reference's.
  task automatic note_margin();
    void'(reference());
    if (margin_v * 1e6 < margin_min_uv) margin_min_uv = margin_v * 1e6;
  endtask

  // Count the codes of the present die where VOUT rises with the code; the first is kept.
  int first_rise;
  task automatic count_rises();
    real v, v_below;
    first_rise = -1;
    v_below = tia.vout_at(0, I_TEST);
    for (int c = 1; c < 256; c++) begin
      v = tia.vout_at(c, I_TEST);
      if (v > v_below) begin
        nonmonotonic++;
        if (first_rise < 0) first_rise = c - 1;
      end
      v_below = v;
    end
  endtask

  task automatic set_die(real spread_rhigh_pct, real spread_rsil_pct, real vos_opamp_mv,
                         real vos_cmp_mv, real temperature, real supply);
    tia.res_scale_rhigh = 1.0 + spread_rhigh_pct / 100.0;
    tia.res_scale_rsil = 1.0 + spread_rsil_pct / 100.0;
    tia.vos_opamp_v = vos_opamp_mv * 1e-3;
    tia.vos_cmp_v = vos_cmp_mv * 1e-3;
    temp_c = temperature;
    vdda_v = supply;
  endtask

  // Power a fresh die: clock running, TEST low, one reset pulse.
  task automatic start_die();
    cmp_source = CMP_MODEL;
    test_en = 1'b0;
    read_en = 1'b0;
    range = 1'b0;
    clk_run = 1'b1;
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk);
  endtask

  // Run the clock until done rises, at most CLOCK_LIMIT clocks; done low before that.
  task automatic run_to_done(output int clocks, output bit early_done);
    clocks = 0;
    early_done = 1'b0;
    while (done !== 1'b1 && clocks < CLOCK_LIMIT) begin
      @(posedge clk);
      #1 clocks++;
    end
    if (clocks > search_clocks_max) search_clocks_max = clocks;
    early_done = clocks < search_clocks() && done === 1'b1;
  endtask

  // Raise TEST at a falling edge and search; check the result against the reference.
  task automatic search_and_check(int expected, bit full_length);
    int clocks;
    bit early;
    @(negedge clk) test_en = 1'b1;
    run_to_done(clocks, early);
    check(done === 1'b1, $sformatf("done within %0d clocks", CLOCK_LIMIT));
    check(!early, $sformatf("done only after the whole search, %0d clocks", clocks));
    if (full_length)
      check(clocks == search_clocks(),
            $sformatf("search of %0d clocks, %0d expected", clocks, search_clocks()));
    check(code_out === 8'(expected), $sformatf("code_out %0d, reference %0d", code_out, expected));
    check(code === code_out, "code drives the matrix with the result");
  endtask

  // Hold the result for the tester to read, then fuse it and leave test mode.
  task automatic read_and_fuse();
    logic [7:0] found;
    found = code_out;
    repeat (4) @(posedge clk);
    #1 check(done === 1'b1 && code_out === found, "done and code_out held while read");
    @(negedge clk) test_en = 1'b0;
    trim_in = found;
    #1 check(code === found, "normal mode: code follows the fused trim_in");
  endtask

  // One search on the present die.
  task automatic search_case(string name);
    int expected, crossing;
    case_name = name;
    searches++;
    expected = reference();
    crossing = crossing_10k();
    note_margin();
    if (expected == 0 || expected == 255) saturated++;
    start_die();
    search_and_check(expected, 1'b1);
    if (code_out === 8'(expected) && expected != crossing) offset_moves++;
    // show every w4 case, and the first other case where an offset moved the decision
    if (name.substr(0, 2) == "w4_" || (!w4_shown && expected != crossing)) begin
      $display("logic_tb: w4 %s: 10 kOhm crossing %0d, reference %0d, found %0d", name,
               crossing, expected, code_out);
      if (name.substr(0, 2) != "w4_") w4_shown = 1'b1;
    end
    read_and_fuse();
  endtask

  // Searches over resistor spread, material by material and together, at three temperatures.
  task automatic spread_cases();
    real spreads[11] = '{-25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25};
    real temps[3] = '{-40, 27, 125};
    foreach (temps[t])
      foreach (spreads[s]) begin
        set_die(spreads[s], spreads[s], 0, 0, temps[t], VDDA);
        search_case($sformatf("spread_both%+0d_t%0d", $rtoi(spreads[s]), $rtoi(temps[t])));
        if (spreads[s] != 0) begin
          set_die(spreads[s], 0, 0, 0, temps[t], VDDA);
          search_case($sformatf("spread_rhigh%+0d_t%0d", $rtoi(spreads[s]), $rtoi(temps[t])));
          set_die(0, spreads[s], 0, 0, temps[t], VDDA);
          search_case($sformatf("spread_rsil%+0d_t%0d", $rtoi(spreads[s]), $rtoi(temps[t])));
        end
      end
    $display("logic_tb: spread searches done, %0d searches so far", searches);
  endtask

  // Searches over op-amp and comparator offsets: nominal die at three temperatures, and the
  // spread corners at 27 C.
  task automatic offset_cases();
    real offsets[5] = '{-3, -1, 0, 1, 3};
    real temps[3] = '{-40, 27, 125};
    real corners[4][2] = '{'{-25, -25}, '{25, 25}, '{25, -25}, '{-25, 25}};
    foreach (offsets[o])
      foreach (offsets[k]) begin
        foreach (temps[t]) begin
          set_die(0, 0, offsets[o], offsets[k], temps[t], VDDA);
          search_case($sformatf("offset_op%+0dmv_cmp%+0dmv_t%0d", $rtoi(offsets[o]),
                                $rtoi(offsets[k]), $rtoi(temps[t])));
        end
        foreach (corners[c]) begin
          // skip the +-1 mV offsets at the spread corners
          if (offsets[o] * offsets[o] == 1 || offsets[k] * offsets[k] == 1) continue;
          set_die(corners[c][0], corners[c][1], offsets[o], offsets[k], 27, VDDA);
          search_case($sformatf("offset_op%+0dmv_cmp%+0dmv_rhigh%+0d_rsil%+0d_t27",
                                $rtoi(offsets[o]), $rtoi(offsets[k]), $rtoi(corners[c][0]),
                                $rtoi(corners[c][1])));
        end
      end
    $display("logic_tb: offset searches done, %0d searches so far", searches);
  endtask

  // Searches on dies outside the trim range: the reference saturates, and so must the search.
  task automatic saturation_cases();
    real temps[3] = '{-40, 27, 125};
    foreach (temps[t]) begin
      set_die(-50, -50, 0, 0, temps[t], VDDA);
      check(reference() == 0, "die at -50 % has no code above VREF");
      search_case($sformatf("saturate_low_t%0d", $rtoi(temps[t])));
      set_die(100, 100, 0, 0, temps[t], VDDA);
      check(reference() == 255, "die at +100 % is above VREF at every code");
      search_case($sformatf("saturate_high_t%0d", $rtoi(temps[t])));
    end
  endtask

  // Searches at the supply's ends. Where VOUT rises with the code (a carry whose step is
  // negative), the tester's VREF is also moved into that rise and the search repeated: the
  // reference is then the code above the carry, and a binary search must still find it.
  int rise_cases = 0;
  task automatic supply_cases();
    real supplies[3] = '{3.0, 3.3, 3.6};
    real temps[3] = '{-40, 27, 125};
    real below, above;
    foreach (supplies[v])
      foreach (temps[t]) begin
        set_die(0, 0, 0, 0, temps[t], supplies[v]);
        count_rises();
        if (supplies[v] != VDDA)
          search_case($sformatf("vdda%0dmv_t%0d", $rtoi(supplies[v] * 1000), $rtoi(temps[t])));
        if (first_rise >= 0) begin
          below = tia.vout_at(first_rise, I_TEST);
          above = tia.vout_at(first_rise + 1, I_TEST);
          vref_v = 0.5 * (below + above);
          rise_cases++;
          $display("logic_tb: VOUT rises %.1f uV from code %0d to %0d at VDDA %.1f V, %0d C",
                   (above - below) * 1e6, first_rise, first_rise + 1, supplies[v],
                   $rtoi(temps[t]));
          search_case($sformatf("vref_in_rise%0d_vdda%0dmv_t%0d", first_rise,
                                $rtoi(supplies[v] * 1000), $rtoi(temps[t])));
          check(code_out > first_rise, "search lands above the rising carry");
          vref_v = VREF;
        end
      end
    $display("logic_tb: supply searches done, %0d with VREF in a rise", rise_cases);
  endtask

  // An offset that moves the decision by one code: the search follows it, away from the
  // plain 10 kOhm crossing.
  task automatic offset_move_cases();
    int crossing;
    real gap;
    set_die(0, 0, 0, 0, 27, VDDA);
    crossing = crossing_10k();
    // the op-amp's offset lifts the first code below VREF just over it
    gap = vref_v - tia.vout_at(crossing + 1, I_TEST);
    set_die(0, 0, (gap + 20e-6) * 1e3, 0, 27, VDDA);
    check(reference() == crossing + 1, "op-amp offset moves the reference up one code");
    search_case("w4_opamp_offset_up");
    check(code_out === 8'(crossing + 1) && code_out !== 8'(crossing),
          $sformatf("search lands on %0d, crossing %0d", code_out, crossing));
    // the comparator's offset lifts the threshold just over the last code above VREF
    set_die(0, 0, 0, 0, 27, VDDA);
    gap = tia.vout_at(crossing, I_TEST) - vref_v;
    set_die(0, 0, 0, (gap + 20e-6) * 1e3, 27, VDDA);
    check(reference() == crossing - 1, "comparator offset moves the reference down one code");
    search_case("w4_cmp_offset_down");
    check(code_out === 8'(crossing - 1),
          $sformatf("search lands on %0d, crossing %0d", code_out, crossing));
    // the review's own case: +1.0 mV of op-amp offset on the typical die
    set_die(0, 0, 1.0, 0, 27, VDDA);
    search_case("w4_opamp_plus1mv");
  endtask

  // TEST dropped after `after` clocks of a search: done stays low, code_out known; TEST back
  // starts a whole fresh search.
  task automatic test_drop_case(int after);
    int expected;
    case_name = $sformatf("test_drop_after%0d", after);
    fault_cases++;
    set_die(0, 0, 0, 0, 27, VDDA);
    expected = reference();
    start_die();
    @(negedge clk) test_en = 1'b1;
    repeat (after) @(posedge clk);
    @(negedge clk) test_en = 1'b0;
    repeat (5) begin
      @(posedge clk);
      #1 check(done === 1'b0, "done low with TEST dropped");
      check(!unknown8(code_out), "code_out known with TEST dropped");
      check(code === trim_in, "normal mode: code follows trim_in");
    end
    search_and_check(expected, 1'b1);
    read_and_fuse();
  endtask

  // cmp stuck: the search saturates with done, the tester's visible reject.
  task automatic cmp_stuck_case(bit level, real spread);
    int clocks;
    bit early;
    case_name = $sformatf("cmp_stuck%0d_spread%+0d", level, $rtoi(spread));
    fault_cases++;
    set_die(spread, spread, 0, 0, 27, VDDA);
    start_die();
    cmp_source = level ? CMP_HIGH : CMP_LOW;
    @(negedge clk) test_en = 1'b1;
    run_to_done(clocks, early);
    check(done === 1'b1 && !early, "done after the whole search");
    check(code_out === (level ? 8'd255 : 8'd0), $sformatf("saturated code_out %0d", code_out));
    read_and_fuse();
    cmp_source = CMP_MODEL;
  endtask

  // Clock stopped after `after` clocks at `level`: done low and code_out known while it stands.
  // Then either the clock resumes with TEST high (the search goes on), or TEST falls first and a
  // fresh search follows.
  task automatic clock_stop_case(int after, bit level, bit restart);
    int expected, clocks;
    bit early;
    case_name = $sformatf("clock_stop_after%0d_%s_%s", after, level ? "high" : "low",
                          restart ? "restart" : "resume");
    fault_cases++;
    set_die(0, 0, 0, 0, 27, VDDA);
    expected = reference();
    start_die();
    @(negedge clk) test_en = 1'b1;
    repeat (after) @(posedge clk);
    if (!level) @(negedge clk);
    clk_run = 1'b0;
    repeat (STOP_CLOCKS) begin
      #(2 * HALF_NS);
      if (done !== 1'b0 || unknown8(code_out)) break;
    end
    check(clk === level, "clock stands at its level");
    check(done === 1'b0, "done low with the clock stopped");
    check(!unknown8(code_out), "code_out known with the clock stopped");
    if (restart) begin
      test_en = 1'b0;
      #(2 * HALF_NS) clk_run = 1'b1;
      repeat (3) @(posedge clk);
      #1 check(done === 1'b0, "done low with TEST dropped");
      search_and_check(expected, 1'b1);
    end else begin
      clk_run = 1'b1;
      run_to_done(clocks, early);
      check(done === 1'b1, "done after the clock resumes");
      check(code_out === 8'(expected), $sformatf("code_out %0d, reference %0d", code_out,
                                                  expected));
    end
    read_and_fuse();
  endtask

  // After done: TEST low and high again keeps the result; a new search needs a reset.
  task automatic done_hold_case();
    logic [7:0] first;
    int expected;
    case_name = "done_hold_then_reset";
    fault_cases++;
    set_die(0, 0, 0, 0, 27, VDDA);
    start_die();
    search_and_check(reference(), 1'b1);
    first = code_out;
    @(negedge clk) test_en = 1'b0;
    repeat (5) @(posedge clk);
    #1 check(done === 1'b1 && code_out === first, "result held with TEST low");
    @(negedge clk) test_en = 1'b1;
    repeat (search_clocks() + 4) @(posedge clk);
    #1 check(done === 1'b1 && code_out === first, "no new search without a reset");
    // a colder die needs another code: the search after the reset must find it
    set_die(0, 0, 0, 0, -40, VDDA);
    expected = reference();
    start_die();
    check(done === 1'b0 && code_out === 8'd0, "reset clears done and code_out");
    search_and_check(expected, 1'b1);
    read_and_fuse();
  endtask

  // Reset asserted between edges during or after a search: outputs known at once.
  task automatic reset_mid_search_case(int after);
    int expected;
    case_name = $sformatf("reset_after%0d", after);
    reset_cases++;
    reset_phase = 1'b1;
    set_die(0, 0, 0, 0, 27, VDDA);
    expected = reference();
    start_die();
    @(negedge clk) test_en = 1'b1;
    repeat (after) @(posedge clk);
    #(HALF_NS / 2) rst_n = 1'b0;
    #1 reset_sample("rst_n falling between edges");
    check(done === 1'b0 && code_out === 8'd0, "reset clears done and code_out");
    repeat (10) #100 reset_sample("rst_n low");
    @(negedge clk) rst_n = 1'b1;
    test_en = 1'b0;
    repeat (2) @(negedge clk);
    search_and_check(expected, 1'b1);
    read_and_fuse();
    reset_phase = 1'b0;
  endtask

  // Reset with the clock stopped (low or high) or running, TEST low or high, READ low or high, cmp
  // 0, 1 or unknown (the comparator before its enable time). Outputs sampled every 100 ns with
  // rst_n low and after it rises; then cmp comes from the model and a search must give the
  // reference. In read mode (TEST and READ high) the fused word stands on code and code_out through
  // the reset and no search runs until READ falls; READ alone (TEST low) changes nothing.
  task automatic reset_case(int clock_mode, bit test, cmp_source_t source, bit read);
    string clock_name;
    int expected;
    clock_name = clock_mode == 0 ? "clock_low" : clock_mode == 1 ? "clock_high" : "clock_running";
    case_name = $sformatf("reset_%s_test%0d_cmp%s%s", clock_name, test,
                          source == CMP_LOW ? "0" : source == CMP_HIGH ? "1" : "x",
                          read ? "_read1" : "");
    reset_cases++;
    reset_phase = 1'b1;
    set_die(10, -10, 1, -1, 27, VDDA);
    expected = reference();
    test_en = test;
    read_en = read;
    cmp_source = source;
    case (clock_mode)
      0: begin clk_run = 1'b1; @(negedge clk) clk_run = 1'b0; end
      1: begin clk_run = 1'b1; @(posedge clk) clk_run = 1'b0; end
      default: clk_run = 1'b1;
    endcase
    #137 rst_n = 1'b0;
    repeat (30) #100 reset_sample("rst_n low");
    if (test && read) begin
      check(done === 1'b0, "reset clears done");
      check(code === trim_in && code_out === trim_in, "read mode in reset: trim_in on both words");
    end else begin
      check(done === 1'b0 && code_out === 8'd0, "reset clears done and code_out");
      check(code === (test ? 8'd0 : trim_in), "code in reset: sar or trim_in");
    end
    #37 rst_n = 1'b1;
    repeat (30) #100 reset_sample("after rst_n rises");
    cmp_source = CMP_MODEL;
    clk_run = 1'b1;
    repeat (3) #100 reset_sample("comparator settled");
    if (read) begin
      repeat (search_clocks() + 2) @(posedge clk);
      #1 check(done === 1'b0, "no search while READ is high");
      check(code === trim_in, "READ high after reset: code follows trim_in");
      check(code_out === (test ? trim_in : 8'd0), "READ high after reset: code_out");
    end
    if (!test) begin
      if (read) @(negedge clk) read_en = 1'b0;
      search_and_check(expected, 1'b1);
    end else if (read) begin
      int clocks;
      bit early;
      // leaving read mode starts the whole search
      @(negedge clk) read_en = 1'b0;
      run_to_done(clocks, early);
      check(done === 1'b1 && clocks == search_clocks(),
            $sformatf("whole search after READ falls, %0d clocks", clocks));
      check(code_out === 8'(expected), $sformatf("code_out %0d, reference %0d", code_out,
                                                  expected));
    end else begin
      int clocks;
      bit early;
      // the search began as rst_n rose, so its clocks are not counted from here
      run_to_done(clocks, early);
      check(done === 1'b1, "done after the search that started as rst_n rose");
      check(code_out === 8'(expected), $sformatf("code_out %0d, reference %0d", code_out,
                                                  expected));
    end
    read_and_fuse();
    test_en = 1'b0;
    read_en = 1'b0;
    reset_phase = 1'b0;
  endtask

  // Power-up: every input but the fuse unknown or still, the clock stopped; rst_n asserts.
  task automatic power_up_case();
    case_name = "power_up_clock_stopped";
    reset_cases++;
    reset_phase = 1'b1;
    #5 check(outputs_unknown() && unknown8(code_out), "unknown seen before the first reset");
    #5 rst_n = 1'b0;
    watch = 1'b1;
    #1 reset_sample("rst_n asserted");
    repeat (20) #100 reset_sample("rst_n low");
    check(done === 1'b0 && code_out === 8'd0 && code === trim_in, "power-up reset state");
    #50 rst_n = 1'b1;
    repeat (20) #100 reset_sample("after rst_n rises");
    reset_phase = 1'b0;
  endtask

  // Reset test: each clock state, TEST level and cmp level.
  task automatic reset_cases_all();
    cmp_source_t sources[3] = '{CMP_LOW, CMP_HIGH, CMP_UNKNOWN};
    for (int read = 0; read < 2; read++)
      for (int clock_mode = 0; clock_mode < 3; clock_mode++)
        for (int test = 0; test < 2; test++)
          foreach (sources[s]) reset_case(clock_mode, test[0], sources[s], read[0]);
    reset_mid_search_case(5);
    reset_mid_search_case(20);
    reset_mid_search_case(search_clocks() + 2);
    $display("logic_tb: reset test done, %0d cases, %0d samples", reset_cases, reset_checks);
  endtask

  // ---------------------------------------------------------------------------------------------
  // read mode

  function automatic real target_v(bit rng);
    return rng ? VERIFY_TARGET2_V : VERIFY_TARGET1_V;
  endfunction

  // Both words against the fused word, bit by bit: each bit one read-back check.
  task automatic readback_word(logic [7:0] fused, string when);
    for (int k = 0; k < 8; k++) begin
      readback_checks += 2;
      check(code[k] === fused[k], $sformatf("%s: code bit %0d reads %b, trim_in %b", when, k,
                                            code[k], fused[k]));
      check(code_out[k] === fused[k], $sformatf("%s: code_out bit %0d reads %b, trim_in %b", when,
                                                k, code_out[k], fused[k]));
    end
  endtask

  // Read-back: walking ones, then walking zeros on trim_in in read mode, each word read at once
  // and again after a clock edge (no search moves it); every bit of both words seen at 0 and at 1.
  task automatic readback_case();
    logic [7:0] pattern;
    bit seen[4][8];  // {code, code_out} x {0, 1}, each bit
    case_name = "readback_walking";
    read_cases++;
    foreach (seen[w, k]) seen[w][k] = 1'b0;
    set_die(0, 0, 0, 0, 27, VDDA);
    start_die();
    @(negedge clk) begin
      read_en = 1'b1;
      test_en = 1'b1;
    end
    for (int walk = 0; walk < 2; walk++)
      for (int b = 0; b < 8; b++) begin
        pattern = walk ? ~(8'd1 << b) : 8'd1 << b;
        @(negedge clk) trim_in = pattern;
        #1 readback_word(pattern, $sformatf("walking %0ds, bit %0d", 1 - walk, b));
        @(posedge clk);
        #1 readback_word(pattern, $sformatf("walking %0ds, bit %0d, a clock on", 1 - walk, b));
        check(done === 1'b0, "no search in read mode");
        for (int k = 0; k < 8; k++) begin
          if (code[k] === 1'b0 || code[k] === 1'b1) seen[code[k]][k] = 1'b1;
          if (code_out[k] === 1'b0 || code_out[k] === 1'b1) seen[2 + code_out[k]][k] = 1'b1;
        end
      end
    foreach (seen[w, k])
      check(seen[w][k], $sformatf("%s bit %0d never read %0d", w < 2 ? "code" : "code_out", k,
                                  w % 2));
    @(negedge clk) begin
      read_en = 1'b0;
      test_en = 1'b0;
    end
    trim_in = 8'hA5;
  endtask

  // The tester's verify of the part as it stands in read mode: VREF at the lower then the upper
  // level of the range, CMP read VERIFY_CLOCKS clocks after each. Pass: CMP 1 at the lower level
  // and 0 at the upper. The model's static VOUT at the code must give the same two decisions.
  task automatic verify(bit rng, output bit pass);
    bit cmp_lo, cmp_hi;
    real v;
    range = rng;
    #1 v = tia.vout_at(code, I_TEST);
    vref_v = vcm_v + target_v(rng) - VERIFY_HALF_V;
    repeat (VERIFY_CLOCKS) @(posedge clk);
    #1 cmp_lo = cmp_model === 1'b1;
    check(cmp_model === (v > vref_v + tia.vos_cmp_v ? 1'b1 : 1'b0),
          $sformatf("range %0d, lower level: CMP %b, VOUT - VCM %.6f V", rng + 1, cmp_model,
                    v - vcm_v));
    vref_v = vcm_v + target_v(rng) + VERIFY_HALF_V;
    repeat (VERIFY_CLOCKS) @(posedge clk);
    #1 cmp_hi = cmp_model === 1'b1;
    check(cmp_model === (v > vref_v + tia.vos_cmp_v ? 1'b1 : 1'b0),
          $sformatf("range %0d, upper level: CMP %b, VOUT - VCM %.6f V", rng + 1, cmp_model,
                    v - vcm_v));
    pass = cmp_lo && !cmp_hi;
    vref_v = VREF;
    range = 1'b0;
  endtask

  // One verify of the word on trim_in, in read mode, in range rng: pass or fail as expected.
  task automatic verify_word(logic [7:0] word, bit rng, bit expect_pass, string what);
    bit pass;
    verify_cases++;
    trim_in = word;
    #1 check(code === word && code_out === word, $sformatf("%s: read mode drives %b", what, word));
    verify(rng, pass);
    check(pass == expect_pass, $sformatf("%s, code %0d, range %0d: %s, %s expected", what, word,
                                         rng + 1, pass ? "passes" : "fails",
                                         expect_pass ? "pass" : "fail"));
  endtask

  // A code whose VOUT - VCM at the test current lies between lo and hi volts from the range's
  // target (the present die, in the range the model stands in); -1 if none.
  function automatic int code_off_target(real lo, real hi);
    real d;
    for (int c = 0; c < 256; c++) begin
      d = tia.vout_at(c, I_TEST) - vcm_v - target_v(range);
      if (d > lo && d < hi) return c;
    end
    return -1;
  endfunction

  // Verify after the search: the part searched and fused, then in read mode in both ranges the
  // fused code passes, bit 7 flipped fails, bit 0 flipped passes; codes 18 to 30 mV off the target
  // either way fail and 6 to 12 mV off pass (the window is 15 mV).
  task automatic verify_case(string name);
    logic [7:0] fused;
    int c;
    real offs[4][2] = '{'{18e-3, 30e-3}, '{-30e-3, -18e-3}, '{6e-3, 12e-3}, '{-12e-3, -6e-3}};
    case_name = name;
    start_die();
    search_and_check(reference(), 1'b1);
    fused = code_out;
    read_and_fuse();
    @(negedge clk) begin
      read_en = 1'b1;
      test_en = 1'b1;
    end
    for (int rng = 0; rng < 2; rng++) begin
      verify_word(fused, rng[0], 1'b1, "fused code");
      verify_word(fused ^ 8'h80, rng[0], 1'b0, "bit 7 flipped");
      verify_word(fused ^ 8'h01, rng[0], 1'b1, "bit 0 flipped");
      foreach (offs[o]) begin
        range = rng[0];
        #1 c = code_off_target(offs[o][0], offs[o][1]);
        check(c >= 0, $sformatf("range %0d: a code %.0f to %.0f mV off the target", rng + 1,
                                offs[o][0] * 1e3, offs[o][1] * 1e3));
        if (c >= 0)
          verify_word(8'(c), rng[0], o >= 2, $sformatf("%.0f to %.0f mV off", offs[o][0] * 1e3,
                                                       offs[o][1] * 1e3));
      end
    end
    trim_in = fused;
    @(negedge clk) begin
      read_en = 1'b0;
      test_en = 1'b0;
    end
    #1 check(code === fused, "normal mode after verify: code follows the fused trim_in");
  endtask

  task automatic verify_cases_all();
    set_die(0, 0, 0, 0, 27, VDDA);
    verify_case("verify_typical");
    set_die(20, 10, 1, -1, 27, VDDA);
    verify_case("verify_rhigh+20_rsil+10");
    set_die(-20, -10, -1, 1, 27, VDDA);
    verify_case("verify_rhigh-20_rsil-10");
    $display("logic_tb: verify done, %0d decisions", verify_cases);
  endtask

  // READ raised after `after` clocks of a search: done low, code_out known (the fused word), the
  // search held at its start; READ falling starts a whole fresh search.
  task automatic read_mid_search_case(int after);
    int expected, clocks;
    bit early;
    case_name = $sformatf("read_enter_after%0d", after);
    read_cases++;
    set_die(0, 0, 0, 0, 27, VDDA);
    expected = reference();
    start_die();
    trim_in = 8'h5A;
    @(negedge clk) test_en = 1'b1;
    repeat (after) @(posedge clk);
    @(negedge clk) read_en = 1'b1;
    repeat (5) begin
      @(posedge clk);
      #1 check(done === 1'b0, "done low in read mode");
      check(!unknown8(code_out), "code_out known in read mode");
      check(code === trim_in && code_out === trim_in, "read mode: both words follow trim_in");
    end
    @(negedge clk) read_en = 1'b0;
    run_to_done(clocks, early);
    check(done === 1'b1, $sformatf("done within %0d clocks", CLOCK_LIMIT));
    check(clocks == search_clocks(), $sformatf("search of %0d clocks after READ falls, %0d expected",
                                               clocks, search_clocks()));
    check(code_out === 8'(expected), $sformatf("code_out %0d, reference %0d", code_out, expected));
    read_and_fuse();
  endtask

  // After done: read mode shows the fuse (a misread too), leaving it shows the search's result
  // again, with no new search without a reset.
  task automatic read_after_done_case();
    logic [7:0] found;
    case_name = "read_after_done";
    read_cases++;
    set_die(0, 0, 0, 0, 27, VDDA);
    start_die();
    search_and_check(reference(), 1'b1);
    found = code_out;
    @(negedge clk) begin
      trim_in = found ^ 8'h80;
      read_en = 1'b1;
    end
    #1 check(code === trim_in && code_out === trim_in, "read mode shows a misread fuse");
    @(negedge clk) read_en = 1'b0;
    #1 check(done === 1'b1 && code_out === found && code === found,
             "the search's result back after read mode");
    repeat (search_clocks() + 4) @(posedge clk);
    #1 check(done === 1'b1 && code_out === found, "no new search without a reset");
    read_and_fuse();
  endtask

  task automatic read_cases_all();
    int enters[6] = '{1, 8, 11, 19, 26, search_clocks() - 1};
    readback_case();
    foreach (enters[e]) read_mid_search_case(enters[e]);
    read_after_done_case();
    verify_cases_all();
    $display("logic_tb: read mode done, %0d cases, %0d read-back checks", read_cases,
             readback_checks);
  endtask

  // Tester faults.
  task automatic fault_cases_all();
    int drops[6] = '{1, 8, 11, 19, 26, search_clocks() - 1};
    int stops[4] = '{5, 12, 20, search_clocks() - 1};
    foreach (drops[d]) test_drop_case(drops[d]);
    cmp_stuck_case(1'b0, 0);
    cmp_stuck_case(1'b1, 0);
    cmp_stuck_case(1'b0, 100);
    cmp_stuck_case(1'b1, -50);
    foreach (stops[s])
      for (int level = 0; level < 2; level++)
        for (int restart = 0; restart < 2; restart++)
          clock_stop_case(stops[s], level[0], restart[0]);
    done_hold_case();
    $display("logic_tb: tester faults done, %0d cases", fault_cases);
  endtask

  initial begin
    power_up_case();
    reset_cases_all();
    fault_cases_all();
    read_cases_all();
    offset_move_cases();
    spread_cases();
    offset_cases();
    saturation_cases();
    supply_cases();
    $display("logic_tb: %0d searches, %0d tester faults, %0d reset cases", searches, fault_cases,
             reset_cases);
    $display("checks = %0d", checks);
    $display("searches = %0d", searches);
    $display("saturated = %0d", saturated);
    $display("offset_moves = %0d", offset_moves);
    $display("fault_cases = %0d", fault_cases);
    $display("reset_cases = %0d", reset_cases);
    $display("reset_checks = %0d", reset_checks);
    $display("search_clocks_max = %0d", search_clocks_max);
    $display("model_rises = %0d", nonmonotonic);
    $display("rise_cases = %0d", rise_cases);
    $display("margin_min_uv = %.3f", margin_min_uv);
    $display("readback_checks = %0d", readback_checks);
    $display("verify_cases = %0d", verify_cases);
    $display("read_cases = %0d", read_cases);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("logic_tb: end");
    $finish;
  end

  // Bound the run by a count of tester clocks, in case a wait never ends.
  initial begin
    #(WATCHDOG_CLOCKS * 2 * HALF_NS);
    $display("logic_tb: fatal: bench ran past its limit of simulated time");
    $fatal(1);
  end
endmodule
