// Model over every code in normal mode, one line a code
`timescale 1ns / 1ps

module hustel_model_sweep;

  logic [5:0] amp;
  logic test;
  logic strobe;
  logic [3:0][5:0] way_code;
  logic [4:0] sel;
  logic disch;
  real rfout_v, rfout_deg, pout_dbm, drain_ma, drain_eff_pct, atest_swing_v;

  hustel_model model (.*);

  initial begin
    test = 0;
    strobe = 0;
    for (int code = 0; code < 64; code++) begin
      amp = code;
      #1 $display("code %0d %.9e %.6f %.6f %.9e %.9e %.9e", code, rfout_v, rfout_deg, pout_dbm, drain_eff_pct,
                  drain_ma, model.swing[0]);
    end
    $finish;
  end

endmodule
