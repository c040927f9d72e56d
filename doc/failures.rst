Design failures
===============

Each entry is a failure met while the macro was built, with its cause and the
fix. Figures of the first cut come from schematic runs. Those after the power
stage was drawn say where the stage was extracted.

Level shifter output during a VDD5 ramp
---------------------------------------

With plain output inverters, ``on5`` followed VDD5 up to 0.75 V while VDD5
passed 0.93 V on a 5 us ramp, and on a 1 ms ramp at ff_hot the leakage of the
wide pull-downs beat the latch PMOS and left 0.28 V on ``on5``. Below its
threshold the latch holds no state, so nothing held ``on5`` down. The fix makes
``on5`` a NOR of the latch node and ``onb5``, so it is low whenever ``onb5`` is
high, and adds MIM capacitors from ``on5`` to VSS and from VDD5 to ``onb5`` so
that the slow part of a ramp couples both outputs towards off. ``on5`` now
stays under 70 mV for ramps of 1 us to 1 ms at every corner and on the fs set
(level-shifter block bench, scratch runs).

Power-good hysteresis too wide
------------------------------

The planned cross-coupled to diode ratio of 1.5 gave 108 mV of hysteresis at
tt and put the rising trip at 93.05 % of VCORE, too near the 95 % limit once
mismatch is added. A ratio of 1.25 gives about 60 mV and 91.7 % at tt (pg
bench).

Power-good while VDD5 ramps after VCORE
---------------------------------------

In the ``startup`` bench, pg rose to 1.8 V at 62 us, with VCORE up, IREF
present and VDD5 at 1.5 V on its way up. ``bias_ok`` asserted as soon as the
mirror carried current, near 1.1 V of VDD5, while the comparator needs about
2.4 V. Its not-good output was then only about 1.1 V high, which the
VCORE-supplied NOR read as low. The fix puts two 2/2 PMOS diodes, each in its
own well, in the ``bias_ok`` leg and gives the first ``bias_ok`` inverter a weak
0.42/20 PMOS, so that its threshold is near 1 V. ``bias_ok`` now asserts only
above about 3 V of VDD5 (2.8 V at ff, 3.0 V at ss, both at 27 °C, scratch run
of the block).

Power-good when VCORE returns before the reference
--------------------------------------------------

In the ``startup`` bench at ss_hot, pg rose to 2.0 V for about a microsecond
at 228 us, when VCORE came back while IREF was still missing (case E). The
pull-down of ``bias_ok`` had its gates on VCORE, so it was off while VCORE was
down. Meanwhile the mirror decays only slowly after the reference is lost,
because the IREF node carries the gates of every leg (about 2.5 pF) and the
diode charges it with its own falling current. ``bias_ok`` therefore stayed high
for about 14 us, while the comparator, short of current, still held its last
(good) state. The fix adds a second pull-down biased from VDD5 alone, a
grounded-gate stack of twelve 0.42/20 PMOS into a diode, copied at about
0.1 uA, and doubles the ``bias_ok`` leg to 0.5 uA so that it trips once the
mirror has lost most of its current.

With that fix the same case still failed at ss_hot, now at 241 us, when the
reference returned last. ``bias_ok`` rose within a few hundred nanoseconds,
before the 1 uA ``ibias`` leg had charged the not-good output, which had been
left low by the last on period. The fix is a keeper on the not-good output, a
grounded-gate stack of twelve 0.42/20 PMOS from VDD5, which holds it high
whenever the mirror is dead or decaying. The second stage sinks this current
with ease when the rail is good. pg_highs is now 0 at every corner (startup
bench).

Two intermediate attempts failed. Moving the stack's gates from VCORE to the
VDD5-only bias left no pull-down below about 2.5 V of VDD5, so the VDD5 ramp
case failed again. With the diodes first drawn as 0.42/20 devices sharing the
VDD5 well, their body effect dropped 4.1 V at 0.5 uA, ``bias_ok`` never
asserted, and the pg rows and function_tt failed at every corner.

Stale power-good after a VCORE dropout
--------------------------------------

