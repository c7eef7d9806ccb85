// Test sequencer for the Hustel test pin. While TEST is low it passes AMP straight
// through as CODE and holds the pin path in reset, with SEL at zero and DISCH high.
// While TEST is high every rising STROBE steps the source through way 0, 1, 2, 3 and
// the replica, and after the replica steps the code through the list 16, 40, 63.
// SEL is dropped and DISCH raised for as long as STROBE is high, so every reading
// starts from an empty hold. Source and code are kept one-hot, with way 0 and code
// 16 as the all-zero states, so every register loads from at most one gate and the
// tester's 2 ns STROBE closes at the slow library corner.
`timescale 1ns / 1ps

module hustel_seq (
    input  logic [5:0] amp,
    input  logic       test,
    input  logic       strobe,
    output logic [5:0] code,
    output logic [4:0] sel,
    output logic       disch
);

  logic [4:1] source;  // ways 1 to 3, then the replica in bit 4
  logic [2:1] step;    // code 40, then code 63
  logic       way_zero;
  logic       replica;
  logic [5:0] list_code;

  assign way_zero = ~|source;
  assign replica  = source[4];

  // step on STROBE, reset while TEST is low
  always_ff @(posedge strobe or negedge test) begin
    if (!test) begin
      source <= 4'b0000;
      step   <= 2'b00;
    end else begin
      source <= {source[3:1], way_zero};
      if (replica) step <= {step[1], ~|step};
    end
  end

  // code list
  always_comb begin
    case (step)
      2'b01:   list_code = 6'd40;
      2'b10:   list_code = 6'd63;
      default: list_code = 6'd16;
    endcase
  end

  assign code  = test ? list_code : amp;
  assign disch = strobe | ~test;
  assign sel   = (test && !strobe) ? {source, way_zero} : 5'b00000;

endmodule
