// Test sequencer for the Hustel test pin. While TEST is low it passes AMP straight
// through as CODE and holds the pin path in reset, with SEL at zero and DISCH high.
// While TEST is high every rising STROBE steps the source through way 0, 1, 2, 3 and
// the replica, and after the replica steps the code through the list 16, 40, 63.
// SEL is dropped and DISCH raised for as long as STROBE is high, so every reading
// starts from an empty hold.
`timescale 1ns / 1ps

module hustel_seq (
    input  logic [5:0] amp,
    input  logic       test,
    input  logic       strobe,
    output logic [5:0] code,
    output logic [4:0] sel,
    output logic       disch
);

  localparam logic [2:0] REPLICA = 3'd4;
  localparam logic [1:0] LAST_CODE = 2'd2;

  logic [1:0] code_index;
  logic [2:0] source;
  logic [5:0] list_code;

  // step on STROBE, reset while TEST is low
  always_ff @(posedge strobe or negedge test) begin
    if (!test) begin
      code_index <= 2'd0;
      source <= 3'd0;
    end else if (source == REPLICA) begin
      source <= 3'd0;
      code_index <= (code_index == LAST_CODE) ? 2'd0 : code_index + 2'd1;
    end else begin
      source <= source + 3'd1;
    end
  end

  // code list
  always_comb begin
    case (code_index)
      2'd0:    list_code = 6'd16;
      2'd1:    list_code = 6'd40;
      default: list_code = 6'd63;
    endcase
  end

  assign code  = test ? list_code : amp;
  assign disch = strobe | ~test;
  assign sel   = (test && !strobe) ? (5'b00001 << source) : 5'b00000;

endmodule