The ``startup`` windows for cases D and E first opened 0.5 us after VCORE had
returned. Opened at the start of the return, they showed pg at 1.35 V (ss_hot)
and 1.06 V (ff_hot) for about a microsecond in case D. With VCORE away both
divider taps sit at 0 V, so the comparator's latch keeps the good state of the
last on period, and pg follows VCORE up until the taps have moved far enough
to flip it. The fix brings the VCORE-present detector's output (``core_low``)
out of the level shifter and uses it to clear the comparator to not good, with
a matching dummy on the other latch node. pg now stays under 12 uV in these
windows at every corner.

The same windows showed 21 mV on VSW at ss_hot as VCORE began to return, the
tail of the 1 nF domain still discharging from the dropout 10 us earlier
through the 2/1 discharge device. That device is now 4/0.5, four times
stronger for the same gate area, and VSW is under 60 uV there.

Bench measures that read nothing
--------------------------------

``.meas`` with ``par()`` found no vector once the deck named its saved
vectors, and a deck with both a ``.tran`` card and ``run`` in its control
block ran the transient twice, where the second set of ``param`` measures
failed. Derived signals are now behavioural sources written in the measure
files next to their ``.save`` lines, and the decks have no ``run``.

Sequencer clock edges counted twice
-----------------------------------

An ``adc_bridge`` with a threshold window turns a clock sample inside the
window into X, and Icarus counts both 0 to X and X to 1 as rising edges. With a
0.3 to 0.7 window the sequencer timed out after 35 us in place of 64. The
bridges into the sequencer now switch at VCORE/2 with no window.

Planted fault that did not fail
-------------------------------

The first planted fault left C_ramp at one unit in place of six. The header's
own gate capacitance still held the rise at 2.4 us at tt and 2.7 us at
ss_hot, inside the 2 to 20 us row, so the fault was not caught. It was first
replaced by a header entered with 8 units in place of 80, which failed the
drop row (84 mV at tt). The C_ramp case is back as its own fault, sized wrong
in both the schematic and the layout, and the project's rise_window row, which
holds the rise to 5 to 12 us, catches it at every corner (2.36 to 2.86 us,
``signoff run signoff/tetrail.toml`` with the stage extracted). Once the array was drawn, the header
fault could no longer move a simulated figure, because the rows simulate the
extracted array. It now runs in the power_stage configuration, where LVS fails
on it.

Header array too far from its taps
----------------------------------

The first switch_array drawing stacked its four rows of 80 fingers inside one
substrate ring. KLayout's deck flagged LU.2, because the inner rows had
n-diffusion more than 15 um from a p-tap. A full-width tap bar now runs between
the two pairs of rows and joins the ring.

Header array DRC and extraction details
---------------------------------------

Magic's full DRC flagged the via1 end enclosure on the generator's 0.23 um
met1 source and drain stripes, which are now widened to 0.32 um where via1
lands, and an li.5 enclosure in the first draft. The dummy poly stripes at the
row ends were first left floating, which gave the extraction eight floating
nets. They are now tied to VSS through a poly contact and li to the tap above.

Model bench measures voided on a second pass
--------------------------------------------

The first model bench put ``run`` in each deck's control block. In batch mode
ngspice then simulated twice, and on the second pass the ``param`` measures of
the rise bench printed ``failed``, so a measure came out twice. Each
parameter deck now gives its analysis as a control command and has no
analysis line of its own, and the rise decks keep the bench's own ``.tran``
with no ``run``. The log reader fails on a measure printed twice or not at
all.

Model gate settled above VDD5
-----------------------------

The model's ramp current first fell to zero through a softplus of the headroom
to VDD5, which never reaches zero. In a DC solution with the switch on, only
gmin held the gate, and it settled about 0.3 V above VDD5, which would have
read a drop about 10 % low in the model's drop record. The headroom is now a
tanh of the voltage to VDD5 that passes through zero, so the gate stops at VDD5
as the mirror's PMOS output does.

Rail metal of the model taken from a slow ramp
----------------------------------------------

The first cut took the rail metal from the settled drop at the end of the
transistor rise run, less the header's own resistance. Under the bias-mirror
fault the ramp is three times slower, the rail has not settled by then and the
figure comes out wrong or negative, which would have stopped the bench instead
of failing a row. The model bench now simulates the four rail resistors of
spice/power_stage.spice and spice/tetrail.spice alone at the corner, and it
fails if one of them is missing.

