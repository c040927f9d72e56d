`timescale 1ns / 1ps

// Unknown-output test of the sequencer from power-up and through reset

module reset_tb;

  localparam real PERIOD = 1000.0;
  localparam int SYNC_EDGES = 3;
  localparam int PG_DELAY = 8;
  localparam int RAMP_LEAST_CYCLES = 20;  // at slew 01
  localparam int RAMP_CYCLES_SLOW = 128;  // RAMP timeout at slew 1x
  localparam int ON_CYCLES = 60;  // from enable to ON, with the least ramp time
  localparam int RUN_CYCLES = 10000;

  // Left unknown at time zero
  logic clk, rst_n, enable, pg, oc, qod;
  logic [1:0] slew;
  logic on, iso_n, fault, fault_oc, qod_q;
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

  // Clock, started by the first case
  bit clock_run;

  initial begin
    wait (clock_run);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Stand-in power stage
  // pg rises PG_DELAY cycles after on and falls in the cycle after on falls. oc is set by an
  // overload while on is high, holds through OFF and clears in the first cycle of the next
  // on period. Both move on the falling clock edge, away from the edge the sequencer
  // samples on.
  bit stage_model;
  bit pg_blocked;
  bit overload;
  int ramp_cycles;
  logic on_before;

  always @(negedge clk)
    if (stage_model) begin
      if (on === 1'b1 && !pg_blocked) begin
        if (ramp_cycles < PG_DELAY) ramp_cycles++;
      end else ramp_cycles = 0;
      pg = (ramp_cycles >= PG_DELAY);

      if (on === 1'b1 && on_before !== 1'b1) oc = 1'b0;
      else if (on === 1'b1 && overload) oc = 1'b1;
      on_before = on;
    end

  // Sampling
  // Icarus returns 1 from $isunknown on a concatenation even when every bit is known, so each
  // output bit is passed in on its own.
  string case_name = "power_up";
  string first_unknown;
  int case_samples;
  int case_unknowns;
  int unknowns;
  bit watching;

  task automatic check_output(input string name, input logic value, input string after);
    if ($isunknown(value)) begin
      if (case_unknowns == 0)
        first_unknown = $sformatf("%s %b at %.1f ns after a %s", name, value, $realtime, after);
      case_unknowns++;
      unknowns++;
    end
  endtask

  task automatic sample(input string after);
    case_samples++;
    check_output("on", on, after);
    check_output("iso_n", iso_n, after);
    check_output("fault", fault, after);
    check_output("fault_oc", fault_oc, after);
    check_output("slew_q[1]", slew_q[1], after);
    check_output("slew_q[0]", slew_q[0], after);
    check_output("qod_q", qod_q, after);
  endtask

  always @(clk)
    if (watching) begin
      #1;
      sample("clock edge");
    end

  always @(rst_n)
    if (watching) begin
      #1;
      sample("reset edge");
    end

  // Watchdog
  int cycles;

  always @(posedge clk) begin
    cycles++;
    if (cycles > RUN_CYCLES) begin
      $display("case %s: FAIL watchdog, still running after %0d cycles", case_name, RUN_CYCLES);
      $fatal(1, "watchdog ended the run");
    end
  end

  // Case bookkeeping
  task automatic begin_case(input string name);
    case_name = name;
    case_samples = 0;
    case_unknowns = 0;
    first_unknown = "";
  endtask

  task automatic end_case();
    if (case_samples == 0) begin
      $display("case %s: FAIL no samples taken", case_name);
      $fatal(1, "case without samples");
    end
    if (case_unknowns == 0) $display("case %s: pass", case_name);
    else $display("case %s: FAIL %0d unknown samples, first %s", case_name, case_unknowns,
                  first_unknown);
  endtask

  // A case that cannot bring the sequencer to its state has checked nothing, so it ends the run.
  task automatic setup_failed(input string what);
    $display("case %s: FAIL %s", case_name, what);
    $fatal(1, "bench could not set up the case");
  endtask

  task automatic wait_outputs(input logic [3:0] want, input int limit, input string what);
    repeat (limit) begin
      @(negedge clk);
      if ({on, iso_n, fault, fault_oc} === want) return;
    end
    setup_failed({what, " not reached"});
  endtask

  // The cases after power-up run at slew 01 with qod low, so a reset in an on period has
  // settings other than its own to clear.
  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    enable = 1'b0;
    slew = 2'b01;
    qod = 1'b0;
    pg_blocked = 1'b0;
    overload = 1'b0;
    oc = 1'b0;
    repeat (2) @(posedge clk);
    #300 rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // Brings the sequencer into a state and returns just after the edge that entered it.
  task automatic enter(input string state);
    if (state == "ramp" || state == "settle" || state == "on" || state == "drain"
        || state == "trip") begin
      @(posedge clk);
      #300 enable = 1'b1;
      repeat (SYNC_EDGES) @(posedge clk);
    end
    if (state == "ramp") begin
      @(posedge clk);
    end else if (state == "settle") begin
      wait_outputs(4'b1000, 5, "RAMP");
      repeat (RAMP_LEAST_CYCLES + 4) @(posedge clk);
      if (pg !== 1'b1) setup_failed("pg not high in SETTLE");
    end else if (state == "on" || state == "drain" || state == "trip") begin
      wait_outputs(4'b1100, ON_CYCLES, "ON");
      @(posedge clk);
    end
    if (state == "drain") begin
      #300 enable = 1'b0;
      repeat (SYNC_EDGES) @(posedge clk);
    end else if (state == "trip") begin
      #300 overload = 1'b1;
      wait_outputs(4'b0011, SYNC_EDGES + 2, "FAULT on a trip");
      @(posedge clk);
    end else if (state == "fault") begin
      pg_blocked = 1'b1;
      @(posedge clk);
      #300 enable = 1'b1;
      wait_outputs(4'b0010, 80, "FAULT");
      @(posedge clk);
    end
  endtask

  // Cases
  task automatic case_power_up();
    begin_case("power_up");
    watching = 1'b1;
    #100 rst_n = 1'b0;
    #400 clock_run = 1'b1;
    repeat (4) @(posedge clk);
    end_case();
  endtask

  task automatic case_reset_inputs();
    logic levels[4] = '{1'b0, 1'b1, 1'bx, 1'bz};
    begin_case("reset_inputs");
    foreach (levels[enable_level])
      foreach (levels[pg_level])
        foreach (levels[oc_level]) begin
          @(posedge clk);
          #300;
          enable = levels[enable_level];
          pg = levels[pg_level];
          oc = levels[oc_level];
          slew = {levels[(oc_level + 1) % 4], levels[(oc_level + 2) % 4]};
          qod = levels[(pg_level + 3) % 4];
          repeat (2) @(posedge clk);
        end
    end_case();
  endtask

  task automatic case_release_inputs();
    real phases[4] = '{0.0, 0.5, 500.0, 999.5};
    begin_case("release_inputs");
    foreach (phases[phase])
      for (int levels = 0; levels < 8; levels++) begin
        @(negedge clk);
        rst_n = 1'b0;
        enable = levels[2];
        pg = levels[1];
        oc = levels[0];
        slew = 2'(levels + phase);
        qod = levels[0] ^ phase[0];
        repeat (2) @(posedge clk);
        #(phases[phase]) rst_n = 1'b1;
        repeat (30) @(posedge clk);
      end
    end_case();
  endtask

  task automatic case_sequence();
    begin_case("sequence_after_release");
    stage_model = 1'b1;
    restart();
    #300 enable = 1'b1;
    wait_outputs(4'b1100, ON_CYCLES, "ON");
    enable = 1'b0;
    wait_outputs(4'b0000, 10, "OFF after DRAIN");
    // a timeout at a slow rate, with the discharge select changed
    pg_blocked = 1'b1;
    slew = 2'b11;
    qod = 1'b1;
    enable = 1'b1;
    wait_outputs(4'b0010, SYNC_EDGES + RAMP_CYCLES_SLOW + 10, "FAULT");
    enable = 1'b0;
    slew = 2'b01;
    qod = 1'b0;
    wait_outputs(4'b0000, 10, "OFF after FAULT");

    // trip, then a new period with the trip still latched
    pg_blocked = 1'b0;
    enable = 1'b1;
    wait_outputs(4'b1100, ON_CYCLES, "ON");
    overload = 1'b1;
    wait_outputs(4'b0011, 10, "FAULT on a trip");
    overload = 1'b0;
    enable = 1'b0;
    wait_outputs(4'b0000, 10, "OFF after the trip");
    enable = 1'b1;
    wait_outputs(4'b1100, ON_CYCLES, "ON after the trip");
    enable = 1'b0;
    wait_outputs(4'b0000, 10, "OFF");
    end_case();
  endtask

  task automatic case_reset_in(input string state, input logic [3:0] want);
    real phases[5] = '{0.5, 250.0, 500.0, 750.0, 999.5};
    begin_case({"reset_in_", state});
    foreach (phases[phase]) begin
      restart();
      enter(state);
      #(phases[phase]);
      if ({on, iso_n, fault, fault_oc} !== want) setup_failed({state, " not reached"});
      rst_n = 1'b0;
      enable = 1'b1;
      pg_blocked = 1'b0;
      overload = 1'b0;
      repeat (2) @(posedge clk);
      #300 rst_n = 1'b1;
      wait_outputs(4'b1100, ON_CYCLES, "ON after reset");
      enable = 1'b0;
      wait_outputs(4'b0000, 10, "OFF");
    end
    end_case();
  endtask

  // Sequence
  initial begin
    case_power_up();
    case_reset_inputs();
    case_release_inputs();
    case_sequence();
    case_reset_in("ramp", 4'b1000);
    case_reset_in("settle", 4'b1000);
    case_reset_in("on", 4'b1100);
    case_reset_in("drain", 4'b1000);
    case_reset_in("fault", 4'b0010);
    case_reset_in("trip", 4'b0011);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
