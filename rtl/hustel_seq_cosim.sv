// Pin packing for ngspice d_cosim, which maps one input and one output vector
`timescale 1ns / 1ps

module hustel_seq_cosim (
    input  logic [7:0]  pins_in,
    output logic [11:0] pins_out
);

  hustel_seq seq (
      .amp   (pins_in[5:0]),
      .test  (pins_in[6]),
      .strobe(pins_in[7]),
      .code  (pins_out[5:0]),
      .sel   (pins_out[10:6]),
      .disch (pins_out[11])
  );

endmodule
