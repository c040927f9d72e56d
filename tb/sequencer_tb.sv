`timescale 1ns / 1ps

// Self-checking testbench for the sequencer around a behavioural power stage

module sequencer_tb;

  localparam real PERIOD = 1000.0;
  localparam int SYNC_EDGES = 3;
  localparam int OFF_CYCLES = 4;
  localparam int OC_BLANK_CYCLES = 4;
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
  logic on, iso_n, fault, fault_oc;

  sequencer dut (
      .clk,
      .rst_n,
      .enable,
      .pg,
      .oc,
      .on,
      .iso_n,
      .fault,
      .fault_oc
  );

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
  // when every bit is known, so each output is tested alone.
  logic [2:0] pg_history = '0;
  logic [2:0] oc_history = '0;
  logic on_before = 1'b0;
  logic iso_before = 1'b0;
  logic fault_oc_before = 1'b0;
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
    end

    pg_history = {pg_history[1:0], pg};
    oc_history = {oc_history[1:0], oc};
    on_before = on;
    iso_before = iso_n;
    fault_oc_before = fault_oc;
    reset_between = 1'b0;
  end

  // Stimulus helpers
  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    enable = 1'b0;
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

  // Turns the switch on from OFF and waits for isolation to be released.
  task automatic power_on(output int at);
    bit reached;
    drive_enable(1'b1, 300.0, at);
    wait_outputs(OUT_ON, SYNC_EDGES + RAMP_LEAST_CYCLES + SETTLE_CYCLES + 10, reached);
    if (!reached) fail("ON not reached");
  endtask

  // Runs into the ramp timeout with enable held high.
  task automatic reach_fault();
    bit reached;
    int at;
    rail_stuck = 1'b1;
    drive_enable(1'b1, 300.0, at);
    wait_outputs(OUT_FAULT, SYNC_EDGES + RAMP_CYCLES + 10, reached);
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
