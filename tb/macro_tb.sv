`timescale 1ns / 1ps

// Self-checking testbench for the sequencer driving the macro's Verilog view

module macro_tb;

  localparam real PERIOD = 1000.0;
  localparam int SETTLE_CYCLES = 16;
  localparam int ON_WAIT_CYCLES = 200;
  localparam int OFF_WAIT_CYCLES = 10;
  localparam int HOLD_CYCLES = 10;
  localparam real PG_FALL_MOST = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic [1:0] slew = 2'b00;
  logic qod = 1'b1;
  logic on, pg, oc, iso_n, fault, fault_oc, qod_q;
  logic [1:0] slew_q;

  sequencer dut (
      .clk,
      .rst_n,
      .enable,
      .pg,
      .oc,
      .slew,
      .qod,
      .on,
      .iso_n,
      .fault,
      .fault_oc,
      .slew_q,
      .qod_q
  );

  tetrail macro (
      .on,
      .pg,
      .IREF(),
      .oc,
      .slew0(slew_q[0]),
      .slew1(slew_q[1]),
      .qod  (qod_q)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Rates
  // Least RAMP time of the sequencer, and the view's delay from on to pg, for slew 00 to 11
  function automatic int least_cycles(input logic [1:0] rate);
    case (rate)
      2'b00: return 32;
      2'b01: return 20;
      2'b10: return 48;
      default: return 60;
    endcase
  endfunction

  function automatic real pg_delay(input logic [1:0] rate);
    case (rate)
      2'b00: return 17480.0;
      2'b01: return 10590.0;
      2'b10: return 24110.0;
      default: return 29480.0;
    endcase
  endfunction

  // Edge times
  real on_rise, on_fall, pg_rise, pg_fall, iso_rise, iso_fall;
  bit fault_seen, oc_seen;

  task automatic clear_events();
    on_rise = -1.0;
    on_fall = -1.0;
    pg_rise = -1.0;
    pg_fall = -1.0;
    iso_rise = -1.0;
    iso_fall = -1.0;
    fault_seen = 1'b0;
    oc_seen = 1'b0;
  endtask

  always @(posedge on) on_rise = $realtime;
  always @(negedge on) on_fall = $realtime;
  always @(posedge pg) pg_rise = $realtime;
  always @(negedge pg) pg_fall = $realtime;
  always @(posedge iso_n) iso_rise = $realtime;
  always @(negedge iso_n) iso_fall = $realtime;
  always @(fault or fault_oc) if (fault !== 1'b0 || fault_oc !== 1'b0) fault_seen = 1'b1;
  always @(oc) if (oc !== 1'b0) oc_seen = 1'b1;

  // Case bookkeeping
  string case_name;
  string first_error;
  int case_errors;
  int cases_failed;

  function automatic void fail(input string what);
    if (case_errors == 0) first_error = what;
    case_errors++;
  endfunction

  function automatic void check_time(input string what, input real from, input real to,
                                      input real want);
    if (from < 0.0 || to < 0.0) fail($sformatf("no %s", what));
    else if (to - from - want > 0.001 || want - (to - from) > 0.001)
      fail($sformatf("%s after %.3f ns, want %.3f ns", what, to - from, want));
  endfunction

  task automatic end_case();
    if (case_errors == 0) $display("case %s: pass", case_name);
    else begin
      cases_failed++;
      if (case_errors > 1)
        $display("case %s: FAIL %s (and %0d more)", case_name, first_error, case_errors - 1);
      else $display("case %s: FAIL %s", case_name, first_error);
    end
  endtask

  task automatic wait_cycles(input int cycles, input logic want_on, input logic want_iso_n);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (on === want_on && iso_n === want_iso_n) break;
      @(posedge clk);
      #1;
    end
  endtask

  // On and off at one rate
  // Settings change a few cycles before enable, so the synchronisers hold them when RAMP
  // starts. pg arrives within the least RAMP time at every rate, so ON follows on by the
  // least time and SETTLE exactly.
  task automatic case_rate(input logic [1:0] rate, input logic discharge);
    case_name = $sformatf("slew_%b_qod_%b", rate, discharge);
    first_error = "";
    case_errors = 0;

    @(posedge clk);
    #300;
    slew = rate;
    qod = discharge;
    repeat (4) @(posedge clk);
    clear_events();
    #300 enable = 1'b1;
    wait_cycles(ON_WAIT_CYCLES, 1'b1, 1'b1);
    if (on !== 1'b1 || iso_n !== 1'b1) fail("ON not reached");
    if (pg !== 1'b1) fail("pg low in ON");
    if (slew_q !== rate || qod_q !== discharge)
      fail($sformatf("slew_q %b and qod_q %b in ON", slew_q, qod_q));
    check_time("pg rise from on", on_rise, pg_rise, pg_delay(rate));
    check_time("iso_n rise from on", on_rise, iso_rise,
               (least_cycles(rate) + SETTLE_CYCLES) * PERIOD);

    repeat (HOLD_CYCLES) @(posedge clk);
    #1;
    if (on !== 1'b1 || iso_n !== 1'b1) fail("ON not held");

    #299 enable = 1'b0;
    wait_cycles(OFF_WAIT_CYCLES, 1'b0, 1'b0);
    if (on !== 1'b0 || iso_n !== 1'b0) fail("OFF not reached");
    check_time("on fall from iso_n", iso_fall, on_fall, PERIOD);

    repeat (HOLD_CYCLES) @(posedge clk);
    #1;
    if (on !== 1'b0 || iso_n !== 1'b0 || pg !== 1'b0) fail("OFF not held");
    if (pg_fall < on_fall || pg_fall - on_fall > PG_FALL_MOST)
      fail($sformatf("pg fall %.3f ns after on", pg_fall - on_fall));
    if (fault_seen) fail("fault raised");
    if (oc_seen) fail("oc raised");
    end_case();
  endtask

  // Sequence
  initial begin
    repeat (3) @(posedge clk);
    #200 rst_n = 1'b1;

    case_rate(2'b00, 1'b1);
    case_rate(2'b01, 1'b0);
    case_rate(2'b10, 1'b1);
    case_rate(2'b11, 1'b0);

    $display("macro_failures = %0d", cases_failed);
    $finish;
  end

endmodule
