tetrail power switch
====================

tetrail switches a 1.8 V peripheral domain of a 5 V microcontroller on and off.
It connects the domain's rail (VSW) to the core rail (VCORE) through an NMOS
header of nfet_g5v0d10v5 devices, whose gate is driven from the 5 V rail
(VDD5). When it turns on, a constant current charges the header's gate, and the
domain follows it as a source follower at a set slope of about 0.2 V/us, so the
inrush into the domain's decoupling stays small. When it turns off, the gate is
pulled down in about 20 ns and the idle rail is discharged to ground. A
comparator reports power-good (pg) once VSW has reached about 92 % of VCORE,
and a small sequencer on the 1 MHz core clock holds the domain's isolation
until pg has been good for 16 cycles.

The macro is meant for domains of up to about 10 mA at 1.8 V. With 10 mA drawn,
VSW sits 8 to 17 mV below VCORE, including the metal from the macro's pins to
the header.

Using tetrail
-------------

The domain's outputs into always-on logic pass isolation cells that clamp them
low while ``iso_n`` is low (the kit's sky130_fd_sc_hd__lpflow_inputiso0n_1 in
the top-level testbench). The core logic asks for power by holding ``enable``
high, and withdraws it by taking ``enable`` low. ``fault`` tells it that pg did
not arrive or was lost. The bench provides the 1 uA reference by sinking it
from IREF, and the 1 MHz clock.

::

                     VDD5    VCORE                 always-on logic
                      │        │                         ▲
                      ▼        ▼                   iso cells (iso_n)
      IREF ◄─ 1 uA ─┐ ┌─────────────────┐                ▲
                    └─┤  tetrail        │  VSW ─────► peripheral domain
      clk, rst_n ────►│  analog macro   │              (decoupling, 10 mA)
      enable ────────►│  and sequencer  │
      fault ◄─────────┤                 │── iso_n ──► isolation cells
      pg ◄────────────┤                 │
                      └────────┬────────┘
                               ▼
                              VSS

The domain's decoupling sets the inrush. At the designed slope, 1 nF draws
0.19 mA above the load while the rail rises (0.21 mA at ff_hot), so the
specification's 1.5 mA is reached at about 7 nF at ff_hot and 8 nF at tt
(model records below). A larger decoupling needs a slower ramp.

Pins
----

======== ========= ========================= ============================================
Pin      Direction Level                     Function
======== ========= ========================= ============================================
VDD5     supply    4.5 to 5.5 V              gate drive, level shifter, bias, comparator
VCORE    supply    1.62 to 1.98 V            switched rail input, dividers, pg output
VSW      output    VCORE less the drop       switched rail of the peripheral domain
VSS      ground    0 V                       substrate and return
IREF     input     about 1.3 V below VDD5    1 uA sunk by the bench from a PMOS diode
on       input     VCORE logic               from the sequencer, high turns the switch on
pg       output    VCORE logic               high while VSW is above the threshold
enable   input     VCORE logic, asynchronous request, a level, at least 2 us low to be seen
clk      input     VCORE logic               1 MHz
rst_n    input     VCORE logic, asynchronous active low
iso_n    output    VCORE logic               low holds the domain's isolation
fault    output    VCORE logic               pg timed out or was lost
======== ========= ========================= ============================================

``on`` and ``pg`` join the analog macro and the sequencer inside tetrail. They
are listed because the analog macro can also be driven on its own.

Sequence
--------

The sequencer is a six-state machine. ``enable`` and ``pg`` each pass a
two-flop synchroniser, so the state register acts on a change at the third
clock edge after it, 2 to 3 us later.

======== ==== ====== ===== ==========================================================
State    on   iso_n  fault Leaves when
======== ==== ====== ===== ==========================================================
OFF      0    0      0     enable high, synchronised pg low and 4 cycles in OFF, to RAMP
RAMP     1    0      0     pg, to SETTLE; 64 cycles without pg, to FAULT; enable low, to OFF
SETTLE   1    0      0     16 cycles, to ON; pg lost, to FAULT; enable low, to OFF
ON       1    1      0     enable low, to DRAIN; pg lost, to FAULT
DRAIN    1    0      0     one cycle, to OFF
FAULT    0    0      1     enable low, to OFF
======== ==== ====== ===== ==========================================================

