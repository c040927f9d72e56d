Design review findings
======================

The plan was reviewed twice before the circuits were built, by reading and hand
calculation only. The first review (R1 to R10) was applied to the plan before any
design work. The cases of the second review (S1 to S3) were checked against the
built circuits and the sequencer. The overcurrent trip, the low-power off state,
the ramp rates and the drawing of the whole macro had a review of their own (P1
to P5) before they were designed, and so did the drawing of the leaves and the
off state of oc_sense (L1 to L3), and the assembly of the macro with its views
(A1 to A5). F1 and F2 are slips in drawing the power stage, planted as faults.
Each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The power-good rows sampled mismatch at tt only, so ss_cold, ss_hot and
       ff_hot were never judged.
     - high
     - The pg_rise and pg_hysteresis rows list all four corners, 20 samples at
       each.
     - ``pg`` bench, rows pg_rise and pg_hysteresis (80 sampled runs)
   * - R2
     - With 11 to 16 um² loads in weak inversion, the worst of 20 hysteresis
       samples at ss_cold fell to 10 to 15 mV against 20 mV.
     - high
     - Loads in strong inversion with 24 um² of gate each (2/12 um). The
       cross-coupled to diode ratio is 1.25, because 1.5 gave 108 mV and put
       the rising trip at 93 %.
     - ``pg`` bench, row pg_hysteresis
   * - R3
     - With VCORE at 0 V both latch inputs are low, so the level shifter powered
       up in the state its loading favoured (on), and a VCORE dropout left it on.
     - high
     - A VCORE-present detector forces ``on5`` low below about 1 V, and both
       latch nodes carry equal loads. The detector also clears the power-good
       comparator, which would otherwise keep a good state through the
       dropout.
     - ``startup`` bench, cases A, B and D
   * - R4
     - With IREF missing or VDD5 still ramping, the comparator's dead first
       stage read as good, and the sequencer released isolation onto a dead rail.
     - high
     - A dead first stage reads not good, and ``pg`` is the AND of the
       comparator and ``bias_ok``.
     - ``startup`` bench, case C; ``top`` bench, reference-missing case
   * - R5
     - A one-cycle disable from ON let RAMP read the last period's synchronised
       pg, go to SETTLE and then to FAULT.
     - high
     - Enable is a level, and OFF leaves only when the synchronised pg is low.
     - ``top`` bench, one-cycle disable case
   * - R6
     - A 10 mV/us triangle read the hysteresis 10 mV high through the 0.5 us tap
       filter.
     - medium
     - The pg bench slews at most 0.5 mV/us near each trip.
     - ``pg`` bench
   * - R7
     - The top bench gated the 10 mA sink with ``iso_n``, a lighter load than
       the one specified.
     - medium
     - The sink stays on for the whole run, and ``iso_n`` drives a kit
       isolation cell.
     - ``top`` bench
   * - R8
     - Fixed rail metal resistors ignored the sheet corner and temperature.
     - low
     - The rail metal is the kit's res_generic_m3 and res_generic_m4, sized
       from the straps that layout/switch_array.tcl draws.
     - ``drop`` and ``stage_drop`` benches at every corner; tests/straps.tcl
       fails when the resistors and the drawn straps disagree
   * - R9
     - While on, about 110 mVpp of core-rail bounce couples into the gate, not
       tens of mV.
     - low
     - Driver toggles are counted on the level-shifter outputs and on the gate
       crossing VDD5/2, which this ripple cannot reach.
     - ``bounce_on`` bench, row bounce_on_driver
   * - R10
     - The level shifter's worst contention is the fs set (slow NMOS, fast PMOS),
       not ss_cold.
     - low
     - The level shifter is sized against fs at 1.62 V, 5.5 V and -40 °C.
     - ``make crossings``, corner fs_contention of crossings/crossings.toml,
       level-shifter block bench (schematic: on in 2.3 ns, off in 1.4 ns, the
       detector in 46 ns); doc/corners.rst
   * - S1
     - The detector's pull-up was a bias_mirror leg. With IREF lost together with
       VCORE, it carried no current, the header kept its gate charge, and VSW
       followed VCORE back up with no ramp.
     - high
     - The detector's load is a long grounded-gate PMOS from VDD5, which does not
       depend on the reference.
     - ``startup`` bench, case E (VCORE and IREF drop out together, IREF returns
       last)
   * - S2
     - ``enable`` reached the state register without a synchroniser, so a request
       in the setup window could hang the sequencer or jump to a wrong state.
     - high
     - ``enable`` passes its own two-flop synchroniser (two to three cycles of
       latency, at least 2 us low to be seen).
     - ``top`` bench requests between clock edges; ``logic`` bench cases
       enable_rise_sweep, enable_fall_sweep and enable_pulse_sweep move the edge
       across 37 phases of clk (tb/sequencer_tb.sv)
   * - S3
     - A one-cycle disable in RAMP as pg arrives left the old pg in the
       synchroniser, so OFF went back to RAMP, RAMP took the stale pg and SETTLE
       ended in FAULT.
     - high
     - OFF stays at least four cycles before it tests the synchronised pg.
     - ``logic`` bench case disable_across_pg: a one-cycle disable from five
       cycles before to five after pg rises, at eight phases of clk, 88 runs,
       each ending in ON with no fault (tb/sequencer_tb.sv)
   * - F1
     - In layout/switch_array.tcl the loop that stacks met3, via2 and via3 from
       the vd straps to each row's drain bus starts one row late, so the drains
       of 20 units float.
     - high
     - Planted as tests/faults/strap_via_row_missing.patch.
     - ``signoff run signoff/power_stage.toml``, LVS fails on switch_array
   * - F2
     - Once the array is drawn, the rows simulate its extraction, so a header
       entered with 8 units in the schematic moves no figure.
     - medium
     - The fault tests/faults/header_eight_units.patch runs against the drawn
       array.
     - ``signoff run signoff/power_stage.toml``, LVS fails on switch_array
   * - P1
     - Enable, disable, enable. Once the bias is gated off, the sense source
       would keep about 1.6 V for milliseconds while VSW falls to 0 V, so the
       trip comparator would see a trip at the next turn-on and every turn-on
       after the first would end in FAULT.
     - high
     - An NMOS in oc_sense clamps the sense source to VSS while ``on5`` is low,
       and the trip latch is held in reset from the start of each on period
       until ``bias_ok`` is high.
     - ``top_fault`` bench, case C (enable back two cycles after ``on`` falls,
       ON with no trip), row top_fault
   * - P2
     - With the bias gated, OFF's wait for pg to fall passes at once. A rail
       still charged (a large decoupling, or a floating idle rail) gives pg
       3.5 us into RAMP, and the load would be released while the gate is
       still far below VSW plus a threshold.
     - high
     - RAMP accepts pg only after a least time for its rate, 32, 20, 48 and
       60 cycles at slew 00, 01, 10 and 11. That covers the bias start and
       the gate's climb to within 0.5 V of VDD5, which takes longest at
       ss_cold (VDD5 at 5.5 V), not at ss_hot as planned (doc/failures.rst).
     - ``drop`` bench figure gate_us, row ramp_least (at most 32 us at every
       corner); ``rise_modes`` figures gate_01_us to gate_11_us, rows
       ramp_least_01 to ramp_least_11; ``logic`` bench cases ramp_least_time
       and rate_least_time (every rate); ``top_fault`` bench, case D (slew 10, qod low, a
       re-enable 20 us after a turn-off onto the charged rail ends in ON with
       the rail held), row top_fault
   * - P3
     - A 1 ohm short in ON. pg falls through the tap filter at about the time
       the trip fires, and a latch cleared by ``on`` falling would never report
       the trip when the sequencer saw the pg loss first.
     - medium
     - The latch holds until the next on period starts. FAULT sets
       ``fault_oc`` whenever the synchronised ``oc`` is high, and RAMP acts on
       ``oc`` only after its first four cycles.
     - ``logic`` bench cases on_trip_after_pg_lost and stale_trip;
       ``top_fault`` bench, case A, row top_fault
   * - P4
     - The planned slow ramp rates gave 15 to 40 us into 1 nF against the
       specification's 2 to 20 us.
     - medium
     - Rates of 3, 6, 2 and 1.6 uA, each held to 2 to 20 us at every
       corner.
     - ``rise_modes`` bench, rows rise_rate_01 to rise_rate_11 (2 to 20 us)
       and rise_window_01 to rise_window_11, which hold the two slow rates
       to at most 18 us at every corner (the slowest, slew 11 at ss_hot, is
       17.4 us); the same bench at the thirteen crossings (doc/corners.rst)
   * - P5
     - Once the macro's rails are drawn and extracted for capacitance only, the
       drop and trip rows would run on ideal metal.
     - medium
     - The rail nets are to be extracted with resistance, or carried as kit
       metal resistors computed from the drawn rails, with a test that fails
       when the two disagree.
     - The rails are carried as kit metal resistors computed from the drawn
       plates (scripts/routes.tcl from layout/tetrail.tcl's route report);
       tests/routes.tcl fails when spice/tetrail.spice and the drawing
       disagree. ``drop`` and ``oc_trip`` run on them.
   * - L1
     - A leaf row on the array's V_DS at which the trip latch sets cannot
       hold one window at every corner, because that V_DS moves from about
       27 mV at ff_hot to 64 mV at ss_hot with the array's resistance.
     - high
     - The leaf row is the header current at which the latch sets, 25 to
       100 mA, with the drawn switch_array as the header in the leaf's bench
       and both leaves listed in the configuration.
     - ``signoff run signoff/oc_sense.toml``, row oc_sense_trip
       (benches/leaf_oc_sense.sp)
   * - L2
     - Once assembled, the nets between leaves, the rails and the spacing
       between neighbouring leaves exist only in the macro cell, which no
       leaf configuration sees.
     - high
     - The assembly writes a flattened copy of the macro with its own
       configuration, and the inter-leaf loads are computed from the drawn
       nets.
     - ``signoff run signoff/tetrail_macro.toml``: DRC in both tools and LVS
       of the flattened macro and of its copy in a 1.8 V n-well ring, the LEF
       check, and row macro_rise on the extracted macro. The wire loads of
       spice/tetrail.spice are Magic's extraction of the drawn wiring
       (tests/routes.tcl). Fault shift_at_north_edge.patch is caught by DRC.
   * - L3
     - VCORE first and VDD5 ramping over 1 ms: a trip latch that settles
       tripped at power-up makes FAULT report ``fault_oc`` for a domain that
       never drew current, and a DC start cannot define a latch that holds a
       trip through OFF.
     - medium
     - The latch is shown to power up untripped in both supply orders with
       10 us and 1 ms VDD5 ramps, and the benches that judge the off state
       or the latch start from a VDD5 ramp.
     - ``powerup_trip`` bench, row powerup_trip (at every corner, and with
       six mismatch samples at tt in a separate run); ``iq`` bench, rows
       iq_off_powerup and iq_off_powerup_every_corner; ``top_fault`` bench,
       figure oc_start inside fault_ok
   * - A1
     - oc_sense senses the array at vd and vs, which in the drawing are one
       net each with the rails, so LVS and a capacitance-only extraction pass
       a tap anywhere on them; tapped on the routed rails the trip falls to
       about 28 mA while oc_trip still reads about 50 mA.
     - high
     - switch_array brings out two Kelvin taps, vd_tap and vs_tap, each
       through a 2 by 2 um rmetal5 segment from the strap at the centre, so
       each is a net of its own; oc_sense connects to them only.
     - LVS of switch_array in ``signoff run signoff/power_stage.toml`` and of
       the flattened macro in tetrail_macro; fault tap_on_header.patch (tap
       wire over its resistor) is caught by LVS; rows oc_trip, oc_sense_trip
   * - A2
     - A floorplan with oc_sense over one of the array's headers feeds that
       rail from one end, about 22 mV of drop at ss_hot where the netlist
       reads 18 mV, and VDD5 and VSS could not cross the array on met4.
     - medium
     - Both headers are fed along their whole length: VCORE by a met4 plate
       58.8 um tall from the west edge, VSW by the met3 header itself run out
       to the south edge. oc_sense faces the array's spine side. VDD5 and VSS
       do not cross the array; the only metal over it is the two taps on
       met5.
     - tests/routes.tcl (route report against spice/tetrail.spice) and
       tests/straps.tcl (header to array centre); rows drop and drop_stretch
   * - A3
     - IREF exported as a logic input in the LEF and the Verilog view could
       be buffered or tied off by an integrator's flow.
     - high
     - IREF is DIRECTION INOUT, USE ANALOG in the LEF and an inout outside
       ``USE_POWER_PINS`` in rtl/tetrail.v.
     - tests/pins.tcl (name, direction and use across the LEF, the Verilog
       view, spice/tetrail.spice and the datasheet), with its cases
       pins_iref_input.lef and pins_iref_guarded.v
   * - A4
     - The datasheet listed the sequencer's pins as the macro's, while the
       GDS, LEF and Verilog view hold only the analog leaves.
     - medium
     - The datasheet gives the hard macro's pins and the soft sequencer's
       pins in two tables and says that the integrator synthesises and
       places the sequencer.
     - tests/pins.tcl reads the macro's table; tb/macro_tb.sv runs the
       sequencer against rtl/tetrail.v to ON and back to OFF
   * - A5
     - An integrator's 1.8 V cells abutting the macro come within 2.0 um of a
       5 V n-well, and a LEF that blocks only drawn metal lets routes cross
       the comparator's inputs and the gate node.
     - medium
     - Every leaf sits 2.6 um inside the outline behind a VSS tap ring, and
       the LEF obstructs met1 to met4 from the ring inwards, with the pins
       reached from the edge only.
     - DRC of tetrail_ring (the flattened macro in a 1.8 V n-well ring) in
       tetrail_macro; signoff's LEF check; fault shift_at_north_edge.patch

The crossings of ``make crossings`` (fs and sf at both temperatures with both
supplies high and both low, ss cold with the least gate drive, ff hot with both
supplies low, and the passives against the transistors) added no failing case:
every row held at all thirteen on the extracted stage. doc/corners.rst has the
figures.
