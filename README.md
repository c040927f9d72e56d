# tetrail

tetrail is a power-switch macro for a 5 V microcontroller on SKY130. It connects a 1.8 V peripheral domain (VSW, 10 mA) to the core rail (VCORE) through an NMOS header of nfet_g5v0d10v5 devices whose gate is driven from the 5 V rail (VDD5), so the header needs no V_GS clamp and drops at most 40 mV. A constant current ramps the gate, so the domain rises as a source follower at a set dV/dt, and a fast pull-down turns it off. A comparator with hysteresis reports power-good (pg), and a SystemVerilog sequencer holds the domain's isolation until pg has settled.

The technique is the per-block switched supply of the 65 nm wafer-scale work (Modern Semiconductor Technologies for Neuromorphic Hardware, Section 5.4), moved to SKY130's thick-oxide devices. What changed from that switch, and why, is in the datasheet once it is written.

## Block diagram

```
                       VDD5 (4.5 to 5.5 V)
                         │
 on ─────► level_shifter ─── onb5 ───► ramp_driver ──gate──► switch_array
   VCORE-present ▲                       ▲    │ C_ramp       VCORE ─Rm─ drains
   detector      │                       │    │ pull-down    VSW ───Rm─ sources
 IREF ───► bias_mirror ──── iramp ───────┘    └ discharge ─► VSW
                 │
                 └── itail, ibias, bias_ok ──► pg_comparator ◄── VSW and VCORE dividers
                                                     │
                                                     └──► pg
 enable, clk, rst_n ──► sequencer ──► on, iso_n, fault          (pg ──► sequencer)
```

| Block | Kind | File |
|---|---|---|
| level_shifter | xschem leaf | xschem/level_shifter.sch |
| bias_mirror | xschem leaf | xschem/bias_mirror.sch |
| ramp_driver | xschem leaf | xschem/ramp_driver.sch |
| switch_array | xschem leaf | xschem/switch_array.sch |
| pg_comparator | xschem leaf | xschem/pg_comparator.sch |
| power_stage | SPICE, ramp driver and header with rail metal | spice/power_stage.spice |
| tetrail | SPICE, the analog macro | spice/tetrail.spice |
| sequencer | SystemVerilog, run in ngspice's d_cosim | rtl/sequencer.sv |

## Results

RESULTS_TABLE

## Use

Two commands do everything on a fresh machine of the chip kind:

```
make        # netlists, the sequencer, and every bench at the typical corner, with its table
make test   # builds from source, runs signoff on each configuration, prints signoff/pending, runs the tests
```

`make fs` runs the level-shifter block bench on the kit's fs set at 1.62 V, 5.5 V and -40 °C, the worst latch contention, which the locked corners do not hold.

The project needs these tools, which the chip machine provides: ngspice with d_cosim and Icarus Verilog's ivlng, xschem with the sky130A kit under `$PDK_ROOT`, Icarus Verilog, Tcl, GNU make and `signoff`, the sign-off command. `signoff run` judges every row of `signoff/tetrail.limits.toml` at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings and the run that covers each |
| doc/failures.rst | design failures met, with cause and fix |
| shared specification and plan | not in this repository |