Singular matrix at the model's first operating point
----------------------------------------------------

At ss_cold, ss_hot and ff_hot the model's rise deck warned of a singular matrix
at VSW before gmin stepping found the operating point. The deck with the tt
models in place of the ss ones gives no warning, so the kit's buffers on the
``on`` and ``pg`` pins are part of the cause. Adding 1 nS of junction leakage
from VSW to VSS in the model did not remove it. The model bench now treats a
singular matrix that gmin stepping gets past as a warning, and it still fails
on any error, time-step failure or aborted run. The rise figures of the
model agree with the transistors to 3.9 to 4.4 % at every corner.

Least RAMP time short at ss_cold
--------------------------------

RAMP was first given 26 cycles before it accepts pg, sized from the gate's
climb at ss_hot, the corner with the least gate drive. The ``drop`` bench's
gate_us (from ``on`` to the gate within 0.5 V of VDD5, bias start included)
read 22.1 us at ss_hot, 23.5 us at tt, 24.1 us at ff_hot and 28.5 us at
ss_cold (schematic leaves, stage extracted). ss_cold has VDD5 at 5.5 V, so the
gate has 1 V more to climb at the same ramp current, and 26 cycles would have
let the load onto a rail whose header was not yet fully on. RAMP now waits 32
cycles, and the project row ramp_least holds gate_us to at most 32 us at every
corner.

Trip sense inside the drawn stage
---------------------------------

oc_sense was first instantiated in spice/power_stage.spice, beside the array
whose straps it senses. power_stage is also the drawn block with its own
sign-off, and with an undrawn leaf inside it signoff simulates that leaf from
its schematic, so the stage's drop row, locked as an extracted figure, could
no longer be met there. oc_sense now sits in spice/tetrail.spice and reaches the
array's drain and source straps through two new ports of power_stage (``vd``
and ``vs``), so the comparison still leaves the rail metal out and the stage's
own sign-off is unchanged. It moves into the stage when it is drawn beside the
array.

Every turn-on tripped at once
-----------------------------

The first cut of oc_sense set its latch at every turn-on (oc_trip read
0.03 mA at tt). ``bias_ok`` rose about 1.8 us after ``on``, before the trip
comparator had settled. Its tail current arrived before the sense mirror had
charged its long 1/20 gates, so the first stage swung towards a trip, and with
equal inputs only the 11 nA of the built-in offset pulled it back, which took
about 2 us. The second stage, not yet biased, flipped and the latch set. The
fix arms the latch about 2 us after the bias is up (a copy of the second
stage's load charges a 6 by 6 um MIM capacitor, which is emptied while off, and
the armed node is a fourth device in the set stack), makes the sense mirror
0.5/5 so that it settles within the bias start, and gives the second stage a
0.42/2 device that the first stage charges quickly.

Trip and on-state current too high
----------------------------------

With the sense and tail legs of bias_mirror at W = 1.4 and 1.2 the on-state
current at tt was 9.93 uA against the 10 uA budget, and the trip sat at 61 to
73 mA. Narrow legs carry more than their width suggests (W = 1.4 gave 0.22 uA,
not 0.175 uA), and the comparator's built-in offset of about 9 mV adds about
12 mA to the trip. The legs are now W = 1 (isense, 0.17 uA, doubled into I_s)
and W = 0.8 (itrip, 0.14 uA), which gives 9.66 uA on and a trip of 52.8 to
59.0 mA over the corners (oc_trip bench, schematic leaves, stage extracted).

Trip comparator offset above its budget
---------------------------------------

The plan allowed the trip comparator 8 mV of offset at 3 sigma. The 20-sample
runs of oc_trip give a trip sigma of 5.5 mA at tt and 7.2 mA at ss_cold, which
is about 12 mV at 3 sigma at the array's 0.76 ohm. The trip still stays inside
25 to 100 mA in every sample (42.3 to 68.5 mA), so the pair was left at 6/3 um.

Trip latch balanced at a DC start
---------------------------------

