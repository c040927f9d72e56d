`timescale 1ns / 1ps

// Self-checking testbench for the sequencer around a behavioural power stage

module sequencer_tb;

  localparam real PERIOD = 1000.0;
  localparam int SYNC_EDGES = 3;
  localparam int OFF_CYCLES = 4;
  localparam int OC_BLANK_CYCLES = 4;
  // least RAMP time and RAMP timeout at the default rate, slew 00
  localparam int RAMP_LEAST_CYCLES = 32;
  localparam int RAMP_CYCLES = 64;
  localparam int SETTLE_CYCLES = 16;
  localparam int CASE_CYCLES = 40000;

  localparam real VDD = 1.8;
  localparam real PG_RISE = 0.9 * VDD;
  localparam real PG_FALL = PG_RISE - 0.05;
  localparam real RISE_SLOPE = VDD / 8000.0;  // V/ns
  localparam real FALL_SLOPE = 0.01;  // 10 mA into 1 nF
  localparam real PULL_SLOPE = 0.05;
  localparam real STEP = 10.0;
  localparam real OC_CLEAR_DELAY = 200.0;

  // {on, iso_n, fault, fault_oc}
  localparam logic [3:0] OUT_OFF = 4'b0000;
  localparam logic [3:0] OUT_RAMP = 4'b1000;  // also SETTLE and DRAIN
  localparam logic [3:0] OUT_ON = 4'b1100;
  localparam logic [3:0] OUT_FAULT = 4'b0010;
  localparam logic [3:0] OUT_TRIP = 4'b0011;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic pg = 1'b0;
  logic oc = 1'b0;
  logic [1:0] slew = 2'b00;
  logic qod = 1'b1;
  logic on, iso_n, fault, fault_oc;
  logic [1:0] slew_q;
  logic qod_q;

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

  // Ramp rates
  // Least RAMP time and RAMP timeout at 3, 6, 2 and 1.6 uA, for slew 00 to 11
  function automatic int least_cycles(input logic [1:0] rate);
    case (rate)
      2'b00: return 32;
      2'b01: return 20;
      2'b10: return 48;
      default: return 60;
    endcase
  endfunction

  function automatic int timeout_cycles(input logic [1:0] rate);
    case (rate)
      2'b00: return 64;
      2'b01: return 64;
      2'b10: return 128;
      default: return 128;
    endcase
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  // Clock edges
  // Edges are counted from the time rather than by a process on clk, so that a task woken
  // by the same edge never reads a stale count. An event at an edge belongs to that edge.
  function automatic int edges();
    if ($realtime < PERIOD / 2) return 0;
    return int'($floor(($realtime - PERIOD / 2) / PERIOD)) + 1;
  endfunction

  function automatic real edge_time(int index);
    return PERIOD / 2 + (index - 1) * PERIOD;
  endfunction

  // Power stage
  real vsw = 0.0;
  real rise_slope = RISE_SLOPE;
  bit rail_stuck;  // the gate never ramps, so pg never comes
  bit rail_pulled;  // rail shorted to ground
  bit rail_held;  // rail kept up with the switch open
  bit overload;  // load above the trip level

  // Trip latch
  // An overload sets oc while the switch is on. The latch holds through OFF and clears
  // oc_clear_delay after on rises again, and a trip cannot set it before then.
  real oc_clear_delay = OC_CLEAR_DELAY;
  real oc_clear_at = -1.0;
  logic on_step = 1'b0;

  // The stage steps 3 ns off the 10 ns grid, so pg and oc never move on a clock edge.
  initial begin
    #3;
    forever begin
      if (rail_pulled) vsw = vsw - PULL_SLOPE * STEP;
      else if (on === 1'b1) begin
        if (!rail_stuck) vsw = vsw + rise_slope * STEP;
      end else if (!rail_held) vsw = vsw - FALL_SLOPE * STEP;
      if (vsw > VDD) vsw = VDD;
      if (vsw < 0.0) vsw = 0.0;
      if (vsw >= PG_RISE) pg = 1'b1;
      else if (vsw < PG_FALL) pg = 1'b0;

      if (on === 1'b1 && on_step !== 1'b1) oc_clear_at = $realtime + oc_clear_delay;
      on_step = on;
      if (oc_clear_at >= 0.0 && $realtime >= oc_clear_at) begin
        oc = 1'b0;
        oc_clear_at = -1.0;
      end
      if (on === 1'b1 && overload && oc_clear_at < 0.0) oc = 1'b1;
      #(STEP);
    end
  end

  // Output events
  int on_rise, on_fall, iso_rise, iso_fall, fault_rise, fault_fall, pg_rise, pg_fall;
  int fault_oc_rise, fault_oc_fall, oc_rise, oc_fall;
  int setting_change;

  task automatic clear_events();
    on_rise = -1;
    on_fall = -1;
    iso_rise = -1;
    iso_fall = -1;
    fault_rise = -1;
    fault_fall = -1;
    pg_rise = -1;
    pg_fall = -1;
    fault_oc_rise = -1;
    fault_oc_fall = -1;
    oc_rise = -1;
    oc_fall = -1;
    setting_change = -1;
  endtask

  always @(posedge on) if (on_rise < 0) on_rise = edges();
  always @(negedge on) if (on_fall < 0) on_fall = edges();
  always @(posedge iso_n) if (iso_rise < 0) iso_rise = edges();
  always @(negedge iso_n) if (iso_fall < 0) iso_fall = edges();
  always @(posedge fault) if (fault_rise < 0) fault_rise = edges();
  always @(negedge fault) if (fault_fall < 0) fault_fall = edges();
  always @(posedge pg) if (pg_rise < 0) pg_rise = edges();
  always @(negedge pg) if (pg_fall < 0) pg_fall = edges();
  always @(posedge fault_oc) if (fault_oc_rise < 0) fault_oc_rise = edges();
  always @(negedge fault_oc) if (fault_oc_fall < 0) fault_oc_fall = edges();
  always @(posedge oc) if (oc_rise < 0) oc_rise = edges();
  always @(negedge oc) if (oc_fall < 0) oc_fall = edges();
  always @(slew_q or qod_q) if (setting_change < 0) setting_change = edges();

  // Case bookkeeping
  string case_name = "start";
  string where = "";
  string first_error;
  int case_errors;
  int case_first_edge;
  int cases_failed;
  int invariant_failures;

  task automatic begin_case(input string name);
    case_name = name;
    where = "";
    first_error = "";
    case_errors = 0;
    case_first_edge = edges();
  endtask

  function automatic void fail(input string what);
    if (case_errors == 0) begin
      if (where == "") first_error = what;
      else first_error = {where, ", ", what};
    end
    case_errors++;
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

  function automatic void invariant(input string what);
    invariant_failures++;
    fail($sformatf("invariant: %s before edge %0d", what, edges()));
  endfunction

  // Invariants and watchdog
  // The block reads the values held up to each rising edge, before the edge updates them.
  // iso_n may stay high for the synchroniser delay after pg falls, so it is checked against
  // pg three edges back, and a rise of fault_oc against oc in the same way. On the exits to
  // FAULT the table drops on and iso_n at the same edge, so those exits and reset are exempt
  // from the isolation order check. Icarus returns 1 from $isunknown on a concatenation even
  // when every bit is known, so each output is tested alone. slew_q and qod_q may change
  // only in reset or on the rise of on, which marks the exit from OFF to RAMP, and then
  // take slew and qod from three edges back.
  logic [2:0] pg_history = '0;
  logic [2:0] oc_history = '0;
  logic [5:0] slew_history = '0;  // slew at the last three edges, the oldest on top
  logic [2:0] qod_history = '1;
  logic on_before = 1'b0;
  logic iso_before = 1'b0;
  logic fault_oc_before = 1'b0;
  logic [1:0] slew_q_before = 2'b00;
  logic qod_q_before = 1'b1;
  bit reset_between;
  bit outputs_known;

  always @(negedge rst_n) reset_between = 1'b1;

  always @(posedge clk) begin
    if (edges() - case_first_edge > CASE_CYCLES) begin
      $display("case %s: FAIL watchdog, still running after %0d cycles", case_name, CASE_CYCLES);
      $fatal(1, "watchdog ended the run");
    end

    if (outputs_known) begin
      if ($isunknown(on) || $isunknown(iso_n) || $isunknown(fault) || $isunknown(fault_oc))
        invariant("outputs unknown");
      if (iso_n === 1'b1 && (on !== 1'b1 || pg_history[2] !== 1'b1))
        invariant("iso_n high without on and pg");
      if (on === 1'b1 && fault === 1'b1) invariant("on and fault high together");
      if (fault_oc === 1'b1 && fault !== 1'b1) invariant("fault_oc high without fault");
      if (fault_oc === 1'b1 && fault_oc_before !== 1'b1 && oc_history[2] !== 1'b1)
        invariant("fault_oc rose without oc");
      if (on_before === 1'b1 && on === 1'b0 && iso_before === 1'b1 && fault !== 1'b1
          && !reset_between)
        invariant("on fell in the same cycle as iso_n");
      if (rst_n === 1'b0 && outputs() !== OUT_OFF) invariant("outputs not off in reset");
      if ($isunknown(slew_q) || $isunknown(qod_q)) invariant("slew_q or qod_q unknown");
      if (rst_n === 1'b0 && (slew_q !== 2'b00 || qod_q !== 1'b1))
        invariant("slew_q or qod_q not at its reset value in reset");
      if (rst_n === 1'b1 && !reset_between) begin
        if (on === 1'b1 && on_before !== 1'b1) begin
          if (slew_q !== slew_history[5:4] || qod_q !== qod_history[2])
            invariant($sformatf("slew_q %b qod_q %b on the rise of on, want %b %b", slew_q,
                                qod_q, slew_history[5:4], qod_history[2]));
        end else if (slew_q !== slew_q_before || qod_q !== qod_q_before)
          invariant("slew_q or qod_q changed without on rising");
      end
    end

    pg_history = {pg_history[1:0], pg};
    oc_history = {oc_history[1:0], oc};
    slew_history = {slew_history[3:0], slew};
    qod_history = {qod_history[1:0], qod};
    on_before = on;
    iso_before = iso_n;
    fault_oc_before = fault_oc;
    slew_q_before = slew_q;
    qod_q_before = qod_q;
    reset_between = 1'b0;
  end

  // Stimulus helpers
  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    enable = 1'b0;
    slew = 2'b00;
    qod = 1'b1;
    rail_stuck = 1'b0;
    rail_pulled = 1'b0;
    rail_held = 1'b0;
    rise_slope = RISE_SLOPE;
    overload = 1'b0;
    oc = 1'b0;
    oc_clear_at = -1.0;
    oc_clear_delay = OC_CLEAR_DELAY;
    #1 outputs_known = 1'b1;
    repeat (3) @(negedge clk);
    #(PERIOD * 0.2) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    clear_events();
  endtask

  // Changes enable at a phase after the next rising edge and returns the edges counted so far.
  task automatic drive_enable(input logic level, input real offset, output int at);
    @(posedge clk);
    #(offset);
    enable = level;
    at = edges();
  endtask

  // Sets an overload at a phase after the next rising edge and returns the edges counted so far.
  task automatic drive_overload(input real offset, output int at);
    @(posedge clk);
    #(offset);
    overload = 1'b1;
    at = edges();
  endtask

  task automatic wait_edge(input int index);
    while (edges() < index) @(posedge clk);
  endtask

  function automatic logic [3:0] outputs();
    return {on, iso_n, fault, fault_oc};
  endfunction

  function automatic void expect_outputs(input logic [3:0] want, input string what);
    if (outputs() !== want) fail($sformatf("outputs %b %s, want %b", outputs(), what, want));
  endfunction

  function automatic void expect_setting(input logic [1:0] want_slew, input logic want_qod,
                                         input string what);
    if (slew_q !== want_slew || qod_q !== want_qod)
      fail($sformatf("slew_q %b qod_q %b %s, want %b %b", slew_q, qod_q, what, want_slew,
                     want_qod));
  endfunction

  // Checks slew_q and qod_q after each of the next cycles.
  task automatic hold_setting(input logic [1:0] want_slew, input logic want_qod,
                              input int cycles, input string what);
    repeat (cycles) begin
      @(negedge clk);
      if (slew_q !== want_slew || qod_q !== want_qod) begin
        fail($sformatf("slew_q %b qod_q %b after edge %0d %s, want %b %b", slew_q, qod_q,
                       edges(), what, want_slew, want_qod));
        return;
      end
    end
  endtask

  task automatic wait_outputs(input logic [3:0] want, input int limit, output bit reached);
    reached = 1'b0;
    repeat (limit) begin
      @(negedge clk);
      if (outputs() === want) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  // Checks the outputs after every edge up to and including edge last.
  task automatic hold_through(input logic [3:0] want, input int last);
    while (edges() < last) begin
      @(negedge clk);
      if (outputs() !== want) begin
        fail($sformatf("outputs %b after edge %0d, want %b", outputs(), edges(), want));
        return;
      end
    end
  endtask

  task automatic hold_outputs(input logic [3:0] want, input int cycles);
    hold_through(want, edges() + cycles);
  endtask

  task automatic wait_pg_rise(input int limit);
    repeat (limit) begin
      if (pg_rise >= 0) return;
      @(negedge clk);
    end
    fail("pg never rose");
  endtask

  function automatic void check_edge(input string what, input int got, input int base,
                                     input int after);
    if (got < 0) fail($sformatf("no %s, want it at edge +%0d", what, after));
    else if (got - base != after)
      fail($sformatf("%s at edge +%0d, want +%0d", what, got - base, after));
  endfunction

  function automatic void check_none(input string what, input int got);
    if (got >= 0) fail($sformatf("%s at edge %0d, want none", what, got));
  endfunction

  function automatic void check_latency(input string what, input int got, input real changed);
    real latency;
    latency = edge_time(got) - changed;
    if (got >= 0 && (latency < 2.0 * PERIOD || latency > 3.0 * PERIOD))
      fail($sformatf("%s %.1f ns after enable, want 2 to 3 cycles", what, latency));
  endfunction

  // Turns the switch on from OFF at the rate set on slew and waits for isolation to be released.
  task automatic power_on(output int at);
    bit reached;
    drive_enable(1'b1, 300.0, at);
    wait_outputs(OUT_ON, SYNC_EDGES + least_cycles(slew) + SETTLE_CYCLES + 10, reached);
    if (!reached) fail("ON not reached");
  endtask

  // Runs into the ramp timeout at the rate set on slew with enable held high.
  task automatic reach_fault();
    bit reached;
    int at;
    rail_stuck = 1'b1;
    drive_enable(1'b1, 300.0, at);
    wait_outputs(OUT_FAULT, SYNC_EDGES + timeout_cycles(slew) + 10, reached);
    if (!reached) fail("FAULT not reached");
  endtask

  // State table cases
  task automatic case_off_idle();
    begin_case("off_idle");
    restart();
    hold_outputs(OUT_OFF, 40);
    check_none("on rise", on_rise);
    end_case();
  endtask

  task automatic case_off_to_ramp();
    int at;
    begin_case("off_to_ramp");
    restart();
    drive_enable(1'b1, 300.0, at);
    hold_through(OUT_OFF, at + SYNC_EDGES - 1);
    hold_outputs(OUT_RAMP, 3);
    check_edge("on rise", on_rise, at, SYNC_EDGES);
    end_case();
  endtask

  task automatic case_ramp_to_settle();
    int at;
    bit reached;
    begin_case("ramp_to_settle");
    restart();
    drive_enable(1'b1, 300.0, at);
    wait_pg_rise(20);
    expect_outputs(OUT_RAMP, "when pg rose");
    wait_outputs(OUT_ON, RAMP_LEAST_CYCLES + SETTLE_CYCLES + 4, reached);
    if (!reached) fail("ON not reached after pg");
    hold_through(OUT_ON, on_rise + RAMP_CYCLES + 8);
    check_edge("iso_n rise", iso_rise, on_rise, RAMP_LEAST_CYCLES + SETTLE_CYCLES);
    check_none("fault", fault_rise);
    end_case();
  endtask

  task automatic case_settle_to_on();
    int at;
    begin_case("settle_to_on");
    restart();
    drive_enable(1'b1, 300.0, at);
    wait_pg_rise(20);
    hold_through(OUT_RAMP, on_rise + RAMP_LEAST_CYCLES + SETTLE_CYCLES - 1);
    hold_outputs(OUT_ON, 100);
    check_edge("iso_n rise", iso_rise, on_rise, RAMP_LEAST_CYCLES + SETTLE_CYCLES);
    end_case();
  endtask

  task automatic case_ramp_timeout();
    int at;
    begin_case("ramp_timeout");
    restart();
    rail_stuck = 1'b1;
    drive_enable(1'b1, 300.0, at);
    hold_through(OUT_OFF, at + SYNC_EDGES - 1);
    hold_through(OUT_RAMP, at + SYNC_EDGES + RAMP_CYCLES - 1);
    hold_outputs(OUT_FAULT, 10);
    check_edge("on rise", on_rise, at, SYNC_EDGES);
    check_edge("fault", fault_rise, on_rise, RAMP_CYCLES);
    check_edge("on fall", on_fall, on_rise, RAMP_CYCLES);
    check_none("iso_n rise", iso_rise);
    end_case();
  endtask

  // pg arrives in the last cycle that the timeout still lets it through.
  task automatic case_ramp_pg_last_cycle();
    int at;
    bit reached;
    begin_case("ramp_pg_last_cycle");
    restart();
    rise_slope = PG_RISE / ((RAMP_CYCLES - 2.5) * PERIOD);
    drive_enable(1'b1, 300.0, at);
    wait_outputs(OUT_ON, SYNC_EDGES + RAMP_CYCLES + SETTLE_CYCLES + 10, reached);
    if (!reached) fail("ON not reached");
    check_edge("pg rise", pg_rise, on_rise, RAMP_CYCLES - 3);
    check_edge("iso_n rise", iso_rise, pg_rise, SYNC_EDGES + SETTLE_CYCLES);
    check_none("fault", fault_rise);
    end_case();
  endtask

  // pg arrives one cycle too late and the timeout wins.
  task automatic case_ramp_pg_one_late();
    int at;
    bit reached;
    begin_case("ramp_pg_one_late");
    restart();
    rise_slope = PG_RISE / ((RAMP_CYCLES - 1.5) * PERIOD);
    drive_enable(1'b1, 300.0, at);
    wait_outputs(OUT_FAULT, SYNC_EDGES + RAMP_CYCLES + 10, reached);
    if (!reached) fail("FAULT not reached");
    hold_outputs(OUT_FAULT, 10);
    check_edge("pg rise", pg_rise, on_rise, RAMP_CYCLES - 2);
    check_edge("fault", fault_rise, on_rise, RAMP_CYCLES);
    check_edge("on fall", on_fall, on_rise, RAMP_CYCLES);
    check_none("iso_n rise", iso_rise);
    end_case();
  endtask

  task automatic case_ramp_to_off();
    int at;
    begin_case("ramp_to_off");
    restart();
    drive_enable(1'b1, 300.0, at);
    wait_edge(at + SYNC_EDGES);
    drive_enable(1'b0, 640.0, at);
    hold_through(OUT_RAMP, at + SYNC_EDGES - 1);
    hold_outputs(OUT_OFF, 30);
    check_edge("on fall", on_fall, at, SYNC_EDGES);
    check_none("pg rise", pg_rise);
    check_none("iso_n rise", iso_rise);
    check_none("fault", fault_rise);
    end_case();
  endtask

  task automatic case_settle_to_fault();
    int at;
    begin_case("settle_to_fault");
    restart();
    drive_enable(1'b1, 300.0, at);
    wait_pg_rise(20);
    wait_edge(on_rise + RAMP_LEAST_CYCLES + 8);
    #250 rail_pulled = 1'b1;
    hold_outputs(OUT_RAMP, SYNC_EDGES - 1);
    hold_outputs(OUT_FAULT, 20);
    check_edge("fault", fault_rise, pg_fall, SYNC_EDGES);
    check_edge("on fall", on_fall, pg_fall, SYNC_EDGES);
    check_none("iso_n rise", iso_rise);
    end_case();
  endtask

  task automatic case_settle_to_off();
    int at;
    begin_case("settle_to_off");
    restart();
    drive_enable(1'b1, 300.0, at);
    wait_pg_rise(20);
    wait_edge(on_rise + RAMP_LEAST_CYCLES + 6);
    drive_enable(1'b0, 820.0, at);
    hold_through(OUT_RAMP, at + SYNC_EDGES - 1);
    hold_outputs(OUT_OFF, 30);
    check_edge("on fall", on_fall, at, SYNC_EDGES);
    check_none("iso_n rise", iso_rise);
    check_none("fault", fault_rise);
    end_case();
  endtask

  task automatic case_on_drain_off();
    int at;
    begin_case("on_drain_off");
    restart();
    power_on(at);
    clear_events();
    drive_enable(1'b0, 430.0, at);
    hold_through(OUT_ON, at + SYNC_EDGES - 1);
    hold_outputs(OUT_RAMP, 1);
    hold_outputs(OUT_OFF, 30);
    check_edge("iso_n fall", iso_fall, at, SYNC_EDGES);
    check_edge("on fall", on_fall, at, SYNC_EDGES + 1);
    check_none("fault", fault_rise);
    end_case();
  endtask

  task automatic case_on_to_fault();
    int at;
    begin_case("on_to_fault");
    restart();
    power_on(at);
    clear_events();
    @(posedge clk);
    #570 rail_pulled = 1'b1;
    hold_outputs(OUT_ON, SYNC_EDGES - 1);
    hold_outputs(OUT_FAULT, 30);
    check_edge("fault", fault_rise, pg_fall, SYNC_EDGES);
    check_edge("iso_n fall", iso_fall, pg_fall, SYNC_EDGES);
    check_edge("on fall", on_fall, pg_fall, SYNC_EDGES);
    end_case();
  endtask

  task automatic case_fault_held();
    begin_case("fault_held");
    restart();
    reach_fault();
    rail_stuck = 1'b0;
    clear_events();
    hold_outputs(OUT_FAULT, 2 * RAMP_CYCLES);
    check_none("fault fall", fault_fall);
    check_none("on rise", on_rise);
    end_case();
  endtask

  task automatic case_fault_cleared();
    int at;
    bit reached;
    begin_case("fault_cleared");
    restart();
    reach_fault();
    rail_stuck = 1'b0;
    clear_events();
    drive_enable(1'b0, 650.0, at);
    hold_through(OUT_FAULT, at + SYNC_EDGES - 1);
    hold_outputs(OUT_OFF, 10);
    check_edge("fault fall", fault_fall, at, SYNC_EDGES);
    check_none("on rise", on_rise);
    drive_enable(1'b1, 120.0, at);
    wait_outputs(OUT_ON, 60, reached);
    if (!reached) fail("ON not reached after the fault was cleared");
    check_edge("on rise", on_rise, at, SYNC_EDGES);
    end_case();
  endtask

  // enable comes back while the sequencer is in DRAIN.
  task automatic case_drain_request_kept();
    int at;
    bit reached;
    begin_case("drain_request_kept");
    restart();
    power_on(at);
    clear_events();
    drive_enable(1'b0, 400.0, at);
    wait_edge(at + SYNC_EDGES);
    #300 enable = 1'b1;
    expect_outputs(OUT_RAMP, "in DRAIN");
    wait_outputs(OUT_ON, 60, reached);
    if (!reached) fail("ON not reached after DRAIN");
    check_edge("iso_n fall", iso_fall, at, SYNC_EDGES);
    check_edge("on fall", on_fall, at, SYNC_EDGES + 1);
    check_edge("on rise", on_rise, at, SYNC_EDGES + 1 + OFF_CYCLES);
    check_edge("iso_n rise", iso_rise, on_rise, RAMP_LEAST_CYCLES + SETTLE_CYCLES);
    check_none("fault", fault_rise);
    end_case();
  endtask

  // The rail stays up after the switch opens, so OFF must wait for pg to fall.
  task automatic case_off_waits_for_pg();
    int at;
    bit reached;
    begin_case("off_waits_for_pg");
    restart();
    power_on(at);
    rail_held = 1'b1;
    clear_events();
    drive_enable(1'b0, 610.0, at);
    wait_edge(at + SYNC_EDGES + 3);
    #350 enable = 1'b1;
    hold_outputs(OUT_OFF, 30);
    check_none("on rise", on_rise);
    if (pg !== 1'b1) fail("pg fell while the rail was held");
    @(posedge clk);
    #180 rail_held = 1'b0;
    wait_outputs(OUT_ON, 60, reached);
    if (!reached) fail("ON not reached after pg fell");
    check_edge("on rise", on_rise, pg_fall, SYNC_EDGES);
    check_none("fault", fault_rise);
    end_case();
  endtask

  // pg arrives at several points around the least ramp time, and SETTLE is entered at the
  // later of the least time and the synchroniser delay after pg.
  task automatic case_ramp_least_time();
    int cycles[7] = '{8, 16, 28, 29, 30, 31, 36};
    int at;
    int settle;
    begin_case("ramp_least_time");
    foreach (cycles[index]) begin
      where = "";
      restart();
      where = $sformatf("pg %0d cycles into RAMP", cycles[index]);
      rise_slope = PG_RISE / ((cycles[index] + 0.5) * PERIOD);
      drive_enable(1'b1, 300.0, at);
      hold_through(OUT_OFF, at + SYNC_EDGES - 1);
      settle = RAMP_LEAST_CYCLES;
      if (cycles[index] + SYNC_EDGES > settle) settle = cycles[index] + SYNC_EDGES;
      hold_through(OUT_RAMP, at + SYNC_EDGES + settle + SETTLE_CYCLES - 1);
      hold_outputs(OUT_ON, 5);
      check_edge("on rise", on_rise, at, SYNC_EDGES);
      check_edge("pg rise", pg_rise, on_rise, cycles[index]);
      check_edge("iso_n rise", iso_rise, on_rise, settle + SETTLE_CYCLES);
      check_none("fault", fault_rise);
    end
    end_case();
  endtask

  // Trips inside and just after the blanking at the start of RAMP, and one that reaches the
  // state register together with pg at the least time, where the trip must win.
  task automatic case_ramp_trip();
    int cycles[5] = '{1, 2, 3, 12, RAMP_LEAST_CYCLES - SYNC_EDGES};
    int at;
    int want;
    begin_case("ramp_trip");
    foreach (cycles[index]) begin
      where = "";
      restart();
      where = $sformatf("trip %0d cycles into RAMP", cycles[index]);
      drive_enable(1'b1, 300.0, at);
      wait_edge(at + SYNC_EDGES + cycles[index] - 1);
      drive_overload(450.0, at);
      want = OC_BLANK_CYCLES + 1;
      if (cycles[index] + SYNC_EDGES > want) want = cycles[index] + SYNC_EDGES;
      hold_through(OUT_RAMP, on_rise + want - 1);
      hold_outputs(OUT_TRIP, 10);
      check_edge("oc rise", oc_rise, on_rise, cycles[index]);
      check_edge("fault", fault_rise, on_rise, want);
      check_edge("fault_oc", fault_oc_rise, on_rise, want);
      check_edge("on fall", on_fall, on_rise, want);
      check_none("iso_n rise", iso_rise);
    end
    end_case();
  endtask

  task automatic case_settle_trip();
    int at;
    begin_case("settle_trip");
    restart();
    drive_enable(1'b1, 300.0, at);
    wait_pg_rise(20);
    wait_edge(on_rise + RAMP_LEAST_CYCLES + 5);
    drive_overload(620.0, at);
    if (pg !== 1'b1) fail("pg low at the trip");
    hold_through(OUT_RAMP, at + SYNC_EDGES - 1);
    hold_outputs(OUT_TRIP, 20);
    check_edge("fault", fault_rise, oc_rise, SYNC_EDGES);
    check_edge("fault_oc", fault_oc_rise, oc_rise, SYNC_EDGES);
    check_edge("on fall", on_fall, oc_rise, SYNC_EDGES);
    check_none("iso_n rise", iso_rise);
    end_case();
  endtask

  // The trip flag stays with fault until enable is withdrawn and falls with it.
  task automatic case_on_trip();
    int at;
    begin_case("on_trip");
    restart();
    power_on(at);
    clear_events();
    drive_overload(270.0, at);
    hold_through(OUT_ON, at + SYNC_EDGES - 1);
    hold_outputs(OUT_TRIP, 30);
    check_edge("fault", fault_rise, oc_rise, SYNC_EDGES);
    check_edge("fault_oc", fault_oc_rise, oc_rise, SYNC_EDGES);
    check_edge("iso_n fall", iso_fall, oc_rise, SYNC_EDGES);
    check_edge("on fall", on_fall, oc_rise, SYNC_EDGES);
    drive_enable(1'b0, 730.0, at);
    hold_through(OUT_TRIP, at + SYNC_EDGES - 1);
    hold_outputs(OUT_OFF, 10);
    check_edge("fault fall", fault_fall, at, SYNC_EDGES);
    check_edge("fault_oc fall", fault_oc_fall, at, SYNC_EDGES);
    end_case();
  endtask

  // pg is lost first and the trip follows one edge later, so FAULT is entered on pg and
  // fault_oc follows one cycle after fault.
  task automatic case_on_trip_after_pg_lost();
    int at;
    begin_case("on_trip_after_pg_lost");
    restart();
    power_on(at);
    clear_events();
    @(posedge clk);
    #570 rail_pulled = 1'b1;
    #50;
    if (pg !== 1'b0) fail("pg did not fall");
    drive_overload(380.0, at);
    hold_through(OUT_ON, pg_fall + SYNC_EDGES - 1);
    hold_outputs(OUT_FAULT, 1);
    hold_outputs(OUT_TRIP, 20);
    check_edge("oc rise", oc_rise, pg_fall, 1);
    check_edge("fault", fault_rise, pg_fall, SYNC_EDGES);
    check_edge("on fall", on_fall, pg_fall, SYNC_EDGES);
    check_edge("fault_oc", fault_oc_rise, oc_rise, SYNC_EDGES);
    end_case();
  endtask

  // A disable and a trip reach the state register together, and the disable wins.
  task automatic case_on_trip_with_disable();
    int at;
    begin_case("on_trip_with_disable");
    restart();
    power_on(at);
    clear_events();
    @(posedge clk);
    #440;
    enable = 1'b0;
    overload = 1'b1;
    at = edges();
    hold_through(OUT_ON, at + SYNC_EDGES - 1);
    hold_outputs(OUT_RAMP, 1);
    hold_outputs(OUT_OFF, 20);
    check_edge("oc rise", oc_rise, at, 0);
    check_edge("iso_n fall", iso_fall, at, SYNC_EDGES);
    check_edge("on fall", on_fall, at, SYNC_EDGES + 1);
    check_none("fault", fault_rise);
    end_case();
  endtask

  // The trip latch still holds the last period's trip when RAMP starts. It clears after each
  // of these delays from the rise of on, the last one just before the edge that ends the
  // blanking, and the sequencer must reach ON without a fault.
  task automatic case_stale_trip();
    real delays[5] = '{3.0, 480.0, 985.0, 1730.0, 2985.0};
    int clears[5] = '{0, 0, 0, 1, 2};
    int at;
    bit reached;
    begin_case("stale_trip");
    foreach (delays[index]) begin
      where = "";
      restart();
      where = $sformatf("latch cleared %.0f ns after on", delays[index]);
      power_on(at);
      drive_overload(270.0, at);
      wait_outputs(OUT_TRIP, SYNC_EDGES + 2, reached);
      if (!reached) fail("FAULT not reached on the trip");
      overload = 1'b0;
      clear_events();

      drive_enable(1'b0, 510.0, at);
      hold_through(OUT_TRIP, at + SYNC_EDGES - 1);
      hold_outputs(OUT_OFF, 8);
      check_edge("fault fall", fault_fall, at, SYNC_EDGES);
      check_edge("fault_oc fall", fault_oc_fall, at, SYNC_EDGES);
      if (oc !== 1'b1) fail("oc cleared in OFF");

      oc_clear_delay = delays[index];
      drive_enable(1'b1, 300.0, at);
      wait_outputs(OUT_ON, SYNC_EDGES + RAMP_LEAST_CYCLES + SETTLE_CYCLES + 10, reached);
      if (!reached) fail(fault === 1'b1 ? "ended in FAULT" : "ON not reached");
      check_edge("on rise", on_rise, at, SYNC_EDGES);
      check_edge("oc fall", oc_fall, on_rise, clears[index]);
      check_edge("iso_n rise", iso_rise, on_rise, RAMP_LEAST_CYCLES + SETTLE_CYCLES);
      check_none("fault", fault_rise);
    end
    end_case();
  endtask

  // Ramp rate and discharge select
  // pg arrives at several points before the least time of each rate, and SETTLE is entered
  // at the later of that least time and the synchroniser delay after pg.
  task automatic case_rate_least_time();
    int cycles[4];
    int at;
    int least;
    int settle;
    begin_case("rate_least_time");
    for (int rate = 0; rate < 4; rate++) begin
      least = least_cycles(2'(rate));
      cycles = '{8, least - 4, least - 3, least - 2};
      foreach (cycles[index]) begin
        where = "";
        restart();
        where = $sformatf("slew %b, pg %0d cycles into RAMP", 2'(rate), cycles[index]);
        slew = 2'(rate);
        rise_slope = PG_RISE / ((cycles[index] + 0.5) * PERIOD);
        drive_enable(1'b1, 300.0, at);
        hold_through(OUT_OFF, at + SYNC_EDGES - 1);
        settle = least;
        if (cycles[index] + SYNC_EDGES > settle) settle = cycles[index] + SYNC_EDGES;
        hold_through(OUT_RAMP, at + SYNC_EDGES + settle + SETTLE_CYCLES - 1);
        hold_outputs(OUT_ON, 5);
        check_edge("on rise", on_rise, at, SYNC_EDGES);
        check_edge("pg rise", pg_rise, on_rise, cycles[index]);
        check_edge("iso_n rise", iso_rise, on_rise, settle + SETTLE_CYCLES);
        check_none("fault", fault_rise);
        expect_setting(2'(rate), 1'b1, "in ON");
      end
    end
    end_case();
  endtask

  // The rail never comes up, and RAMP times out at each rate's timeout.
  task automatic case_rate_timeout();
    int at;
    int timeout;
    begin_case("rate_timeout");
    for (int rate = 0; rate < 4; rate++) begin
      where = "";
      restart();
      where = $sformatf("slew %b", 2'(rate));
      timeout = timeout_cycles(2'(rate));
      slew = 2'(rate);
      rail_stuck = 1'b1;
      drive_enable(1'b1, 300.0, at);
      hold_through(OUT_OFF, at + SYNC_EDGES - 1);
      hold_through(OUT_RAMP, at + SYNC_EDGES + timeout - 1);
      hold_outputs(OUT_FAULT, 10);
      check_edge("on rise", on_rise, at, SYNC_EDGES);
      check_edge("fault", fault_rise, on_rise, timeout);
      check_edge("on fall", on_fall, on_rise, timeout);
      check_none("iso_n rise", iso_rise);
      expect_setting(2'(rate), 1'b1, "in FAULT");
    end
    end_case();
  endtask

  // At each rate pg arrives in the last cycle that the timeout still lets it through, and
  // then one cycle too late, where the timeout wins.
  task automatic case_rate_pg_at_timeout();
    int at;
    int timeout;
    bit reached;
    begin_case("rate_pg_at_timeout");
    for (int rate = 0; rate < 4; rate++) begin
      timeout = timeout_cycles(2'(rate));

      where = "";
      restart();
      where = $sformatf("slew %b, pg in the last cycle", 2'(rate));
      slew = 2'(rate);
      rise_slope = PG_RISE / ((timeout - 2.5) * PERIOD);
      drive_enable(1'b1, 300.0, at);
      wait_outputs(OUT_ON, SYNC_EDGES + timeout + SETTLE_CYCLES + 10, reached);
      if (!reached) fail(fault === 1'b1 ? "ended in FAULT" : "ON not reached");
      check_edge("pg rise", pg_rise, on_rise, timeout - 3);
      check_edge("iso_n rise", iso_rise, pg_rise, SYNC_EDGES + SETTLE_CYCLES);
      check_none("fault", fault_rise);

      where = "";
      restart();
      where = $sformatf("slew %b, pg one cycle late", 2'(rate));
      slew = 2'(rate);
      rise_slope = PG_RISE / ((timeout - 1.5) * PERIOD);
      drive_enable(1'b1, 300.0, at);
      wait_outputs(OUT_FAULT, SYNC_EDGES + timeout + 10, reached);
      if (!reached) fail("FAULT not reached");
      hold_outputs(OUT_FAULT, 10);
      check_edge("pg rise", pg_rise, on_rise, timeout - 2);
      check_edge("fault", fault_rise, on_rise, timeout);
      check_edge("on fall", on_fall, on_rise, timeout);
      check_none("iso_n rise", iso_rise);
    end
    end_case();
  endtask

  // At the two slow rates pg arrives after the fast rates' timeout and well before the slow
  // rates' own, which must not fault.
  task automatic case_slow_rate_late_pg();
    logic [1:0] rates[2] = '{2'b10, 2'b11};
    int cycles[3] = '{66, 90, 110};
    int at;
    bit reached;
    begin_case("slow_rate_late_pg");
    foreach (rates[rate])
      foreach (cycles[index]) begin
        where = "";
        restart();
        where = $sformatf("slew %b, pg %0d cycles into RAMP", rates[rate], cycles[index]);
        slew = rates[rate];
        rise_slope = PG_RISE / ((cycles[index] + 0.5) * PERIOD);
        drive_enable(1'b1, 300.0, at);
        wait_outputs(OUT_ON, SYNC_EDGES + cycles[index] + SYNC_EDGES + SETTLE_CYCLES + 10,
                     reached);
        if (!reached) fail(fault === 1'b1 ? "ended in FAULT" : "ON not reached");
        check_edge("pg rise", pg_rise, on_rise, cycles[index]);
        check_edge("iso_n rise", iso_rise, pg_rise, SYNC_EDGES + SETTLE_CYCLES);
        check_none("fault", fault_rise);
      end
    end_case();
  endtask

  // slew and qod are taken only on the exit from OFF. Changes in ON and in FAULT leave
  // slew_q and qod_q alone through those states and the OFF that follows, and the next
  // enable takes the new values.
  task automatic case_setting_held();
    int at;
    bit reached;
    begin_case("setting_held");
    restart();
    @(posedge clk);
    #150;
    slew = 2'b10;
    qod = 1'b0;
    hold_setting(2'b00, 1'b1, 10, "in OFF before enable");
    clear_events();
    power_on(at);
    check_edge("slew_q or qod_q change", setting_change, at, SYNC_EDGES);
    check_edge("iso_n rise", iso_rise, on_rise, least_cycles(2'b10) + SETTLE_CYCLES);
    expect_setting(2'b10, 1'b0, "in ON");

    where = "changed in ON";
    @(posedge clk);
    #370;
    slew = 2'b01;
    qod = 1'b1;
    hold_setting(2'b10, 1'b0, 20, "in ON");
    expect_outputs(OUT_ON, "after the change");

    where = "changed in FAULT";
    @(posedge clk);
    #570 rail_pulled = 1'b1;
    wait_outputs(OUT_FAULT, SYNC_EDGES + 5, reached);
    if (!reached) fail("FAULT not reached on the pg loss");
    expect_setting(2'b10, 1'b0, "on entering FAULT");
    @(posedge clk);
    #620;
    slew = 2'b11;
    qod = 1'b0;
    hold_setting(2'b10, 1'b0, 8, "in FAULT");
    @(posedge clk);
    #220 qod = 1'b1;
    hold_setting(2'b10, 1'b0, 8, "in FAULT");
    expect_outputs(OUT_FAULT, "after the changes");

    where = "OFF after FAULT";
    rail_pulled = 1'b0;
    drive_enable(1'b0, 480.0, at);
    wait_outputs(OUT_OFF, SYNC_EDGES + 2, reached);
    if (!reached) fail("OFF not reached");
    hold_setting(2'b10, 1'b0, 10, "in OFF");

    where = "next enable";
    clear_events();
    power_on(at);
    check_edge("slew_q or qod_q change", setting_change, at, SYNC_EDGES);
    check_edge("on rise", on_rise, at, SYNC_EDGES);
    check_edge("iso_n rise", iso_rise, on_rise, least_cycles(2'b11) + SETTLE_CYCLES);
    check_none("fault", fault_rise);
    expect_setting(2'b11, 1'b1, "in ON");

    where = "OFF after DRAIN";
    @(posedge clk);
    #90;
    slew = 2'b00;
    qod = 1'b0;
    drive_enable(1'b0, 310.0, at);
    wait_outputs(OUT_OFF, SYNC_EDGES + 3, reached);
    if (!reached) fail("OFF not reached");
    hold_setting(2'b11, 1'b1, 10, "in OFF");
    end_case();
  endtask

  // slew and qod pass two flops like enable, so a change made together with the enable
  // request is taken, and one made a cycle later waits for the next on period.
  task automatic case_setting_with_enable();
    int at;
    begin_case("setting_with_enable");
    restart();
    where = "changed with enable";
    @(posedge clk);
    #300;
    enable = 1'b1;
    slew = 2'b01;
    qod = 1'b0;
    at = edges();
    hold_through(OUT_OFF, at + SYNC_EDGES - 1);
    hold_outputs(OUT_RAMP, 2);
    check_edge("on rise", on_rise, at, SYNC_EDGES);
    expect_setting(2'b01, 1'b0, "in RAMP");

    restart();
    where = "changed a cycle after enable";
    drive_enable(1'b1, 300.0, at);
    @(posedge clk);
    #300;
    slew = 2'b11;
    qod = 1'b0;
    hold_through(OUT_OFF, at + SYNC_EDGES - 1);
    hold_outputs(OUT_RAMP, 2);
    check_edge("on rise", on_rise, at, SYNC_EDGES);
    expect_setting(2'b00, 1'b1, "in RAMP");
    end_case();
  endtask

  // A change of slew in RAMP does not move the least time of that RAMP.
  task automatic case_setting_in_ramp();
    int at;
    bit reached;
    begin_case("setting_in_ramp");
    restart();
    slew = 2'b11;
    qod = 1'b0;
    drive_enable(1'b1, 300.0, at);
    wait_edge(at + SYNC_EDGES + 2);
    #410;
    slew = 2'b01;
    qod = 1'b1;
    wait_outputs(OUT_ON, least_cycles(2'b11) + SETTLE_CYCLES + 10, reached);
    if (!reached) fail(fault === 1'b1 ? "ended in FAULT" : "ON not reached");
    check_edge("on rise", on_rise, at, SYNC_EDGES);
    check_edge("iso_n rise", iso_rise, on_rise, least_cycles(2'b11) + SETTLE_CYCLES);
    check_none("fault", fault_rise);
    expect_setting(2'b11, 1'b0, "in ON");
    end_case();
  endtask

  // Reset sets slew_q to 00 and qod_q to 1 at once, from any setting, and OFF does not
  // take the pins until it leaves for RAMP.
  task automatic case_setting_reset();
    int at;
    int asserted;
    bit reached;
    begin_case("setting_reset");
    restart();
    @(negedge clk);
    rst_n = 1'b0;
    slew = 2'b11;
    qod = 1'b0;
    hold_setting(2'b00, 1'b1, 3, "in reset");
    @(posedge clk);
    #600 rst_n = 1'b1;
    hold_setting(2'b00, 1'b1, 20, "in OFF after release");

    where = "in ON";
    slew = 2'b10;
    power_on(at);
    expect_setting(2'b10, 1'b0, "in ON");
    @(posedge clk);
    #460;
    asserted = edges();
    rst_n = 1'b0;
    #1;
    expect_setting(2'b00, 1'b1, "1 ns after reset");
    expect_outputs(OUT_OFF, "1 ns after reset");
    if (edges() != asserted) fail("bench crossed a clock edge");
    hold_setting(2'b00, 1'b1, 3, "in reset");

    where = "after release";
    clear_events();
    @(posedge clk);
    #700 rst_n = 1'b1;
    wait_outputs(OUT_ON, SYNC_EDGES + least_cycles(2'b10) + SETTLE_CYCLES + 10, reached);
    if (!reached) fail("ON not reached after reset");
    check_edge("slew_q or qod_q change", setting_change, on_rise, 0);
    expect_setting(2'b10, 1'b0, "in ON");
    end_case();
  endtask

  // Reset in every state
  task automatic case_reset_in(input string state, input real offset);
    logic [3:0] want;
    int at;
    int asserted;
    int released;
    bit reached;
    begin_case({"reset_in_", state});
    restart();
    if (state == "off") want = OUT_OFF;
    else if (state == "ramp") begin
      drive_enable(1'b1, 300.0, at);
      wait_edge(at + SYNC_EDGES + 2);
      want = OUT_RAMP;
    end else if (state == "settle") begin
      drive_enable(1'b1, 300.0, at);
      wait_pg_rise(20);
      wait_edge(on_rise + RAMP_LEAST_CYCLES + 4);
      want = OUT_RAMP;
    end else if (state == "on") begin
      power_on(at);
      wait_edge(edges() + 2);
      want = OUT_ON;
    end else if (state == "drain") begin
      power_on(at);
      drive_enable(1'b0, 250.0, at);
      wait_edge(at + SYNC_EDGES - 1);
      want = OUT_RAMP;
    end else if (state == "trip") begin
      power_on(at);
      drive_overload(350.0, at);
      wait_outputs(OUT_TRIP, SYNC_EDGES + 2, reached);
      if (!reached) fail("FAULT not reached on the trip");
      wait_edge(edges() + 2);
      want = OUT_TRIP;
    end else begin
      reach_fault();
      wait_edge(edges() + 2);
      want = OUT_FAULT;
    end

    // Assert between edges
    @(posedge clk);
    #(offset);
    expect_outputs(want, {"in ", state});
    asserted = edges();
    rst_n = 1'b0;
    #1;
    expect_outputs(OUT_OFF, "1 ns after reset");
    if (edges() != asserted) fail("bench crossed a clock edge");
    enable = 1'b1;
    rail_stuck = 1'b0;
    overload = 1'b0;
    hold_outputs(OUT_OFF, 3);

    // Release and run again
    clear_events();
    @(posedge clk);
    #700 rst_n = 1'b1;
    released = edges();
    wait_outputs(OUT_ON, 60, reached);
    if (!reached) fail("ON not reached after reset");
    check_edge("on rise", on_rise, released, OFF_CYCLES);
    check_none("fault", fault_rise);
    end_case();
  endtask

  // Enable edges across the clock period
  // Steps are short near the clock edge and long mid-cycle.
  localparam int PHASES = 37;
  real phase_offsets[PHASES];

  initial begin
    real fraction;
    for (int index = 0; index < PHASES; index++) begin
      fraction = real'(index) / (PHASES - 1);
      phase_offsets[index] = 0.5 + (PERIOD - 1.0)
          * (fraction - $sin(2.0 * 3.141592653589793 * fraction) / (2.0 * 3.141592653589793));
    end
  end

  task automatic case_enable_rise_sweep();
    int at;
    real changed;
    bit reached;
    begin_case("enable_rise_sweep");
    foreach (phase_offsets[index]) begin
      where = "";
      restart();
      where = $sformatf("rise at %.2f ns", phase_offsets[index]);
      drive_enable(1'b1, phase_offsets[index], at);
      changed = $realtime;
      wait_outputs(OUT_ON, 60, reached);
      if (!reached) fail("ON not reached");
      check_edge("on rise", on_rise, at, SYNC_EDGES);
      check_latency("on rise", on_rise, changed);
    end
    end_case();
  endtask

  task automatic case_enable_fall_sweep();
    int at;
    real changed;
    begin_case("enable_fall_sweep");
    foreach (phase_offsets[index]) begin
      where = "";
      restart();
      power_on(at);
      clear_events();
      where = $sformatf("fall at %.2f ns", phase_offsets[index]);
      drive_enable(1'b0, phase_offsets[index], at);
      changed = $realtime;
      hold_through(OUT_ON, at + SYNC_EDGES - 1);
      hold_outputs(OUT_RAMP, 1);
      hold_outputs(OUT_OFF, 10);
      check_edge("iso_n fall", iso_fall, at, SYNC_EDGES);
      check_edge("on fall", on_fall, at, SYNC_EDGES + 1);
      check_latency("iso_n fall", iso_fall, changed);
    end
    end_case();
  endtask

  task automatic case_enable_pulse_sweep();
    real widths[5] = '{2000.0, 2300.0, 3100.0, 4700.0, 7000.0};
    int at;
    int back;
    int want;
    real changed;
    bit reached;
    begin_case("enable_pulse_sweep");
    foreach (phase_offsets[index]) begin
      where = "";
      restart();
      power_on(at);
      foreach (widths[width]) begin
        clear_events();
        where = $sformatf("%.0f ns low at %.2f ns", widths[width], phase_offsets[index]);
        drive_enable(1'b0, phase_offsets[index], at);
        changed = $realtime;
        #(widths[width]) enable = 1'b1;
        back = edges();
        if ($realtime == edge_time(back)) fail("bench put enable on a clock edge");
        wait_edge(at + SYNC_EDGES + 1);
        wait_outputs(OUT_ON, 80, reached);
        if (!reached) fail("ON not reached after the pulse");
        want = SYNC_EDGES + 1 + OFF_CYCLES;
        if (back - at + SYNC_EDGES > want) want = back - at + SYNC_EDGES;
        check_edge("iso_n fall", iso_fall, at, SYNC_EDGES);
        check_edge("on fall", on_fall, at, SYNC_EDGES + 1);
        check_edge("on rise", on_rise, at, want);
        check_latency("iso_n fall", iso_fall, changed);
        check_none("fault", fault_rise);
      end
    end
    end_case();
  endtask

  // One-cycle disable across the arrival of pg and across the end of the least ramp time
  // The 1 us low pulse spans exactly one edge at any of these phases, so the sequencer sees
  // it for one cycle and must come back to ON.
  task automatic case_disable_across_pg();
    real phases[8] = '{1.5, 97.0, 233.3, 418.0, 500.5, 689.9, 871.0, 998.5};
    string names[2] = '{"pg", "the least time"};
    int anchors[2];
    int at;
    int start;
    int runs;
    bit reached;
    begin_case("disable_across_pg");

    restart();
    drive_enable(1'b1, 300.0, at);
    wait_pg_rise(20);
    anchors = '{pg_rise - on_rise, RAMP_LEAST_CYCLES};

    foreach (anchors[anchor])
      foreach (phases[phase]) begin
        for (int shift = -5; shift <= 5; shift++) begin
          where = "";
          restart();
          where = $sformatf("pulse %0d cycles from %s at %.1f ns", shift, names[anchor],
                            phases[phase]);
          drive_enable(1'b1, 300.0, at);
          start = at + SYNC_EDGES + anchors[anchor] + shift;
          if (start <= edges()) fail("bench could not place the pulse");
          wait_edge(start);
          clear_events();
          #(phases[phase]) enable = 1'b0;
          #(PERIOD) enable = 1'b1;
          wait_edge(start + SYNC_EDGES + 1);
          wait_outputs(OUT_ON, 80, reached);
          if (!reached) fail(fault === 1'b1 ? "ended in FAULT" : "ON not reached");
          hold_outputs(OUT_ON, 5);
          check_edge("on fall", on_fall, start, SYNC_EDGES);
          check_edge("on rise", on_rise, start, SYNC_EDGES + OFF_CYCLES);
          check_none("fault", fault_rise);
          runs++;
        end
      end
    where = "";
    if (runs != 2 * 8 * 11) fail($sformatf("%0d runs, want %0d", runs, 2 * 8 * 11));
    end_case();
  endtask

  // Sequence
  initial begin
    clear_events();

    case_off_idle();
    case_off_to_ramp();
    case_ramp_to_settle();
    case_settle_to_on();
    case_ramp_timeout();
    case_ramp_pg_last_cycle();
    case_ramp_pg_one_late();
    case_ramp_to_off();
    case_settle_to_fault();
    case_settle_to_off();
    case_on_drain_off();
    case_on_to_fault();
    case_fault_held();
    case_fault_cleared();
    case_drain_request_kept();
    case_off_waits_for_pg();
    case_ramp_least_time();
    case_ramp_trip();
    case_settle_trip();
    case_on_trip();
    case_on_trip_after_pg_lost();
    case_on_trip_with_disable();
    case_stale_trip();

    case_rate_least_time();
    case_rate_timeout();
    case_rate_pg_at_timeout();
    case_slow_rate_late_pg();
    case_setting_held();
    case_setting_with_enable();
    case_setting_in_ramp();
    case_setting_reset();

    case_reset_in("off", 150.0);
    case_reset_in("ramp", 333.0);
    case_reset_in("settle", 620.0);
    case_reset_in("on", 777.0);
    case_reset_in("drain", 450.0);
    case_reset_in("fault", 910.0);
    case_reset_in("trip", 64.0);

    case_enable_rise_sweep();
    case_enable_fall_sweep();
    case_enable_pulse_sweep();
    case_disable_across_pg();

    $display("failures = %0d", cases_failed + invariant_failures);
    $finish;
  end

endmodule
