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

  localparam integer PG_FALL = 5;

  // on to pg at each rate, from on to pg each through half of VCORE: figures
  // pg_00_us to pg_11_us of the rise_modes bench at tt (VDD5 5.0 V, VCORE 1.8 V,
  // 27 C, 1 nF and 10 mA on VSW, every leaf extracted, the wiring from the drawn
  // macro; signoff sim signoff/tetrail_features.toml rise_modes --corner tt).
  // The delay holds the bias start, the gate's climb to a threshold above VSW,
  // the rise and the climb to pg's threshold near 92 % of VCORE. These are
  // typical figures; at ss_hot pg comes up to 15.3 % later (datasheet, Sequence).
  wire pg_3ua, pg_6ua, pg_2ua, pg_1p6ua;

  assign #(17480, PG_FALL) pg_3ua = on;
  assign #(10590, PG_FALL) pg_6ua = on;
  assign #(24110, PG_FALL) pg_2ua = on;
  assign #(29480, PG_FALL) pg_1p6ua = on;

  assign pg = slew1 ? (slew0 ? pg_1p6ua : pg_2ua) : (slew0 ? pg_6ua : pg_3ua);
  assign oc = 1'b0;

endmodule
