`timescale 1ns / 1ps

// d_cosim keeps port order only for one input and one output vector
module sequencer_cosim (
    input  logic [7:0] in,
    output logic [6:0] out
);

  sequencer core (
      .clk     (in[7]),
      .rst_n   (in[6]),
      .enable  (in[5]),
      .pg      (in[4]),
      .oc      (in[3]),
      .slew    (in[2:1]),
      .qod     (in[0]),
      .on      (out[6]),
      .iso_n   (out[5]),
      .fault   (out[4]),
      .fault_oc(out[3]),
      .slew_q  (out[2:1]),
      .qod_q   (out[0])
  );

endmodule
