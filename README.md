# tetrail

tetrail is a power-switch macro for a 5 V microcontroller on SKY130. It connects a 1.8 V peripheral domain (VSW, 10 mA) to the core rail (VCORE) through an NMOS header of nfet_g5v0d10v5 devices whose gate is driven from the 5 V rail (VDD5), so the header needs no V_GS clamp and drops at most 40 mV. A constant current ramps the gate, so the domain rises as a source follower at a set dV/dt, and a fast pull-down turns it off. A comparator with hysteresis reports power-good (pg), and a SystemVerilog sequencer holds the domain's isolation until pg has settled. A sense unit beside the header trips the switch off within a few hundred nanoseconds when the domain draws more than about 60 mA, and reports it (oc, fault_oc). While the switch is off, the bias is gated off too, so the macro draws under 1 uA. Four ramp rates can be chosen (slew), and the discharge of the idle domain can be left off (qod) so that the domain keeps its charge. The analog part is a hard macro, delivered as GDS, LEF and a Verilog view for digital simulation (rtl/tetrail.v); the sequencer is soft IP that the integrator synthesises with the always-on logic and places beside it.

The technique is the per-block switched supply of the 65 nm wafer-scale work (Modern Semiconductor Technologies for Neuromorphic Hardware, Section 5.4), moved to SKY130's thick-oxide devices. There a thin-oxide core NMOS switched a 1.2 V rail, and a replica on the 2.5 V rail held its V_GS at 1.3 V to spare the thin oxide. Here the switch itself is a 5 V device, so its gate can go all the way to VDD5 and needs no clamp. The controlled ramp with its selectable rate, power-good, the sequencer, the overcurrent trip, the low-power off state and the discharge of the idle domain are new.

## Block diagram

```
 on, slew, qod ──► level_shifter ── on5, onb5 ──► oc_sense ── onb5_drv ──► ramp_driver ── gate ──► switch_array
   (VCORE-present  │      │                         ▲   │ ▲                  ▲     ▲     C_ramp      VCORE ─Rm─ vd (drains)
    detector and   │      │                         │   │ └ gate, Kelvin     │     │     pull-down   VSW ───Rm─ vs (sources)
                   │      │                         │   │   taps on vd, vs   │     │
    mode latches)  │      └── dis5 ─────────────────┼───┼────────────────────┼─────┘     discharge ──► VSW
                   │ slew0_5, slew0b_5, slew1_5     │   └──► oc              │
                   ▼                                │ isense, itrip          │ iramp, summed from the rate legs
   IREF ──────► bias_mirror ────────────────────────┴────────────────────────┘
   (off while on5 is low)  └── itail, ibias, bias_ok ──┐
                                                       ▼
   level_shifter ── core_low ─────────────────► pg_comparator ◄── VSW and VCORE dividers, feet open while off
                                                       └──► pg
 enable, slew, qod, clk, rst_n ──► sequencer ──► on, slew_q, qod_q, iso_n, fault, fault_oc    (pg, oc ──► sequencer)
```

The analog blocks run from VDD5 (4.5 to 5.5 V). The dividers, the pg output gates and the sequencer run from VCORE (1.62 to 1.98 V).

