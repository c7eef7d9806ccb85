// Sign-off bench of the test sequencer through the chip model, with its reset test
`timescale 1ns / 1ps

module seqbench;

  localparam int WAYS = 4;
  localparam int SOURCES = 5;
  localparam int CODES = 3;
  localparam logic [6*CODES-1:0] TEST_CODES = {6'd63, 6'd40, 6'd16};
  localparam logic [5*SOURCES-1:0] SOURCE_SELS = {5'b10000, 5'b01000, 5'b00100, 5'b00010, 5'b00001};

  logic [5:0] amp;
  logic test;
  logic strobe;
  logic [3:0][5:0] way_code;
  logic [4:0] sel;
  logic disch;
  real rfout_v, rfout_deg, pout_dbm, drain_ma, drain_eff_pct, atest_swing_v;

  int failures = 0;
  int reset_unknowns = 0;

  // STROBE rising edges since TEST last rose
  int step = 0;

  hustel_model chip (
      .amp          (amp),
      .test         (test),
      .strobe       (strobe),
      .way_code     (way_code),
      .sel          (sel),
      .disch        (disch),
      .rfout_v      (rfout_v),
      .rfout_deg    (rfout_deg),
      .pout_dbm     (pout_dbm),
      .drain_ma     (drain_ma),
      .drain_eff_pct(drain_eff_pct),
      .atest_swing_v(atest_swing_v)
  );

  task automatic fail(input string where, input string what);
    failures++;
    $display("FAIL at %0.3f ns, %s: %s", $realtime, where, what);
  endtask

  // expected outputs from the step count, every way and the same-code invariant
  task automatic check(input string where);
    logic [5:0] want_code;
    logic [4:0] want_sel;
    logic want_disch;
    if (test) begin
      want_code = TEST_CODES[6 * (step / SOURCES % CODES) +: 6];
      want_sel = strobe ? 5'b00000 : SOURCE_SELS[5 * (step % SOURCES) +: 5];
      want_disch = strobe;
    end else begin
      want_code = amp;
      want_sel = 5'b00000;
      want_disch = 1'b1;
    end

    for (int way = 0; way < WAYS; way++)
      if (way_code[way] !== want_code)
        fail(where, $sformatf("way %0d has code %0d, expected %0d", way, way_code[way], want_code));
    for (int way = 1; way < WAYS; way++)
      if (way_code[way] !== way_code[0])
        fail(where, $sformatf("way %0d has code %0d but way 0 has %0d", way, way_code[way], way_code[0]));
    if (sel !== want_sel) fail(where, $sformatf("SEL %b, expected %b", sel, want_sel));
    if (disch !== want_disch) fail(where, $sformatf("DISCH %b, expected %b", disch, want_disch));
  endtask

  task automatic count_unknowns(input string where);
    logic [30:0] outputs;
    int unknown;
    outputs = {way_code, sel, disch};
    unknown = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    if (unknown > 0) begin
      reset_unknowns += unknown;
      $display("UNKNOWN at %0.3f ns, %s: %0d bits, way codes %b, SEL %b, DISCH %b", $realtime, where, unknown,
               way_code, sel, disch);
    end
  endtask

  // One STROBE pulse. AMP takes its next value a quarter into the high phase, and the
  // outputs are checked halfway through each phase.
  task automatic pulse(input realtime high, input realtime low, input logic [5:0] next_amp, input string where);
    strobe = 1;
    if (test) step++;
    #(high / 4) amp = next_amp;
    #(high / 4) check({where, ", STROBE high"});
    #(high / 2) strobe = 0;
    #(low / 2) check({where, ", STROBE low"});
    #(low / 2);
  endtask

  task automatic drop_test(input string where);
    test = 0;
    step = 0;
    #0.25 check({where, ", TEST fallen"});
  endtask

  task automatic raise_test(input string where);
    test = 1;
    #0.25 check({where, ", TEST risen"});
  endtask

  initial begin
    // Power-up. The inputs stay unknown until the tester drives them 1 ns in, so the
    // fall of TEST is an edge and no start-up race decides the reset.
    #1 test = 0;
    strobe = 0;
    amp = 6'd63;
    #1 count_unknowns("power-up, STROBE low");
    check("power-up, STROBE low");
    strobe = 1;
    #0.5 count_unknowns("power-up, STROBE high");
    check("power-up, STROBE high");
    strobe = 0;
    #0.5 count_unknowns("power-up, STROBE low again");

    // first test-mode reading straight from reset
    test = 1;
    #0.5 count_unknowns("first reading, STROBE low");
    check("first reading");
    strobe = 1;
    step++;
    #0.5 count_unknowns("first reading, STROBE high");
    check("first reading, STROBE high");
    strobe = 0;
    #0.5 count_unknowns("second reading, STROBE low");
    check("second reading");

    // normal mode, every AMP value, STROBE ignored
    drop_test("normal mode");
    for (int k = 0; k < 64; k++) begin
      if (k % 2 == 0) pulse(1.0, 1.0, 6'((k + 1) * 23), $sformatf("normal mode, fast STROBE %0d", k));
      else pulse(2.0, 3.0, 6'((k + 1) * 23), $sformatf("normal mode, slow STROBE %0d", k));
    end
    amp = 6'd0;
    #1 check("normal mode, AMP 0");
    amp = 6'd63;
    #1 check("normal mode, AMP 63");
    strobe = 1;
    #3 amp = 6'd0;
    #1 check("normal mode, AMP 0 under a long STROBE");
    strobe = 0;
    #1 check("normal mode, long STROBE ended");
    amp = 6'd63;

    // test list twice round from AMP 63, the tester's fastest STROBE then slower
    raise_test("test list");
    for (int k = 0; k < 2 * CODES * SOURCES; k++)
      pulse(1.0, 1.0, 6'(k * 37), $sformatf("test list, fast STROBE %0d", k));
    for (int k = 0; k < 8; k++) pulse(2.0, 3.0, 6'(k * 11), $sformatf("test list, slow STROBE %0d", k));

    // TEST falls mid-list and the list restarts
    drop_test("mid-list drop");
    for (int k = 0; k < 4; k++) pulse(1.0, 1.0, 6'(k * 13), $sformatf("mid-list drop, STROBE %0d", k));
    raise_test("restart");
    for (int k = 0; k < 7; k++) pulse(1.0, 1.0, 6'(60 - k), $sformatf("restart, STROBE %0d", k));

    // TEST falls while STROBE is high
    strobe = 1;
    step++;
    #0.25 check("drop under STROBE, before");
    drop_test("drop under STROBE");
    strobe = 0;
    #0.25 check("drop under STROBE, STROBE low");
    raise_test("restart after drop under STROBE");
    for (int k = 0; k < 3; k++) pulse(1.0, 1.0, 6'd63, $sformatf("after drop under STROBE, STROBE %0d", k));

    // 0.2 ns TEST low
    test = 0;
    step = 0;
    #0.2 raise_test("short TEST low");

    // one slow round and the wrap
    for (int k = 0; k < CODES * SOURCES + 1; k++) pulse(10.0, 30.0, 6'd0, $sformatf("slow list, STROBE %0d", k));

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