A normal power-up, with the 1 MHz clock and 1 nF and 10 mA on VSW at tt:

=============================================== ===========================
Event                                           Time
=============================================== ===========================
enable rises                                    0
on rises (RAMP)                                 2 to 3 us
VSW 10 to 90 %                                  7.6 to 9.3 us, 7.7 us at tt
pg rises                                        13 to 15 us after on
iso_n rises (ON)                                18 to 19 us after pg
=============================================== ===========================

At power-down, ``enable`` falls, ``iso_n`` falls 2 to 3 us later (DRAIN), and
``on`` falls one cycle after that, so the domain is isolated a full cycle before
the switch opens. The switch current falls below 100 uA within 20 ns of ``on``
falling. If pg has not arrived 64 cycles after ``on`` rose, the sequencer turns
the switch off and raises ``fault``. That is more than three times the slowest
rise that the specification allows (20 us). If pg is lost in SETTLE or ON, the
switch turns off, ``fault`` rises and ``iso_n`` falls at the same clock edge as
``on``, because the domain is already failing. ``fault`` holds until ``enable``
is taken low. A request made during DRAIN or FAULT is kept, and acted on once
OFF has waited its four cycles and seen pg fall, so the pg of the last on period
is never taken for the new one.

While VCORE is below about 1.1 V, a detector in the level shifter holds the
header off and clears power-good, whatever VDD5 does. The supplies can
therefore come up in either order, and IREF can arrive last, with VSW held
under 10 mV (startup bench).

Electrical characteristics
--------------------------

Minimum and maximum are taken over tt, ss_cold, ss_hot and ff_hot, and typical
is tt. "Extracted" means the stage (switch_array and ramp_driver) from its
extracted layout with the other blocks as schematics, from ``signoff run
signoff/tetrail.toml``. Power-good figures come from 20 mismatch samples at
each corner of the same run.

=============================== ========================== ======== ======== ======== ===== ===========
Parameter                       Condition                  Min      Typ      Max      Unit  Source
=============================== ========================== ======== ======== ======== ===== ===========
Drop, VCORE pin to VSW pin      10 mA, settled             8.35     10.85    17.25    mV    extracted
Rise, VSW 10 to 90 %            1 nF and 10 mA             7.59     7.69     9.27     us    extracted
Current above the load          during the rise, 1 nF      0.177    0.194    0.214    mA    extracted
Turn-off, to under 100 uA       from on falling            0.016    0.016    0.019    us    extracted
Power-good rising threshold     share of VCORE             91.1     91.2     92.2     %     schematic
                                                                    to 92.1
Power-good hysteresis           on VSW                     49.8     54.0     73.3     mV    schematic
                                                                    to 65.8
Off-state leakage into VSW      VSW at 0 V                 0.000001 0.0016   0.118    uA    extracted
Quiescent current               both supplies, no load     8.17     8.98     9.95     uA    extracted
VSW under 300 mVpp bounce, off  1 ns edges, 50 MHz         0.104    0.107    0.168    mV    extracted
pg or driver toggles, bounce    on and off                 0        0        0              extracted
VSW while supplies come up      off, either order          0.60     0.78     9.56     mV    extracted
Header on resistance            full gate drive, 10 mA     0.545    0.757    1.273    ohm   model bench
Rail metal, pins to header      kit metal at the corner    0.290    0.328    0.453    ohm   model bench
Model rise against transistors  1 nF and 10 mA             3.86     4.16     4.43     %     model
=============================== ========================== ======== ======== ======== ===== ===========