| Block | Kind | File |
|---|---|---|
| level_shifter | xschem leaf, drawn, the on latch, the three mode latches (slew and qod) and the discharge gate | xschem/level_shifter.sch, layout/level_shifter.tcl |
| bias_mirror | xschem leaf, drawn, with the four switched legs of the ramp current | xschem/bias_mirror.sch, layout/bias_mirror.tcl |
| ramp_driver | xschem leaf, drawn | xschem/ramp_driver.sch, layout/ramp_driver.tcl |
| switch_array | xschem leaf, drawn | xschem/switch_array.sch, layout/switch_array.tcl |
| pg_comparator | xschem leaf, drawn | xschem/pg_comparator.sch, layout/pg_comparator.tcl |
| oc_sense | xschem leaf, drawn, sense unit, trip comparator, trip latch and driver gating | xschem/oc_sense.sch, layout/oc_sense.tcl |
| power_stage | SPICE, ramp driver and header with their rail straps | spice/power_stage.spice |
| tetrail | SPICE, the analog macro, with oc_sense on the array's Kelvin taps, and the rail routes and wire loads taken from the drawing | spice/tetrail.spice |
| tetrail layout | Magic Tcl, the six leaves placed and wired, with the macro's GDS, its flattened copies and its LEF | layout/tetrail.tcl |
| Verilog view | the hard macro's pins and behaviour for digital simulation | rtl/tetrail.v |
| sequencer | SystemVerilog, run in ngspice's d_cosim through rtl/sequencer_cosim.sv | rtl/sequencer.sv |
| model | Verilog-A model of the macro, compiled by OpenVAF | model/tetrail.va |

Pins, the power-up and power-down sequence with its timing, the electrical characteristics with their curves, and what changed from the 65 nm switch are in doc/datasheet.rst.

## Results

