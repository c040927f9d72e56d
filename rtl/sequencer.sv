`timescale 1ns / 1ps

// Power sequencer for the header switch, on the 1 MHz clock of the core domain.
// An enable request turns the switch on (on) with the ramp rate (slew_q) and discharge select
// (qod_q) that slew and qod held as it started, and power-good is accepted only after a least
// ramp time that depends on the rate. Isolation is released (iso_n) once power-good has then
// held for 16 cycles, and it is taken back one cycle before the switch opens. A missing or lost
// power-good or an overcurrent trip (oc) turns the switch off and holds fault, with fault_oc
// for a trip, until enable is withdrawn.

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic pg,
    input  logic oc,
    input  logic [1:0] slew,
    input  logic qod,
    output logic on,
    output logic iso_n,
    output logic fault,
    output logic fault_oc,
    output logic [1:0] slew_q,
    output logic qod_q
);

  localparam int OFF_CYCLES = 4;
  localparam int OC_BLANK_CYCLES = 4;
  // Least RAMP time at each ramp current, with slew_q 00, 01, 10 and 11. Each covers the bias
  // start and the gate's climb to within 0.5 V of VDD5 at every corner with at least 10 % to
  // spare (drop.gate_us and rise_modes.gate_01_us to gate_11_us, slowest at ss_cold).
  localparam int RAMP_LEAST_CYCLES_3UA = 32;
  localparam int RAMP_LEAST_CYCLES_6UA = 20;
  localparam int RAMP_LEAST_CYCLES_2UA = 48;
  localparam int RAMP_LEAST_CYCLES_1P6UA = 60;
  // RAMP timeout at 3 and 6 uA, and at 2 and 1.6 uA
  localparam int RAMP_CYCLES_FAST = 64;
  localparam int RAMP_CYCLES_SLOW = 128;
  localparam int SETTLE_CYCLES = 16;
  localparam int COUNT_BITS = $clog2(RAMP_CYCLES_SLOW);

  localparam logic [COUNT_BITS-1:0] OFF_LAST = COUNT_BITS'(OFF_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] OC_BLANK_END = COUNT_BITS'(OC_BLANK_CYCLES);
  localparam logic [COUNT_BITS-1:0] RAMP_LEAST_LAST_3UA = COUNT_BITS'(RAMP_LEAST_CYCLES_3UA - 1);
  localparam logic [COUNT_BITS-1:0] RAMP_LEAST_LAST_6UA = COUNT_BITS'(RAMP_LEAST_CYCLES_6UA - 1);
  localparam logic [COUNT_BITS-1:0] RAMP_LEAST_LAST_2UA = COUNT_BITS'(RAMP_LEAST_CYCLES_2UA - 1);
  localparam logic [COUNT_BITS-1:0] RAMP_LEAST_LAST_1P6UA =
      COUNT_BITS'(RAMP_LEAST_CYCLES_1P6UA - 1);
  localparam logic [COUNT_BITS-1:0] RAMP_LAST_FAST = COUNT_BITS'(RAMP_CYCLES_FAST - 1);
  localparam logic [COUNT_BITS-1:0] RAMP_LAST_SLOW = COUNT_BITS'(RAMP_CYCLES_SLOW - 1);
  localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    RAMP   = 3'd1,
    SETTLE = 3'd2,
    ON     = 3'd3,
    DRAIN  = 3'd4,
    FAULT  = 3'd5
  } state_t;

  // Input synchronisers
  // enable comes from core logic on another clock, so the state register acts on it two
  // to three clk cycles after it changes. A low pulse is seen for certain only when it
  // spans a clk period plus setup and hold, so we ask for at least 2 us low. slew and qod
  // come from the same logic as static settings, each bit through its own two flops. A
  // change that reaches them in the same cycle as enable may be taken bit by bit from the
  // old or the new value, so they should be set before enable rises.
  logic enable_meta, enable_sync;
  logic pg_meta, pg_sync;
  logic oc_meta, oc_sync;
  logic [1:0] slew_meta, slew_sync;
  logic qod_meta, qod_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
      pg_meta <= 1'b0;
      pg_sync <= 1'b0;
      oc_meta <= 1'b0;
      oc_sync <= 1'b0;
      slew_meta <= 2'b00;
      slew_sync <= 2'b00;
      qod_meta <= 1'b1;
      qod_sync <= 1'b1;
    end else begin
      enable_meta <= enable;
      enable_sync <= enable_meta;
      pg_meta <= pg;
      pg_sync <= pg_meta;
      oc_meta <= oc;
      oc_sync <= oc_meta;
      slew_meta <= slew;
      slew_sync <= slew_meta;
      qod_meta <= qod;
      qod_sync <= qod_meta;
    end
  end

  // Ramp rate
  // slew_q is taken when RAMP starts and held to the next start, so the least time and the
  // timeout of a RAMP follow the rate the analog macro ramps at.
  logic [COUNT_BITS-1:0] ramp_least_last, ramp_last;

  always_comb begin
    case (slew_q)
      2'b00: begin
        ramp_least_last = RAMP_LEAST_LAST_3UA;
        ramp_last = RAMP_LAST_FAST;
      end
      2'b01: begin
        ramp_least_last = RAMP_LEAST_LAST_6UA;
        ramp_last = RAMP_LAST_FAST;
      end
      2'b10: begin
        ramp_least_last = RAMP_LEAST_LAST_2UA;
        ramp_last = RAMP_LAST_SLOW;
      end
      default: begin
        ramp_least_last = RAMP_LEAST_LAST_1P6UA;
        ramp_last = RAMP_LAST_SLOW;
      end
    endcase
  end

  // Next state
  // A disable request wins over every other exit. OFF waits OFF_CYCLES before it looks at
  // pg, because a pg from the last on period can still sit in the synchroniser and RAMP
  // would take it for a new one. The trip latch in the analog macro is cleared only when
  // the next on period starts, so RAMP ignores oc for its first OC_BLANK_CYCLES for the
  // same reason.
  state_t state, state_next;
  logic [COUNT_BITS-1:0] count;

  always_comb begin
    state_next = state;
    case (state)
      OFF:
        if (enable_sync && !pg_sync && count >= OFF_LAST) state_next = RAMP;
      RAMP:
        if (!enable_sync) state_next = OFF;
        else if (oc_sync && count >= OC_BLANK_END) state_next = FAULT;
        else if (pg_sync && count >= ramp_least_last) state_next = SETTLE;
        else if (count == ramp_last) state_next = FAULT;
      SETTLE:
        if (!enable_sync) state_next = OFF;
        else if (!pg_sync || oc_sync) state_next = FAULT;
        else if (count == SETTLE_LAST) state_next = ON;
      ON:
        if (!enable_sync) state_next = DRAIN;
        else if (!pg_sync || oc_sync) state_next = FAULT;
      // a new request waits in OFF
      DRAIN:
        state_next = OFF;
      FAULT:
        if (!enable_sync) state_next = OFF;
      default:
        state_next = OFF;
    endcase
  end

  // State, cycle count and outputs
  // rst_n is released without a synchroniser. The first edge after release moves only the
  // synchroniser flops and the lowest count bit, so a flop that leaves reset one edge late
  // does no harm. fault_oc is kept once set, so a trip that follows a pg loss into FAULT
  // still shows. slew_q and qod_q change only on the edge that leaves OFF for RAMP.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
      on <= 1'b0;
      iso_n <= 1'b0;
      fault <= 1'b0;
      fault_oc <= 1'b0;
      slew_q <= 2'b00;
      qod_q <= 1'b1;
    end else begin
      state <= state_next;
      if (state_next != state) count <= '0;
      else if (count != COUNT_MAX) count <= count + 1'b1;
      on <= (state_next == RAMP) || (state_next == SETTLE) || (state_next == ON)
          || (state_next == DRAIN);
      iso_n <= (state_next == ON);
      fault <= (state_next == FAULT);
      fault_oc <= (state_next == FAULT) && (oc_sync || fault_oc);
      if (state == OFF && state_next == RAMP) begin
        slew_q <= slew_sync;
        qod_q <= qod_sync;
      end
    end
  end

endmodule