The specification's limits are a drop of at most 40 mV (25 mV stretch), a rise
of 2 to 20 us with at most 1.5 mA above the load, turn-off within 1 us, a
power-good threshold of 85 to 95 % with at least 20 mV of hysteresis, no
toggle and at most 20 mV on VSW under bounce, at most 2 uA of leakage at
ff_hot, at most 15 uA of quiescent current at tt, and a model within 15 %.
Every one is met, and ``signoff run signoff/tetrail.toml`` ends in SIGNOFF
PASS. The leakage and quiescent current at the corners that the specification
does not name are recorded by stretch rows.

The sequencer's own figures come from the same run:

=================================== =========== =========================
Check                               Result      Run
=================================== =========== =========================
Failed checks in the logic bench    0           Icarus, tb/sequencer_tb.sv
Unknown outputs after reset         0           Icarus, tb/reset_tb.sv
Routing and antenna violations      0           stock OpenROAD flow
Setup slack, slow and fast          9.40, 9.75  ns, OpenSTA with OpenRCX
Hold slack, slow and fast           0.66, 0.20  ns, OpenSTA with OpenRCX
=================================== =========== =========================

The slacks are at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate. The setup
slack is that of the 10 ns bound on the asynchronous inputs, and paths from
register to register have hundreds of nanoseconds to spare at 1 MHz.

Curves
------

.. image:: plots/rise.png

Turn-on at the four corners into 1 nF and 10 mA, with the gate (dashed). The
rail follows the gate about 1.4 V below it, and the body effect makes it rise
a little slower than the gate does.

.. image:: plots/drop.png

On-state drop against load current from the model, whose header and rail
metal come from block simulations at tt and ss_hot. At 10 mA it gives
10.8 mV and 17.2 mV, where the transistor drop bench gives 10.8 mV and
17.2 mV.

.. image:: plots/pg_transfer.png

Power-good against VSW on a slow triangle, comparator alone with its bias
mirror, at each corner (no mismatch).

.. image:: plots/iq.png

Quiescent current of each supply with the switch off and on, load excluded.
The specification bounds the larger of the two sums at tt.