The macro's figures come from three configurations, run side by side by the .ci/run of d859a38 on a clean clone: `signoff run signoff/tetrail.toml` (the specification's rows with the project's off-state and ramp rows) and `signoff run signoff/tetrail_features.toml` (the project's trip, power-up, ramp-rate and discharge rows) at the four corners tt, ss_cold, ss_hot and ff_hot, both ending in SIGNOFF PASS, and `signoff run signoff/tetrail_macro.toml` on the assembled macro, which ends in SIGNOFF OPEN with only its area row open. Every leaf is simulated from its extracted layout (Magic, capacitance only) and the kit's cells in the benches from the kit's own layout, so signoff prints the rows as "met" with the netlists labelled "configured". The nets between leaves and the rails from the macro pins to the array come from the assembled drawing: each rail is a kit metal resistor computed from the drawn plate (at tt 29.4 mohm for VCORE and 1.7 mohm for VSW from pin to header, and 54.1 mohm of strap each from header to the array's centre), and the wire loads are Magic's capacitance extraction of the drawn wiring, 160 capacitors written into spice/tetrail.spice by scripts/routes.tcl. No figure rests on estimated wires any more; the routes leave out their vias. The power-good rows hold 20 fixed-seed mismatch samples at each corner, and the trip row 20 samples at tt and at ss_cold. Rows without "(project)" are the specification's; the project's own rows gate CI in the same way.

| Row | Limit | Least | Worst | Where | Status |
|---|---|---|---|---|---|
| drop at 10 mA, rail metal in series | at most 40 mV (stretch 25) | 6.7 mV | 14.7 mV | ss_hot | met |
| drop of the power stage alone (`signoff run signoff/power_stage.toml`) | at most 40 mV | 6.4 mV | 14.2 mV | ss_hot | met, extracted |
| rise, 10 to 90 %, 1 nF and 10 mA, default rate (slew 00) | 2 to 20 us (project window 5 to 12) | 7.55 us | 9.28 us | ss_hot | met |
| inrush above the load | at most 1.5 mA | 0.18 mA | 0.21 mA | ff_hot | met |
| turn-off to under 100 uA | at most 1 us | 0.017 us | 0.021 us | ss_hot | met |
| pg rising threshold, share of VCORE | 85 to 95 % | 91.6 % | 92.7 % | ss_cold, sample 1 | met |
| pg hysteresis on VSW | at least 20 mV | 83.4 mV | 61.0 mV | ss_cold, sample 7 | met |
| pg and driver toggles under 300 mVpp bounce, on and off | 0 | 0 | 0 | every corner | met |
| VSW under bounce, off | at most 20 mV | 0.11 mV | 0.14 mV | ff_hot | met |
| off-state leakage | at most 2 uA at ff_hot | 0.00009 uA (ss_cold) | 0.12 uA | ff_hot | met; other corners recorded by a stretch row |
| quiescent current, both supplies, load excluded, the larger of off and on | at most 15 uA at tt | 8.7 uA (ss_hot) | 9.6 uA at tt, 10.7 uA at ff_hot | tt | met; other corners recorded by a stretch row |
| sequence with the sequencer in d_cosim | 1 | 1 | 1 | every corner | met (function_tt and function) |
| VSW while supplies come up, off | at most 20 mV | 0.57 mV | 9.6 mV | ff_hot | met |
| pg assertions while supplies come up | 0 | 0 | 0 | every corner | met |
| overcurrent trip, load ramped at 2 mA/us (project) | 25 to 100 mA | 56.0 mA | 69.9 mA | ss_cold | met |
| overcurrent trip, 20 mismatch samples at tt and at ss_cold (project) | 25 to 100 mA | 40.1 mA | 97.7 mA | ss_cold, sample 10 | met |
| 1 ohm short in ON, to under 100 uA (project) | at most 1 us | 0.19 us | 0.30 us | ss_cold | met |
| turn-on into a 1 ohm short, peak (project) | at most 150 mA | 76.5 mA | 97.1 mA | ss_hot | met |
| turn-on into a 1 ohm short, from the peak to under 100 uA (project) | at most 2 us | 0.0057 us | 0.0081 us | ss_hot | met |
| no trip read from power-up, a short in ON, FAULT with fault_oc, recovery, a quick re-enable, and a re-enable onto a rail left charged with qod low at slew 10, sequencer in d_cosim (project) | 1 | 1 | 1 | every corner | met |
| current while off after an on period, both supplies (project) | at most 1 uA at tt | 0.44 uA (ss_hot) | 0.69 uA at tt, 0.97 uA at ss_cold | tt | met; other corners recorded by a stretch row |
| current while off after VDD5 powers up from 0 V, before any on period (project) | at most 1 uA at tt | 0.44 uA (ss_hot) | 0.68 uA at tt, 0.97 uA at ss_cold | tt | met; other corners recorded by a stretch row |
| oc after power-up with on low, both supply orders, VDD5 in 10 us and in 1 ms (project) | under 50 % of VCORE | 1.1 % (1 ms, ff_hot) | 17.5 % (10 us, ss_cold) | ss_cold | met |
| current while on, both supplies, load excluded (project) | at most 10 uA at tt | 8.7 uA (ss_hot) | 9.57 uA | tt | met |
| on to the gate within 0.5 V of VDD5, under RAMP's 32 cycles at slew 00 (project) | at most 32 us | 22.7 us | 28.9 us | ss_cold | met |
| rise at slew 01 (6 uA), 1 nF and 10 mA (project) | 2 to 20 us (window 2.5 to 6) | 3.79 us | 4.65 us | ss_hot | met |
| rise at slew 10 (2 uA) (project) | 2 to 20 us (window 7.5 to 18) | 11.27 us | 13.90 us | ss_hot | met |
| rise at slew 11 (1.6 uA) (project) | 2 to 20 us (window 9.4 to 18) | 14.33 us | 17.49 us | ss_hot | met |
| inrush above the load into the largest decoupling of each rate, 6, 3, 9 and 11 nF at slew 00, 01, 10 and 11 (project) | at most 1.5 mA | 1.02 mA | 1.26 mA | ff_hot | met |
| inrush above the load at slew 01, 10 and 11, 1 nF (project) | at most 1.5 mA | 0.096 mA (slew 11) | 0.43 mA (slew 01) | ff_hot | met |
| on to the gate within 0.5 V of VDD5, under RAMP's 20, 48 and 60 cycles at slew 01, 10 and 11 (project) | at most 20, 48 and 60 us | 12.3, 32.8 and 40.8 us | 15.4, 41.9 and 52.8 us | ss_cold | met |
| VSW 5 us after a turn-off, qod high (project) | at most 20 mV | 0.009 mV | 0.039 mV | ss_hot | met |
| discharge path while off, qod high (project) | at most 500 ohm | 195 ohm | 306 ohm | ss_hot | met |
| VSW 20 us after a turn-off, qod low (project) | at least 1.5 V | 1.97 V | 1.61 V | ss_cold | met |
| VSW under 300 mVpp bounce, off, qod low, and pg and driver toggles (project) | at most 20 mV, 0 toggles | 0.13 mV, 0 | 1.38 mV, 0 | ff_hot | met |
| model rise time against the transistors, slew 00 | at most 15 % | 3.44 % | 3.94 % | ff_hot | met, model against the extracted leaves |
| model rise time against the transistors, worst of the four rates (project) | at most 15 % | 3.53 % | 4.81 % | ff_hot | met, model against the extracted leaves |
| model rise at slew 00, parameters from the blocks (project) | 5 to 12 us | 7.82 us | 9.60 us | ss_hot | met, model |
| failed checks in the sequencer bench, and in the bench of the sequencer against the Verilog view | 0 | 0 | 0 | Icarus | met (the second figure, macro_failures, has no row) |
| unknown outputs after reset | 0 | 0 | 0 | Icarus | met |
| routing and antenna violations | 0 | 0 | 0 | stock OpenROAD flow, sky130hd | met |
| setup slack, slow and fast, 5 % derate | at least 0 ns | 9.60 ns | 9.07 ns | slow | met, routed, OpenRCX |
| hold slack, slow and fast, 5 % derate | at least 0 ns | 0.65 ns | 0.20 ns | fast | met, routed, OpenRCX |
| rise of the extracted macro, no level included (`signoff run signoff/tetrail_macro.toml`, project) | 2 to 20 us, at tt | 7.69 us | 7.69 us | tt | met, extracted macro |
| outline of the assembled macro (project) | at most 45,000 um² | 46,766 um² | 46,766 um² | | missed, in signoff/pending |

The macro's outline is over its budget: three floorplans came to 48,871, 47,765 and 46,766 um², because the column of oc_sense, bias_mirror, ramp_driver and level_shifter above one another sets the height (doc/failures.rst). The row macro_area stays open in `signoff/pending`, the one row there, so tetrail_macro ends in SIGNOFF OPEN.

Eleven planted faults are caught in the runs above (.ci/run of d859a38): in LVS, a header of 8 units in place of 80, a missing row of strap vias and a Kelvin tap's wire drawn over its resistor (power_stage), one link of the divider row left out of pg_comparator's layout (pg_comparator), iramp leg C wired to itail and leg D of iramp switched by slew0 in place of its complement in bias_mirror's schematic (bias_mirror), and the sense unit entered at the array's length in oc_sense's schematic (oc_sense); in DRC, the macro's outline closed 1.8 um above level_shifter, which brings its 5 V n-well within 2 um of an integrator's 1.8 V n-well (tetrail_macro); in tetrail's rows, C_ramp of one unit in both views (rise_window), SETTLE one cycle short in the sequencer (logic_bench) and the slow rates' RAMP timeout typed as 64 cycles (logic_bench). The schematic slips in the leaves are seen by LVS in the leaf's configuration, because the macro simulates every leaf from its layout.

![tetrail](doc/tetrail.png)

The macro is 210.6 by 222.0 um, drawn by layout/tetrail.tcl from the six leaves with straight wires in two channels. The array sits in the lower-left corner with its VSW header run out to the south edge as the VSW pin and its VCORE header under a met4 plate that reaches the west edge as the VCORE pin. oc_sense faces the array's spine side and reaches it only through the two Kelvin taps. The logic pins and IREF are on the north edge, VDD5 and VSS on the east edge, and every 5 V n-well lies at least 2.6 um inside the outline behind a VSS tap ring. The datasheet's Layout section has the floorplan and the pin table. tetrail_macro checks the flattened macro with DRC in both tools, LVS against the whole macro's netlist (build/macro/tetrail.spice, written by scripts/macro_netlist.tcl, which joins the ends of the levels' metal resistors because the drawing carries them as plain metal), the LEF against the layout, the same cell in a ring of 1.8 V n-well, and the extracted macro's rise.