At the fs_hot_high crossing the iq bench read 92.7 uA while off. The bench
starts from a DC operating point with VDD5 already up, and ngspice found the
oc_sense trip latch at its balanced point (``tripped`` at 2.67 V), where both of
its weak inverters conduct. A noiseless transient never leaves that point, so
the current stayed for the whole off window. The same deck run to 16 us in
place of 80 us started untripped and read 0.60 uA (scratch run). The latch's
MIM capacitors set its state only while VDD5 ramps. Not fixed yet: the latch
needs a state forced when VDD5 is present from the start.

Discharge path above 500 ohm at ss_hot
--------------------------------------

Once the discharge device had its own gate (``dis5``, the NOR of ``on5`` and
the inverted qod latch), the discharge bench measured the idle rail's path to
VSS with a 100 uA probe: 439 ohm at tt, 479 ohm at ff_hot and 567 ohm at
ss_hot, where 4.5 V of gate drive at 85 C leaves the 4/0.5 device above the
500 ohm that the discharge select allows. The device is now 8/0.5 in two
fingers in the same footprint of layout/ramp_driver.tcl (the source in the
centre strip goes down to the bottom plates, and the two drains are joined on
metal2 above it), which gives 282 ohm at ss_hot and 238 ohm at ff_hot (discharge
bench, ``signoff sim`` at those corners, stage extracted).

False trips at turn-on under mismatch
-------------------------------------

With the mode latches and the rate legs added, the fixed-seed mismatch draws
fall on the devices differently, and sample 9 of the oc_trip bench set the trip
latch at turn-on at every corner (0.02 mA at ss_cold, 0.26 mA at tt, 0.27 mA at
ff_hot, from ``signoff sim`` with 20 samples at the four corners). Its trip
comparator's random offset outweighed the built-in offset towards no trip, so
with both inputs at VSS before the gate reaches its threshold it read a trip.
The built-in offset of about 9 mV (M9 15 % wider than its diode M8) was only
about two sigma of the comparator's offset (3 sigma near 12 mV, see above).
M9 is now 30 % wider than M8.
With 20 samples at tt and ss_cold the trip now lies between 51.4 and 85.5 mA
and no sample trips at turn-on, and the nominal trip is 62.3 mA at tt, 68.1 mA
at ss_cold, 66.1 mA at ss_hot and 67.3 mA at ff_hot (``signoff sim`` of
oc_trip, stage extracted). The short at turn-on peaks 84 mA at ff_hot against
150 mA.

CI over 30 minutes: the print step held the time step
-----------------------------------------------------

