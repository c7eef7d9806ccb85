// Self-checking Icarus testbench of the test sequencer: reset outputs, code list,
// source stepping and the STROBE gating of SEL and DISCH.
`timescale 1ns / 1ps

module hustel_seq_tb;

  logic [5:0] amp;
  logic test;
  logic strobe;
  logic [5:0] code;
  logic [4:0] sel;
  logic disch;
  integer passed = 0;
  integer failed = 0;

  hustel_seq dut (.amp(amp), .test(test), .strobe(strobe), .code(code), .sel(sel), .disch(disch));

  task automatic expect_outputs(input string name, input logic [5:0] want_code, input logic [4:0] want_sel,
                                input logic want_disch);
    if (^{code, sel, disch} === 1'bx) begin
      failed++;
      $display("FAIL %s: unknown output code=%b sel=%b disch=%b", name, code, sel, disch);
    end else if (code !== want_code || sel !== want_sel || disch !== want_disch) begin
      failed++;
      $display("FAIL %s: code=%0d sel=%b disch=%b, expected %0d %b %b", name, code, sel, disch, want_code,
               want_sel, want_disch);
    end else begin
      passed++;
    end
  endtask

  task automatic pulse_strobe(input string name);
    #2 strobe = 1;
    #1 expect_outputs({name, " during STROBE"}, code, 5'b00000, 1'b1);
    #1 strobe = 0;
    #1;
  endtask

  initial begin
    amp = 6'd35;
    test = 0;
    strobe = 0;

    // reset: code follows AMP, no source, hold discharged
    #5 expect_outputs("reset", 6'd35, 5'b00000, 1'b1);
    amp = 6'd63;
    #1 expect_outputs("reset follows AMP", 6'd63, 5'b00000, 1'b1);
    strobe = 1;
    #1 expect_outputs("reset ignores STROBE", 6'd63, 5'b00000, 1'b1);
    strobe = 0;

    // test mode: codes 16, 40, 63, each read from way 0 to 3 and the replica
    #2 test = 1;
    #1 expect_outputs("first reading", 6'd16, 5'b00001, 1'b0);
    for (int list = 0; list < 3; list++) begin
      for (int source = 0; source < 5; source++) begin
        logic [5:0] want;
        want = list == 0 ? 6'd16 : list == 1 ? 6'd40 : 6'd63;
        expect_outputs($sformatf("code %0d source %0d", want, source), want, 5'b00001 << source, 1'b0);
        pulse_strobe($sformatf("after code %0d source %0d", want, source));
      end
    end
    expect_outputs("list wraps", 6'd16, 5'b00001, 1'b0);

    // TEST low again resets at once
    pulse_strobe("step before reset");
    test = 0;
    #1 expect_outputs("second reset", 6'd63, 5'b00000, 1'b1);
    test = 1;
    #1 expect_outputs("restart", 6'd16, 5'b00001, 1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