Every leaf is drawn by a Magic Tcl script in layout/ and signed off alone in a configuration of its own, each ending in SIGNOFF PASS with zero DRC errors in KLayout's deck and in Magic's full rules, an LVS match in netgen, and one row on the leaf alone at the four corners (on its extracted layout, which signoff labels "layout"). oc_sense's configuration lists the drawn switch_array beside it as the header whose current it senses.

| Cell | Size | Area | Row on the leaf alone | Least | Worst |
|---|---|---|---|---|---|
| switch_array with ramp_driver (`power_stage`) | 71.3 by 55.0 um and 95.5 by 72.6 um | 3,931 and 6,933 um² | drop of the stage at 10 mA, at most 40 mV | 6.4 mV | 14.2 mV (ss_hot) |
| level_shifter | 100.0 by 29.5 um | 2,950 um² | on to on5, the slower edge, at most 50 ns | 3.3 ns | 5.1 ns (ss_hot) |
| bias_mirror | 106.7 by 65.2 um | 6,954 um² | iramp over IREF against 3, within 5 % | 0.22 % | 0.85 % (ss_cold) |
| pg_comparator | 97.9 by 101.2 um | 9,908 um² | rising threshold, 85 to 95 % of VCORE | 91.7 % | 92.1 % (ss_cold) |
| oc_sense | 88.0 by 32.4 um | 2,868 um² | header current at which the latch sets, 25 to 100 mA | 51.4 mA (ff_hot) | 67.8 mA |

