// Sequencer with one input and one output vector, for d_cosim.
`timescale 1ns / 1ps

module mekra_seq_cosim (
    input  logic [3:0] pins_in,   // tck rst_n tsel tdi, MSB first
    output logic [3:0] pins_out   // tdo det_en sel_in sel_out, MSB first
);

  mekra_seq seq (
      .tck    (pins_in[3]),
      .rst_n  (pins_in[2]),
      .tsel   (pins_in[1]),
      .tdi    (pins_in[0]),
      .tdo    (pins_out[3]),
      .det_en (pins_out[2]),
      .sel_in (pins_out[1]),
      .sel_out(pins_out[0])
  );

endmodule