With the rate and discharge benches added, .ci/run took 42 minutes on 8 cores
(2,530 s), of which 32 minutes were tetrail's benches. ngspice holds its time
step under the smaller of the print step and a fiftieth of the run unless a
largest step is given, so the turnoff bench (print step 2 ns over 53 us) took
383 s at tt for a 17 ns event, and the 20 ns print step of most decks did the
same over tens of microseconds in which nothing moves. The top and top_fault
benches took 570 and 660 s at tt, most of it in the clock's cell buffer: a
transistor buffer switching twice a microsecond made the error control take
fine steps over the whole macro at every edge. Each deck now gives a largest
step (50 or 100 ns), since every fast edge in them is a source breakpoint or
an error-controlled transition, and the clock reaches the d_cosim bridge from
its source directly (benches/sequencer.inc). At tt the figures moved by under
0.1 % except two that are sub-millivolt or sub-milliampere peaks (the discharge
bench's empty rail, 6.4 to 6.6 uV, and the rise_modes inrush into 1 nF at slew
00 and 10, up by 3 to 4 %), and the top benches' every measure matched. turnoff
took 8 s, top 134 s and top_fault 170 s (scratch runs of the CI decks with only
the step changed, then ``signoff sim`` at tt). startup and short_start keep
their steps, because their figures are peaks that a larger step lowered
(startup's pg peak by 10 % at 200 ns). .ci/run on a clean clone of f3e3a39
then took 19 minutes (1,139 s).

oc_sense drew microamperes after power-up while off
---------------------------------------------------

After VDD5 powered up from 0 V with VCORE present and ``on`` low, the trip
comparator's output ``cmp_out`` was left floating while its tail was off. It
sat where the power-up left it, and the second-stage NMOS M10, whose gate it
is, conducted against M14, which holds the second stage at no trip while off.
With the iq bench now starting from a VDD5 ramp (off window 20 to 45 us after
VDD5 settles), the macro drew 5.18 uA at tt and 9.17 uA at ss_cold while off
(``signoff sim`` of iq, schematic leaves). The old bench started from a DC
operating point with VDD5 present, which put ``cmp_out`` at VSS, and read
0.68 uA. An NMOS M39 (0.42/0.5, gate ``onb5``) now holds ``cmp_out`` at VSS
while off, and the same runs read 0.68 and 0.96 uA.

The trip latch and a DC start
-----------------------------

A latch that holds a trip through OFF has two DC solutions while ``on`` is low,
so the benches' DC start decided its state, and at fs_hot_high left it balanced
(above). The benches that judge the off state or the latch now ramp VDD5 from
0 V: iq, leak, bounce_off, top and top_fault (whose fault_ok now also needs
``oc`` low from power-up to the short). bounce_float keeps a DC start, because
a VDD5 power-up with qod low leaves 48 mV (tt) to 91 mV (ff_hot) on the
floating rail, and that bench judges what bounce adds to an empty rail. The
trip benches (oc_trip, short_on, short_start) keep theirs, because the latch is
reset at the start of every on period and they judge it only after that.

The new powerup_trip bench first ran all four power-ups (both supply orders,
VDD5 in 10 us and in 1 ms) in one deck with a largest step of 1 us. It read
the latch untripped at the four corners and at sf_cold_high and sf_hot_low, but
four of six mismatch samples at tt read it tripped in the VDD5-first case with
the 10 us ramp. Rerun with the step capped at 10 to 100 ns, the same samples
stay untripped, and the saved nodes show why: in one 21 ns step after a 216 ns
one, ngspice moved ``tripped`` and ``untripped`` from 0 and 3.88 V to 1.93 and
2.07 V, the latch's balanced point, with nothing else in the circuit moving,
and the latch then fell to the tripped side. The latch sizes were kept. The
10 us ramps now run in their own deck over 60 us, and the 1 ms ramps in a
second deck (rows powerup_trip and powerup_trip_slow), both with the step
capped at 100 ns. The 1 ms deck first had 1 us steps, in which VDD5 moves only
5 mV, but at the ff_hot_rc_high crossing the same jump took the latch to its
tripped side (``oc`` at 100 % of VCORE). With 100 ns steps it reads 1.2 %
there, and at most 9.6 % (fs_contention) over the four corners and the
thirteen crossings (``signoff sim crossings/crossings.toml powerup_trip_slow``
with every leaf extracted).

oc_sense on its extracted layout
--------------------------------

The trip comparator's loads were drawn as a cross-coupled quad of halves, M8
(1/10) as two 0.5/10 and M9 (1.3/10) as two 0.65/10, which LVS accepts because
it merges parallel devices. Narrow devices carry less current per width, and
at the same gate voltage 0.65 against 0.5 carries only 1.11 (tt) and 1.07
(ff_hot) times the current, where 1.3 against 1.0 carries 1.32 and 1.30
(scratch operating points with the kit's models). Most of the built-in offset
towards no trip was gone, and with every leaf extracted the model bench's
transistor rise at slew 10 at ff_hot tripped at turn-on, with the gate at
0.45 V (``signoff run``). The schematic now has the halves itself (M8a, M8b,
M9a, M9b), and the M9 halves are 0.75/10, which carry 1.27 (ff_hot) to
1.38 (ss_cold) times the M8 halves' current. A first try at 0.8 matched the
whole devices at tt but gave more offset at ss_cold.

Extracted, oc_sense then tripped at 69 to 85 mA without mismatch, against 62
to 68 mA on the schematic, and two of 20 mismatch samples at ss_cold reached
103.5 and 105.6 mA against the 100 mA limit. About 4 mA of it is the
comparator's delay on the 2 mA/us ramp (74 mA at ss_cold on a 0.5 mA/us ramp
in the leaf bench, 79 mA at 2 mA/us), and the rest comes with the drawn
parasitics. I_s is now smaller: M2, the isense diode, is 0.7/5 in place of
0.5/5, so each 0.5/5 sense-current unit carries 5/7 of isense (I_s about
0.24 uA). A first step to 0.6/5 left ss_cold at 51 to 97 mA. With 0.7/5 the
trip is 56 to 70 mA without mismatch and 43 to 92 mA over 20 samples at tt and
at ss_cold.

Twenty mismatch samples at ff_hot, which the trip rows do not judge, showed one
more: sample 8 tripped at turn-on. When the bias starts, the comparator first
swings towards a trip until its diode side has charged, and on the extracted
layout that took until about 6.6 us, while ``armed`` reached the set stack's
threshold at 6.5 us. M36, which charges the arming capacitor C5, is now 0.7 um
wide in place of 1 um, so the latch is armed about 1 us later. All 20 ff_hot
samples then trip at 45.5 to 72.9 mA. The later arming costs the short at
turn-on 14 mA of peak current (98 mA at ss_hot against 150 mA), and a short in
ON is now off within 0.27 us (ss_cold) against 0.035 us on the schematic,
against the 1 us limit.

While the extracted trip was examined, the trip measure itself read 42 mA for a
latch that set at 85 mA: it took the header current where ``oc`` crossed half
of VCORE, and the header turns off within the same 10 ns step in which ``oc``
rises, so the value read lay between the current before and after the trip.
The measure now reads the programmed load current at that instant, which is
linear in time (benches/measure/oc_trip.meas).

Rules met while drawing the leaves
----------------------------------

No device size changed for a design rule. The scripts needed these, each
written beside its place in layout/: n-tap bars inside bias_mirror, whose
mirror drains were more than 15 um from a well tap (LU.3); one thick-oxide
marker over the whole of bias_mirror and of oc_sense, because markers drawn
device by device left gaps under 0.7 um (hvi.2a); separate wells 2.2 um apart
for the two PMOS of bias_mirror whose bodies sit on their sources (nwell.8);
level-shifter guard rings kept 0.7 um apart, because 5 V tip implants of
neighbouring rings would otherwise sit 0.68 um apart (hvntm.2); and MIM units
moved to keep 1.34 um from other plates and risers (capm.11).

Three planted faults went unseen once the leaves were drawn
-----------------------------------------------------------

The first .ci/run with every leaf extracted (7edde0e) failed on three planted
faults: iramp leg C wired to itail and leg D switched by slew0 in bias_mirror,
and the sense unit at the array's length in oc_sense. Each is a slip in the
schematic alone, and the macro's rows now simulate the drawn leaves, so no
figure moved, as had happened to the header of 8 units once the array was
drawn. The three faults now belong to the leaves' own configurations, where
LVS fails on each (``signoff run signoff/bias_mirror.toml`` and
``signoff/oc_sense.toml``). model_rise_window, which the itail fault was
planted for, has no planted case of its own any more.

Assembly: spacing at the first DRC
----------------------------------

The first drawing of the macro (layout/tetrail.tcl) failed DRC in both tools
at four places. The source tap's via stack sat at the tap's height and its met2
wire then stepped to oc_sense's pin 0.5 um higher, leaving a met2 notch under
0.14 um. It now stacks at the pin's height and steps on met5. level_shifter's
VDD5 ran up the upper channel 0.6 um wide, 0.25 um from the neighbouring
tracks' via pads; it is a 0.4 um signal wire like them. LVS of the flattened
macro matched at the first run.

Assembly: the ring copy
-----------------------

Set in a 1.8 V n-well ring, the macro failed DRC twice more. The VSS tap ring
had been drawn on high-voltage diffusion 0.3 um inside the outline, where the
kit asks 0.825 um from it to a low-voltage n-well (hvi.5 with nsd/psd.5). The
ring is now an ordinary substrate tap, which is not high-voltage diffusion.
The test ring's own n-well had no tap (nwell.4) and now carries one. The
flattened ring copy also lost its pins: Magic's flatten prefixes the labels of
the flattened cell with the instance name, so LVS found no port labels. The
copy is flattened without labels and labelled again by the same procedure that
labels the macro.

Assembly: an abstract that opened the macro
-------------------------------------------

Magic's ``lef write -hide`` took each port's whole net on the pin's layer as
the pin, so pg, oc and IREF were pins along their whole 110 um tracks, and the
obstruction on each layer stopped where the drawn metal stopped, up to 8 um
inside the outline on met4. The macro is now written with ``-hide -pinonly``,
so a pin is its labelled edge stub, and VSS pads on met2 to met4 in three
corners of the ring carry every layer's obstruction out to the ring. Labels
that named pieces of VDD5 inside the macro had also become pins of VDD5; they
are now drawn only in the wiring-only copy that is extracted for the wire loads.

Wire loads from a hierarchical extraction
-----------------------------------------

The first attempt took the wire loads from Magic's hierarchical extraction of
the macro (ext2spice with hierarchy on). Its parent-level capacitors came out
three orders of magnitude high, for example 2.2 pF from on5 to VCORE where the
flat extraction of the same layout gives 4.3 fF. The loads now come from the
wiring alone: layout/tetrail.tcl deletes the leaves from the hierarchical cell
after the flattened copy is written and extracts what is left, and
scripts/routes.tcl writes each named pair into spice/tetrail.spice.

Macro outline over its budget
-----------------------------

The outline is budgeted at 45,000 um2 for 33,500 um2 of leaves. Three
floorplans were drawn and passed DRC and LVS:

1. oc_sense and bias_mirror above one another beside the array, pg_comparator
   on the VCORE plate, ramp_driver and level_shifter above one another on the
   right, with 3 um margins and 6, 8 and 6.5 um cross channels: 215.9 by
   226.3 um, 48,871 um2.
2. The same with the margin at 2.6 um and the cross channels at 3.4, 7.7 and
   5.9 um, each the least that its tracks and via pads allow: 215.1 by
   222.0 um, 47,765 um2. The third channel then left a 0.2 um met3 notch
   between a pin's via pad and its row's via pad; the pin's drop is now as
   wide as the pads.
3. level_shifter slid 6 um west over the upper channel, whose tracks under it
   end below it, with its slew1_5 pin placed over that net's own track, so
   that ramp_driver sets the width: 210.6 by 222.0 um, 46,766 um2. The first
   try of this put slew1_5's drop across two other tracks.

The height is the column of oc_sense, bias_mirror, ramp_driver and
level_shifter (200 um of leaves and 15 um of channels), and the width is
pg_comparator, the upper channel and ramp_driver. Moving level_shifter to the
east side, swapping pg_comparator with ramp_driver, or dropping pg_comparator
onto a 20 um VCORE plate with bias_mirror moved east was worked through by
hand at 47,000 to 52,000 um2. The row macro_area stays in signoff/pending at
46,766 um2.

oc floating while VCORE is away
-------------------------------

With the wire loads taken from the drawing, powerup_trip failed at ss_cold:
``oc`` rose to 0.90 V (55.5 % of VCORE) while VDD5 ramped in 10 us ahead of
VCORE, and the 1 ms ramp gave 44.8 %. Both inverters between the trip latch and
``oc`` run from VCORE, so with VCORE at 0 V nothing drives ``oc``, and the 5 V
nets beside it in the channels (IREF, onb5, bias_ok, onb5_drv) lifted it by
coupling until the drain diode of its PMOS clamped it. The estimated 20 fF to
VSS on ``oc`` that the netlist carried before the assembly had held it at
13.5 %; with no wire load at all it still reached 38.8 %, so rerouting alone
could not fix it. oc_sense now has M40, an NMOS from ``oc`` to VSS with its
gate on the 5 V latch node ``untripped``, so VDD5 alone holds ``oc`` low while
the latch is clear. Taking M35's gate from ``untripped`` instead was tried
first on the schematic and failed the other supply order (VCORE up, VDD5 at
0 V: 63.3 %), because both output devices were then off. With M40 the 10 us
case gives 6.6 to 17.5 % and the 1 ms case 1.1 to 12.5 % over the corners
(signoff sim of tetrail_features, scratch runs before the CI run).