![power stage](doc/power_stage.png)

The pictures are made by `make picture` (layout/picture.tcl, Magic's plot, with the macro's pin names set by gnuplot) from the built GDS: the macro, the power stage with ramp_driver on the left and switch_array on the right, and doc/level_shifter.png, doc/bias_mirror.png, doc/pg_comparator.png and doc/oc_sense.png, which the datasheet shows. doc/corners.rst holds the runs outside the locked corners: the benches at thirteen crossings of process, supply, temperature and passives, and mismatch of the ramp and of the two supply detectors. One finding there is open: with VDD5 at 5.5 V and -40 °C the off-state current reaches 1.12 uA (fs_cold_high, fs_contention) against the project's 1 uA, which is set at tt.

## Use

Two commands do everything on a fresh machine of the chip kind:

```
make        # netlists, layouts, the sequencer, the model, and every bench at the typical corner, with its table
make test   # builds from source, runs signoff on each configuration, prints signoff/pending, runs the tests
```

`make test` is what .ci/run calls. It runs every configuration in signoff/ side by side (scripts/signoff_all.tcl), each into build/signoff/NAME: tetrail, tetrail_features, tetrail_macro, power_stage and the four leaves, and signoff spreads each configuration's bench runs over the machine's cores. From a clean clone of d859a38 with an empty HOME, .ci/run took 29 minutes (1,756 s) on a machine with 8 cores, and from a clean clone of df1d90b, with the documents, records and curves of the same circuits, 29 minutes (1,724 s) with the same figures. The two macro configurations ran beside each other, tetrail's benches for 27 minutes (1,596 s) and its three planted faults for 88 s, tetrail_features' benches for 29 minutes (1,712 s), with the load average near 16, while tetrail_macro with its planted fault and the leaves' configurations finished well before them. The project's own rows run in tetrail_features so that the two halves of the macro's benches share the machine's cores instead of running one after another in one configuration. The longest runs are the model bench, the mismatch samples of oc_trip and the sequencer benches top and top_fault.

