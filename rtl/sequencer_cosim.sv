`timescale 1ns / 1ps

// d_cosim keeps port order only for one input and one output vector
module sequencer_cosim (
    input  logic [3:0] in,
    output logic [2:0] out
);

  sequencer core (
      .clk   (in[3]),
      .rst_n (in[2]),
      .enable(in[1]),
      .pg    (in[0]),
      .on    (out[2]),
      .iso_n (out[1]),
      .fault (out[0])
  );

endmodule