The curves are made by ``make plots``, which runs ``signoff sim`` on
plots/plots.toml for the transistor curves and ``make records`` for the model
curve. It needs gnuplot (Debian's gnuplot-nox).

Model records
-------------

The Verilog-A model (model/tetrail.va, compiled by OpenVAF) takes its ramp
current, gate capacitance, header, rail metal, power-good thresholds and
turn-off time from block simulations at each corner. Against the transistor
rise bench its rise time is within 3.9 to 4.4 % at every corner
(``signoff run``, row model_rise). ``make records`` uses it for the sweeps that
are too long for CI. doc/records/model_rise.txt and doc/records/model_drop.txt
hold the results. At tt the rise stays at 8.0 to 8.1 us from 0.1 to 10 nF and
from 0 to 20 mA, because the ramp and not the load sets it. The current above
the load grows with the decoupling:

============ =================
Decoupling   Inrush above load
============ =================
0.1 nF       0.02 mA
1 nF         0.19 mA
4.7 nF       0.87 mA
10 nF        1.86 mA
============ =================

Power-good under mismatch
-------------------------

``make pg_mismatch`` runs the pg bench with 100 fixed-seed mismatch samples at
tt and at ss_cold, the corner where the thresholds come nearest their limits
(doc/records/pg_mismatch.txt, schematic comparator and bias mirror).

======= ======================= ================= ========================
Corner  Rising threshold        Sigma             Hysteresis, least
======= ======================= ================= ========================
tt      90.7 to 92.3 % of VCORE 0.30 %            51.7 mV (sigma 2.8 mV)
ss_cold 90.7 to 92.5 % of VCORE 0.33 %            47.4 mV (sigma 3.0 mV)
======= ======================= ================= ========================

The limits are 85 to 95 % and at least 20 mV, so the nearest sample is about
8 sigma from the rising limit and 9 sigma from the hysteresis limit.

Layout
------

.. image:: power_stage.png

The power stage is drawn in Magic Tcl (layout/switch_array.tcl and
layout/ramp_driver.tcl), ramp_driver on the left and switch_array on the right.
The header is 80 units of 40/0.5 um as four rows of 80 fingers, 3,931 um²,
and ramp_driver with its six MIM units of C_ramp is 6,933 um². Both pass
KLayout's and Magic's DRC with no errors and match their schematics in netgen
(``signoff run signoff/power_stage.toml``). The level shifter, the bias mirror,
the comparator and the routes from the stage to the macro pins are not drawn
yet. The sequencer goes through the stock OpenROAD flow on sky130hd
(flow/config.mk). It synthesises to 16 flip-flops and about 816 um² of cells,
and is placed and routed on a 70 by 70 um die.

Changes from the 65 nm switch
-----------------------------

The technique comes from the per-block switched supply of the 65 nm wafer-scale
system (Modern Semiconductor Technologies for Neuromorphic Hardware, Section
5.4). There each chip could have its 1.2 V supply cut off on chip, so that a
defective chip could be removed while the rest of the wafer ran. The switch was
a low-threshold thin-oxide NMOS of 6 mm by 80 nm, 85 mohm at 1 A, whose gate was
charged by a mirrored current from the 2.5 V rail. A replica transistor between
the two rails held the gate exactly 1.3 V above the switch's source, so the thin
oxide never saw more than its rating.

======================= ======================================= ==========================================
                        65 nm switch                            tetrail
======================= ======================================= ==========================================
Switched rail           1.2 V, up to 1.2 A                      1.62 to 1.98 V, 10 mA
Switch device           thin-oxide low-threshold NMOS           nfet_g5v0d10v5, 3.2 mm by 0.5 um
Gate drive              2.5 V rail, V_GS held at 1.3 V          VDD5, gate goes all the way to the rail
On resistance           85 mohm at 1 A, measured                0.55 to 1.27 ohm header alone (model bench)
Turn-on                 gate charged by a mirrored current      the same, into C_ramp, at a set slope
Turn-off                gate discharged by one transistor       the same, and the idle rail is discharged
Supervision             none                                    power-good, sequencer, isolation, timeout
Supply order            replica keeps V_GS safe at power-up     VCORE-present detector holds the switch off
======================= ======================================= ==========================================

The reasons, in order of weight:

- SKY130 has no thin-oxide device that tolerates a gate at VDD5, and the core
  devices would need the same replica clamp as the 65 nm switch. The
  g5v0d10v5 NMOS takes the full 5.5 V from gate to source, so the gate goes to
  VDD5 and no clamp or replica is needed. That gives 2.5 to 3.9 V of drive
  across the corners, where the clamp would give 1.3 V.
- The thick oxide costs conductance per area. For 10 mA and 40 mV that costs
  little (3,931 um² for the header), but the macro does not scale to the 65 nm
  switch's ampere loads.
- The 65 nm switch charged its gate as fast as its mirror allowed, and nothing
  bounded the inrush into the block's decoupling. tetrail's C_ramp sets the
  slope, so the inrush is 0.19 mA into 1 nF.
- A peripheral domain needs to know when its rail is good, and its outputs
  must be held while it is not. Power-good with hysteresis, the sequencer and
  the isolation output are therefore part of the macro.
- With separate 5 V and 1.8 V supplies that can come up in either order, a
  latch in the level shifter could wake up in the on state. The VCORE-present
  detector keeps the header off until VCORE is up.

Where the figures come from
---------------------------

Every transistor figure comes from ``signoff run signoff/tetrail.toml`` at tt,
ss_cold, ss_hot and ff_hot. switch_array and ramp_driver are simulated from
their extracted layouts (capacitance only, with the rail straps as kit metal
resistors computed from the drawn straps). level_shifter, bias_mirror and
pg_comparator are schematics with junction areas and estimated wire loads.
Model figures come from the Verilog-A model with parameters that the model
bench extracts at the same corner. The sequencer's figures come from Icarus
and from the stock OpenROAD flow. An overcurrent trip that would isolate a
shorted domain is not part of this version.