Longer records are make targets outside CI, each written up in doc/corners.rst: `make crossings` runs every bench of signoff/tetrail.toml and signoff/tetrail_features.toml once at the crossings of crossings/crossings.toml (the fs contention case of the level shifter among them), and `make mismatch` samples the ramp and the supply detectors. The rate and discharge benches were run at the thirteen crossings on f3e3a39, where the slowest rise is 17.45 us (slew 11 at ff_hot_rc_high) and every one of their rows holds, and iq, powerup_trip and powerup_trip_slow on the assembled macro (26868f5, oc at most 20.7 % of VCORE at power-up); the other benches were last run at the crossings before the rates were added, on schematic leaves. `make layout` draws the six leaves into build/layout and assembles the macro from them (layout/tetrail.tcl), which writes build/layout/tetrail.gds with the leaves as cells, the flattened copies in build/layout/flat, the LEF build/layout/tetrail.lef, the report of the rail routes and the extracted wiring of the nets between leaves. After a change to the assembly, `make routes` writes the routes and wire loads into spice/tetrail.spice again (scripts/routes.tcl), to be committed with the change; tests/routes.tcl fails while they disagree with the drawing. `make picture` renders the layout pictures, and names the macro's pins with gnuplot, which CI does not install.

The datasheet's records and curves have their own targets. `make records` runs the Verilog-A model, with parameters from the model bench at tt, ss_hot and ff_hot, over 0.1 to 10 nF and 0 to 20 mA of load, and over 1 to 16 nF at each ramp rate, and writes doc/records/model_rise.txt, doc/records/model_inrush_rates.txt and doc/records/model_drop.txt. `make pg_mismatch` writes doc/records/pg_mismatch.txt from 100 mismatch samples of the pg bench at tt and ss_cold. `make plots` writes its decks from the bench decks (build/plot_decks) and draws doc/plots/*.png with gnuplot, which CI does not install (Debian's gnuplot-nox), and `make datasheet` runs all three with the layout picture. `make logic` and `make flow` run the sequencer's Icarus benches and its stock OpenROAD flow on their own.

The project needs these tools, which the chip machine provides: ngspice with d_cosim and Icarus Verilog's ivlng, xschem and Magic with the sky130A kit under `$PDK_ROOT`, netgen and KLayout (which signoff runs for LVS and DRC), Icarus Verilog, OpenVAF, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Tcl, GNU make and `signoff`, the sign-off command. `signoff run` judges every row of `signoff/tetrail.limits.toml` and `signoff/power_stage.limits.toml` at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints.

Two more plain decks are block benches kept for design work. benches/block_level_shifter.sp runs through signoff at any corner of the crossings configuration (`signoff sim crossings/crossings.toml block_level_shifter --corner fs_contention`). benches/block_sequencer.sp, a smoke check of the sequencer in d_cosim against a stand-in rail, holds no transistor and runs with `ngspice -b` from the project root. tests/run_unit.tcl runs the bench measurements on decks with known answers (tests/cases), and tests/straps.tcl checks that the rail resistors of spice/power_stage.spice are the straps that layout/switch_array.tcl draws. tests/model_extract.tcl runs the model bench's log reader and header fit on known answers, and tests/pg_stats.tcl the statistics of the pg mismatch record. tests/pins.tcl compares the name, direction and use of every pin across the LEF, the Verilog view, spice/tetrail.spice and the datasheet's pin table, and tests/routes.tcl checks the generated routes and wire loads of spice/tetrail.spice against the drawing. `make test` runs all six.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | pins, sequence, electrical characteristics, curves, records and the changes from the 65 nm switch |
| doc/records/ | model records and the pg mismatch record, each generated by the make target it names |
| doc/design_review.rst | review findings and the run that covers each |
| doc/failures.rst | design failures met, with cause and fix |
| doc/corners.rst | crossings outside the locked corners, and mismatch beyond power-good |
