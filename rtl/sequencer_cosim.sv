`timescale 1ns / 1ps

// d_cosim keeps port order only for one input and one output vector
module sequencer_cosim (
    input  logic [4:0] in,
    output logic [3:0] out
);

  sequencer core (
      .clk     (in[4]),
      .rst_n   (in[3]),
      .enable  (in[2]),
      .pg      (in[1]),
      .oc      (in[0]),
      .on      (out[3]),
      .iso_n   (out[2]),
      .fault   (out[1]),
      .fault_oc(out[0])
  );

endmodule
