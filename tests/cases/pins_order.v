`timescale 1ns / 1ps

// Digital simulation view of the analog macro

module tetrail (
    input  wire on,
    output wire pg,
    inout  wire IREF,
`ifdef USE_POWER_PINS
    inout  wire VDD5,
    inout  wire VCORE,
    inout  wire VSW,
    inout  wire VSS,
`endif
    output wire oc,
    input  wire slew1,
    input  wire slew0,
    input  wire qod
);

  localparam integer BIAS_START = 3000;
  localparam integer PG_FALL = 5;

  // on to pg takes the bias start plus the typical 10 to 90 % rise into 1 nF
  wire pg_3ua, pg_6ua, pg_2ua, pg_1p6ua;

  assign #(BIAS_START + 7700, PG_FALL) pg_3ua = on;
  assign #(BIAS_START + 3900, PG_FALL) pg_6ua = on;
  assign #(BIAS_START + 11500, PG_FALL) pg_2ua = on;
  assign #(BIAS_START + 14500, PG_FALL) pg_1p6ua = on;

  assign pg = slew1 ? (slew0 ? pg_1p6ua : pg_2ua) : (slew0 ? pg_6ua : pg_3ua);
  assign oc = 1'b0;

endmodule
