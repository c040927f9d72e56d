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
until pg has been good for 16 cycles. A sense unit beside the header turns the
switch off by itself when the domain draws more than about 60 mA, for example
into a short, and the sequencer reports it. While the switch is off, the bias is
gated off as well, so the whole macro draws under 1 uA. Four ramp rates can be
chosen (``slew``), and the discharge of the idle rail can be left off (``qod``)
so that the domain keeps its charge.

The macro is meant for domains of up to about 10 mA at 1.8 V. With 10 mA drawn,
VSW sits 7 to 15 mV below VCORE, including the metal from the macro's pins to
the header.

Using tetrail
-------------

The domain's outputs into always-on logic pass isolation cells that clamp them
low while ``iso_n`` is low (the kit's sky130_fd_sc_hd__lpflow_inputiso0n_1 in
the top-level testbench). The core logic asks for power by holding ``enable``
high, and withdraws it by taking ``enable`` low. ``fault`` tells it that pg did
not arrive or was lost, and ``fault_oc`` beside it that the overcurrent trip
fired. The bench provides the 1 uA reference by sinking it
from IREF, and the 1 MHz clock.

::

                                         VDD5   VCORE
                                          │       │
      IREF ◄── 1 uA ──────────────────┐   ▼       ▼
                     ┌───────────┐    └─┬─────────────┐
      clk, rst_n ───►│ sequencer │─ on ►│ tetrail     │── VSW ──► peripheral domain
      enable ───────►│ (soft IP, │─slew►│ hard macro  │           (decoupling, 10 mA)
      fault ◄────────┤ always-on │─qod─►│             │
      fault_oc ◄─────┤ logic)    │◄─pg──┤             │
      iso_n ◄────────┤           │◄─oc──┤             │
                     └───────────┘      └──────┬──────┘
                                               ▼
                                              VSS

The domain's decoupling sets the inrush. At the designed slope, 1 nF draws
0.19 mA above the load while the rail rises (0.21 mA at ff_hot), so the
specification's 1.5 mA is reached at about 7 nF at ff_hot and 8 nF at tt
(model records below). A larger decoupling needs a slower ramp: at slew 10 and
11 the same inrush allows 9 and 11 nF (see Ramp rate and output discharge).

Pins
----

The hard macro holds the analog leaves only, and comes as GDS, LEF and the
Verilog view rtl/tetrail.v. The sequencer is soft IP in rtl/sequencer.sv, which
the integrator synthesises with the always-on core logic on the 1 MHz clock and
places between that logic and the macro, as flow/ shows for sky130_fd_sc_hd. A
macro driven on its own loses the isolation hold, the least RAMP time and the
RAMP timeout.

The hard macro's pins are listed in the port order of the subckt in
spice/tetrail.spice. In the Verilog view, VDD5, VCORE, VSW and VSS are present
only when ``USE_POWER_PINS`` is defined, and IREF is always present.
tests/pins.tcl checks that this table, the LEF, the Verilog view and the subckt
agree.

====== ========= ====== ======================== ============================================
Pin    Direction Use    Level                    Function
====== ========= ====== ======================== ============================================
on     input     signal VCORE logic              high turns the switch on
pg     output    signal VCORE logic              high while VSW is above the threshold
IREF   inout     analog about 1.3 V below VDD5   1 uA sunk by the bench from a PMOS diode
VDD5   inout     power  4.5 to 5.5 V             gate drive, level shifter, bias, comparator
VCORE  inout     power  1.62 to 1.98 V           switched rail input, dividers, pg output
VSW    inout     power  VCORE less the drop      switched rail of the peripheral domain
VSS    inout     ground 0 V                      substrate and return
oc     output    signal VCORE logic              high while the trip latch is set
slew0  input     signal VCORE logic              ramp rate, low bit
slew1  input     signal VCORE logic              ramp rate, high bit
qod    input     signal VCORE logic              1 discharges the idle rail, 0 leaves it
====== ========= ====== ======================== ============================================

The sequencer's pins toward the core logic come first, and those toward the
macro last. Its outputs to the macro come from flops, and the macro's ``pg``
and ``oc`` pass two-flop synchronisers like ``enable``.

======== ========= ========================= ============================================
Pin      Direction Level                     Function
======== ========= ========================= ============================================
enable   input     VCORE logic, asynchronous request, a level, at least 2 us low to be seen
clk      input     VCORE logic               1 MHz
rst_n    input     VCORE logic, asynchronous active low
slew     input     VCORE logic, 2 bits       ramp rate, taken when the sequencer leaves OFF
qod      input     VCORE logic               1 discharges the idle rail (default), 0 leaves it
iso_n    output    VCORE logic               low holds the domain's isolation
fault    output    VCORE logic               pg timed out or was lost, or the trip fired
fault_oc output    VCORE logic               with fault, the overcurrent trip fired
on       output    VCORE logic               to the macro's on
slew_q   output    VCORE logic, 2 bits       to the macro's slew1 and slew0, slew as RAMP began
qod_q    output    VCORE logic               to the macro's qod, qod as RAMP began
pg       input     VCORE logic, asynchronous from the macro's pg
oc       input     VCORE logic, asynchronous from the macro's oc
======== ========= ========================= ============================================

Sequence
--------

The sequencer is a six-state machine. ``enable``, ``pg`` and ``oc`` each pass a
two-flop synchroniser, so the state register acts on a change at the third
clock edge after it, 2 to 3 us later. A falling ``enable`` wins over every
other exit.

======== ==== ====== ===== ======== ===========================================================
State    on   iso_n  fault fault_oc Leaves when
======== ==== ====== ===== ======== ===========================================================
OFF      0    0      0     0        enable high, synchronised pg low and 4 cycles in OFF, to RAMP
RAMP     1    0      0     0        enable low, to OFF; oc after its first 4 cycles, to FAULT;
                                    pg after its least time for the rate, to SETTLE;
                                    64 or 128 cycles without pg, to FAULT
SETTLE   1    0      0     0        enable low, to OFF; pg lost or oc, to FAULT; 16 cycles, to ON
ON       1    1      0     0        enable low, to DRAIN; pg lost or oc, to FAULT
DRAIN    1    0      0     0        one cycle, to OFF
FAULT    0    0      1     oc seen  enable low, to OFF
======== ==== ====== ===== ======== ===========================================================

A normal power-up at the default rate, with the 1 MHz clock and 1 nF and 10 mA
on VSW:

=============================================== ===========================
Event                                           Time
=============================================== ===========================
enable rises                                    0
on rises (RAMP)                                 2 to 3 us
bias up, ramp starts                            2 to 3 us after on
VSW 10 to 90 %                                  7.5 to 9.3 us, 7.7 us at tt
pg rises                                        16.4 to 20.0 us after on, 17.5 us at tt
gate within 0.5 V of VDD5                       22.7 to 28.9 us after on
SETTLE                                          32 cycles after on, slew 00
iso_n rises (ON)                                48 cycles after on, slew 00
=============================================== ===========================

pg rises once VSW passes its threshold near 92 % of VCORE, after the bias
start, the gate's climb to a threshold above VSW and the rise: 17.48, 10.59,
24.11 and 29.48 us after ``on`` at slew 00, 01, 10 and 11 at tt (figures
pg_00_us to pg_11_us of the ``rise_modes`` bench, every leaf extracted and the
wiring from the drawn macro, ``signoff sim signoff/tetrail_features.toml
rise_modes --corner tt``), and 17.46 us at slew 00 on the extracted macro alone
(figure pg_us of ``signoff sim signoff/tetrail_macro.toml macro_rise --corner
tt``). The Verilog view gives pg these typical delays. Over the four corners of
the .ci/run of 2690c43 (same bench), pg rises 16.42 to 19.99, 9.89 to 12.04,
22.68 to 27.80 and 27.67 to 33.90 us after ``on`` at slew 00 to 11, earliest at
ff_hot and latest at ss_hot, at most 15.3 % after the view.

RAMP accepts pg only after its least time, 32 cycles at slew 00, although pg
arrives earlier. Because the bias is off while the switch is off, OFF's wait for
pg to fall no longer proves that the rail has gone, and a rail still charged by
a large decoupling gives pg soon after the bias returns, long before the header
is fully on. The 32 cycles cover the bias start and the gate's climb to within
0.5 V of VDD5 at every corner, which takes longest at ss_cold, where VDD5 is
5.5 V.

At power-down, ``enable`` falls, ``iso_n`` falls 2 to 3 us later (DRAIN), and
``on`` falls one cycle after that, so the domain is isolated a full cycle before
the switch opens. The switch current falls below 100 uA within 20 ns of ``on``
falling. If pg has not arrived 64 cycles after ``on`` rose (128 cycles at slew
10 and 11), the sequencer turns the switch off and raises ``fault``. That is
more than three times the slowest rise that the specification allows (20 us),
and more than twice the latest pg of the rate. If pg is lost in SETTLE or ON, the
switch turns off, ``fault`` rises and ``iso_n`` falls at the same clock edge as
``on``, because the domain is already failing. ``fault`` holds until ``enable``
is taken low. A request made during DRAIN or FAULT is kept, and acted on once
OFF has waited its four cycles and seen pg fall, so the pg of the last on period
is never taken for the new one.

While VCORE is below the detector's threshold (0.91 V at ss_hot to 1.08 V at
ss_cold, the nominal column of "core seen" in doc/corners.rst, Mismatch beyond
power-good, from ``make mismatch``), a detector in the level shifter holds the
header off and clears power-good, whatever VDD5 does. The supplies can
therefore come up in either order, and IREF can arrive last, with VSW held
under 10 mV (startup bench).

Overcurrent trip
----------------

A sense unit, a 0.42/6.5 um nfet_g5v0d10v5, shares the header's gate and its
drain and carries a fixed current I_s of about 0.24 uA. The header is
99,000 times wider in drawn W/L, so the two sources sit at the same voltage
when the header carries the sense unit's current density, 104,000 to 154,000
times I_s over the corners once the kit's length and width offsets count. A
comparator with a PMOS pair watches the sense source against the header's
source, and when the header's source falls below it, the header carries more
than the trip current. The comparison is ratiometric, so it holds whether the
header is a source follower during the ramp or fully on, and it does not move
with the header's on resistance over the corners. The rail metal is outside
it, because oc_sense reaches the array only through two Kelvin taps, one on the drain
straps and one on the source straps at the array's centre, each joined to its
strap through a 2 by 2 um segment of met5 resistor, so that each tap is a net
of its own and LVS fails if oc_sense is wired to a rail. The
comparator has a built-in offset towards no trip, so that equal inputs, for
example both sources at VSS before the gate has reached its threshold, read as
no trip in every mismatch sample. Its loads are drawn as a cross-coupled quad
of halves, 0.5/10 for the diode and 0.75/10 for the output side, and the
output halves carry 1.27 (ff_hot) to 1.38 (ss_cold) times the diode halves'
current. doc/failures.rst tells how the drawn loads and I_s came to these
sizes.

A trip sets a latch on VDD5 that turns the ramp driver off directly, with no
clock: the driver's input is ``onb5`` or the latch, so the gate is pulled down
at once. The idle-rail discharge device follows ``on``, so with qod high it
turns on when the sequencer opens the switch, two to three cycles later. The latch
raises ``oc``, and the sequencer goes to FAULT with ``fault_oc``. ``oc`` is a
VCORE-logic output, but an NMOS on the 5 V latch node holds it at VSS while the
latch is clear, so it stays low while VDD5 powers up ahead of VCORE. The latch is
not cleared when ``on`` falls, so the trip stays readable through FAULT and
OFF. It is held in reset from the start of the next on period until the bias is
up, and it is armed 3 to 4 us after that, once the comparator has left the
swing towards a trip that it makes while its bias starts.
While ``on5`` is low, an NMOS clamps the sense source to VSS, so a new turn-on
always starts with both comparator inputs at VSS. The latch can only be set
while ``on5`` and ``bias_ok`` are high, so a comparator with no bias never
trips it.

==================================== ========================= ======= ======= ======= ===== ===========
Parameter                            Condition                 Min     Typ     Max     Unit  Source
==================================== ========================= ======= ======= ======= ===== ===========
Trip current                         load ramped at 2 mA/us    56.0    56.4    69.9    mA    configured
Trip current under mismatch          20 samples, tt, ss_cold   40.1            97.7    mA    configured
Short in ON, off time                1 ohm in 10 ns, to 100 uA 0.19    0.24    0.30    us    configured
Short in ON, peak header current     before the trip acts      787     909     966     mA    configured
Short at turn-on, peak               1 ohm before on rises     76.5    76.5    97.1    mA    configured
Short at turn-on, off time           from the peak to 100 uA   0.0057  0.0060  0.0081  us    configured
==================================== ========================= ======= ======= ======= ===== ===========

The project's limits are a trip of 25 to 100 mA at every corner and in every
mismatch sample, off within 1 us of a short in ON, and at most 150 mA and
2 us into a short at turn-on. The ``top_fault`` bench runs the macro with its
sequencer in d_cosim: a short in ON ends in FAULT with ``fault_oc`` and the
switch open, the macro then returns to ON once ``enable`` has fallen and risen
with the short removed, and a request two cycles after a normal turn-off also
reaches ON with no trip (row top_fault, met at every corner).

The core logic decides whether to retry after a trip. A retry into a short that
is still there ramps into it and trips again, as the ``short_start`` bench
shows.

Off state
---------

While ``on`` is low nothing in the macro needs bias, so ``on5`` gates it.
bias_mirror disconnects its reference diode from IREF and pulls every mirror
gate to VDD5, so the ramp, the comparator tails and the trip currents all stop
and the bench's sink has nothing to sink. The feet of both power-good dividers
open, so the VCORE divider draws nothing either. The header stays off through
the level shifter's latch and the gate pull-down, which are static, and the
idle rail is held by the discharge device while qod is high. What still draws current is the
VCORE-present detector and the ``bias_ok`` pull-down, which both run from VDD5
and guard the start-up.

=============================== ========================== ======== ======== ======== ===== ===========
Parameter                       Condition                  Min      Typ      Max      Unit  Source
=============================== ========================== ======== ======== ======== ===== ===========
Current while off               after an on period         0.44     0.69     0.97     uA    configured
Current while off               after VDD5 powers up       0.44     0.68     0.97     uA    configured
Current while on                both supplies, no load     8.71     9.57     10.67    uA    configured
=============================== ========================== ======== ======== ======== ===== ===========

The project's limits are at most 1 uA off and at most 10 uA on, both at tt,
and the off-state current at the other corners is recorded by stretch rows.
The off state is judged twice in the iq bench, which ramps VDD5 from 0 V with
``on`` low: after the power-up, before any on period (row iq_off_powerup), and
after an on period (row iq_off). A bench that started with VDD5 already up
would let the solver put undriven nodes and the trip latch where no power-up
puts them. The trip latch powers up untripped in both supply orders, with VDD5
ramped in 10 us and in 1 ms (``powerup_trip`` and ``powerup_trip_slow``, ``oc``
at most 17.5 % of VCORE).
The bias takes about 2 us to start after ``on`` rises (``bias_ok`` rose 1.8 us
after ``on`` at tt in a scratch run of the macro, before the rate legs were
added), which delays the ramp by as much and is covered by RAMP's least time.
The rate legs add gate area to the reference node, and the 10 % point of the
rise bench moved from 7.9 to 8.6 us after ``on`` at tt with them. pg reads not good while the bias
is off, because a comparator with no tail reads not good and ``bias_ok`` falls
with the mirror.

Ramp rate and output discharge
------------------------------

The ramp current, and with it the slope of VSW, is chosen by ``slew``. The
sequencer registers ``slew`` and ``qod`` as it leaves OFF, so they hold through
an on period and the off period after it, and a change while the switch is on
takes effect at the next turn-on. The bits reach VDD5 through three static
latch shifters beside the ``on`` shifter, which share its VCORE-present
detector, so while VCORE is away they read the default rate and qod high.
bias_mirror sums four legs of its ramp mirror (1.6 uA always, 0.4 uA unless
slew is 11, 1.0 uA while slew1 is low and 3.0 uA at slew 01), each switched
by a PMOS after its cascode. Every rate holds the specification's rise of 2 to
20 us into 1 nF at every corner, and each has its own least RAMP time, which
covers the bias start and the gate's climb to within 0.5 V of VDD5 with at
least 10 % to spare.

===== ============ ============================== ============================== ======================== ========== ========
slew  Ramp current Rise into 1 nF, min, tt, max   Inrush into 1 nF, min to max   Largest decoupling and   Least RAMP Timeout
                                                                                 its inrush, min to max   time
===== ============ ============================== ============================== ======================== ========== ========
00    3 uA         7.55, 7.69, 9.28 us            0.181 to 0.213 mA              6 nF, 1.05 to 1.26 mA    32 cycles  64 cycles
01    6 uA         3.79, 3.86, 4.65 us            0.351 to 0.429 mA              3 nF, 1.05 to 1.26 mA    20 cycles  64 cycles
10    2 uA         11.27, 11.50, 13.90 us         0.121 to 0.148 mA              9 nF, 1.05 to 1.26 mA    48 cycles  128 cycles
11    1.6 uA       14.33, 14.55, 17.49 us         0.096 to 0.115 mA              11 nF, 1.02 to 1.22 mA   60 cycles  128 cycles
===== ============ ============================== ============================== ======================== ========== ========

The figures are from the ``rise_modes`` bench in the .ci/run of d859a38
(configured, every leaf extracted, the wiring from the drawn macro), rows rise_rate_01 to rise_rate_11 (2 to 20 us),
rise_window_01 to rise_window_11 (each rate's own window, at most 18 us for the
two slow rates) and inrush_rate_00 to inrush_rate_11. The slowest rise is
slew 11 at ss_hot, 12.6 % below the 20 us limit, and the gate's climb takes
longest at ss_cold: 28.9, 15.4, 41.9 and 52.8 us for slew 00 to 11 (figures
gate_XX_us, and ``drop`` for slew 00). The inrush grows with the decoupling,
so the largest decoupling that keeps within the specification's 1.5 mA is
about 10 % lower at ff_hot than at tt (model records below), and the table
gives values with margin at ff_hot.

With ``qod`` high, the discharge device (8/0.5 um, gate ``dis5``) holds the
idle rail at VSS. With ``qod`` low, it stays off and the domain's decoupling
keeps its charge, so a short off period costs less energy at the next turn-on,
and a domain can be measured while it floats. On a ramp onto such a charged
rail, pg can return as soon as the bias does, while the gate is still far below
VSW plus a threshold, and RAMP's least time is what keeps the domain isolated
until the header can carry the load. The bench checks the outcome (ON with the
rail held and no fault), not the time at which pg returned. The ``top_fault`` bench runs that
case (slew 10, qod low, a new request 20 us after a turn-off) into ON. The
specification's off-rail rows (bounce while off, start-up) are judged with qod
high.

=============================== ============================ ======== ======== ======== ===== ===========
Parameter                       Condition                    Min      Typ      Max      Unit  Source
=============================== ============================ ======== ======== ======== ===== ===========
Discharge path, VSW pin to VSS  qod high, off, 100 uA probe  195      233      306      ohm   configured
VSW 5 us after turn-off         qod high, 1 nF, no load      0.009    0.009    0.039    mV    configured
VSW 20 us after turn-off        qod low, 1 nF, no load       1.61     1.79     1.97     V     configured
VSW under 300 mVpp bounce, off  qod low, rail empty          0.126    0.126    1.38     mV    configured
=============================== ============================ ======== ======== ======== ===== ===========

The project's limits are at most 500 ohm (row discharge_resistance), at most
20 mV after 5 us (discharge_on), at least 1.5 V after 20 us with qod low
(discharge_off, 99.5 % of VCORE or more), and at most 20 mV with no pg or
driver toggle under bounce (discharge_off_bounce_rail, _pg and _driver), at
every corner.

Electrical characteristics
--------------------------

Minimum and maximum are taken over tt, ss_cold, ss_hot and ff_hot, and typical
is tt, all from the .ci/run of d859a38. "Configured" is signoff's label for the
netlists of ``signoff run signoff/tetrail.toml``, in which every leaf is
simulated from its extracted layout and the wiring between leaves comes from
the drawn macro. "Model bench" figures are read by the model bench from block
runs at the same corner. Power-good figures come from 20 mismatch samples at
each corner of the same run.

=============================== ========================== ======== ======== ======== ===== ===========
Parameter                       Condition                  Min      Typ      Max      Unit  Source
=============================== ========================== ======== ======== ======== ===== ===========
Drop, VCORE pin to VSW pin      10 mA, settled             6.68     8.97     14.65    mV    configured
Rise, VSW 10 to 90 %            1 nF and 10 mA, slew 00    7.55     7.69     9.28     us    configured
Current above the load          during the rise, 1 nF      0.181    0.202    0.213    mA    configured
Turn-off, to under 100 uA       from on falling            0.017    0.018    0.021    us    configured
Power-good rising threshold     share of VCORE             91.6     91.8     92.7     %     configured
                                                                    to 92.5
Power-good hysteresis           on VSW                     61.0     62.6     83.4     mV    configured
                                                                    to 73.2
Off-state leakage into VSW      VSW at 0 V                 0.00009  0.0015   0.118    uA    configured
Quiescent current, off or on    both supplies, no load     8.71     9.57     10.67    uA    configured
VSW under 300 mVpp bounce, off  1 ns edges, 50 MHz         0.108    0.111    0.145    mV    configured
pg or driver toggles, bounce    on and off                 0        0        0              configured
VSW while supplies come up      off, either order          0.57     0.79     9.64     mV    configured
Header on resistance            full gate drive, 10 mA     0.545    0.757    1.273    ohm   model bench
Rail metal, pin to pin          kit metal at the corner    0.124    0.139    0.193    ohm   model bench
Model rise against transistors  1 nF and 10 mA, slew 00    3.44     3.72     3.94     %     model
The same, worst of four rates   1 nF and 10 mA             3.53     3.82     4.81     %     model
=============================== ========================== ======== ======== ======== ===== ===========

The rail metal is that of both rails in series, from the VCORE pin to the VSW
pin. At tt the routes that the assembly draws from the pins to the array's
headers give 29.4 mohm on VCORE (a met4 plate 58.8 um tall) and 1.7 mohm on VSW
(the met3 header run out to the edge), and the straps from each header to the
array's centre 54.1 mohm each.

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
Setup slack, slow and fast          9.07, 9.60  ns, OpenSTA with OpenRCX
Hold slack, slow and fast           0.65, 0.20  ns, OpenSTA with OpenRCX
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

.. image:: plots/rates.png

Turn-on at each of the four ramp rates at tt, into 1 nF and 10 mA.

.. image:: plots/trip.png

The overcurrent trip at the four corners. The load ramps at 2 mA/us from
10 mA, and once the header carries the trip current the latch pulls the gate
(dashed) down within tens of nanoseconds and the current falls to zero.

.. image:: plots/drop.png

On-state drop against load current from the model, whose header and rail
metal come from block simulations at tt and ss_hot. At 10 mA it gives
8.96 mV and 14.64 mV, where the transistor drop bench gives 8.97 mV and
14.65 mV (.ci/run of d859a38).

.. image:: plots/pg_transfer.png

Power-good against VSW on a slow triangle, comparator alone with its bias
mirror, at each corner (no mismatch).

.. image:: plots/iq.png

Quiescent current of each supply with the switch off and on, load excluded.
The specification bounds the larger of the two sums at tt. With the bias gated
off, the off state draws 0.68 uA at tt, nearly all of it from VDD5 (see Off
state).

The curves are made by ``make plots``, which writes each plot deck from its
bench deck (the rise, pg and oc_trip benches, with a control block that writes
the waveforms), runs ``signoff sim`` on plots/plots.toml for the transistor
curves (every leaf extracted and the wiring from the drawn macro, as in the
sign-off run) and ``make records`` for the model curve. It needs gnuplot
(Debian's gnuplot-nox). The curves above were drawn again after the macro was
assembled, at d859a38 with the documents' edits since.

Model records
-------------

The Verilog-A model (model/tetrail.va, compiled by OpenVAF) takes its ramp
current at each rate, gate capacitance, header, rail metal, power-good
thresholds, trip current and turn-off time from block simulations at each
corner. It has the macro's pins, so ``slew0`` and ``slew1`` choose its ramp
current, ``qod`` its discharge, and a smooth latch on an internal state turns
its gate off and raises ``oc`` above the trip current. Against the transistor
rise bench its rise time is within 3.4 to 4.8 % at every rate and
corner (.ci/run of d859a38, row model_rise at slew 00 and row
model_rise_rates over the four rates).
``make records`` uses it for the sweeps that are too long for CI.
doc/records/model_rise.txt, doc/records/model_inrush_rates.txt and
doc/records/model_drop.txt hold the results. At tt the rise stays at 7.96 to 8.06 us from 0.1 to 10 nF and from 0
to 20 mA, because the ramp and not the load sets it. The current above the
load grows with the decoupling:

============ =================
Decoupling   Inrush above load
============ =================
0.1 nF       0.02 mA
1 nF         0.19 mA
4.7 nF       0.88 mA
10 nF        1.87 mA
============ =================

At each rate the inrush into the domain's decoupling, with 10 mA drawn, reaches
the specification's 1.5 mA at these decouplings (doc/records/model_inrush_rates.txt,
model with parameters from the model bench at tt and ff_hot, interpolated
between the 1 nF steps):

===== ============ ============= ========================
slew  tt           ff_hot        Rated in the table above
===== ============ ============= ========================
00    8.0 nF       7.3 nF        6 nF
01    4.0 nF       3.7 nF        3 nF
10    12.0 nF      11.0 nF       9 nF
11    15.2 nF      13.9 nF       11 nF
===== ============ ============= ========================

The transistors give 1.26, 1.26, 1.26 and 1.22 mA at the rated decoupling at
ff_hot, where the model gives 1.23, 1.23, 1.23 and 1.19 mA.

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

.. image:: tetrail.png

The hard macro is 210.6 by 222.0 um (46,766 um², as signoff reports the
flattened macro's area), drawn by layout/tetrail.tcl, which places the six
leaves and draws every net between them in straight wires: vertical runs on
met3 in two channels, horizontal runs on met2 (and met4 where one channel
needs a second layer), each bend a via. The array sits in the lower-left
corner, turned so that its gate spine and its two Kelvin taps face oc_sense
across the first channel. Its VSW header runs straight out to the south edge
as the VSW pin, and its VCORE header lies under a met4 plate 58.8 um tall that
reaches the west edge as the VCORE pin, so each rail feeds its header along the
whole length. bias_mirror sits above oc_sense with its pins on the first
channel, pg_comparator on the VCORE plate with its pins facing down, and
ramp_driver and level_shifter on the right, both turned by 180 degrees so that
their pins face the second channel. VDD5 runs along bias_mirror's top bar to
the east edge, and VSS is a substrate-tap ring with 2 um of met1 all round,
which every leaf joins and which meets the VSS pin beside ramp_driver, whose
gate pull-down carries the only large current. Nothing but the two Kelvin taps
on met5 crosses the array.

Every leaf, and every 5 V n-well in it, lies at least 2.6 um inside the
outline, so that an integrator's 1.8 V cells can abut the macro. The LEF
(build/layout/tetrail.lef, CLASS BLOCK) obstructs met1 to met4 over the whole
outline inside the ring, and each pin is reached only at its 1 um stub on the
edge. The pins, in um from the lower-left corner:

====== ===== ======================== ==================================
Pin    Layer Edge                     Position
====== ===== ======================== ==================================
on     met2  north                    x 155.06 to 155.32
pg     met3  north                    x 102.60 to 103.00
IREF   met3  north                    x 101.00 to 101.40
VDD5   met3  east                     y 101.93 to 103.93
VCORE  met4  west                     y 53.60 to 112.43
VSW    met3  south                    x 2.73 to 72.42
VSS    met3  east                     y 182.03 to 184.03
oc     met3  north                    x 101.80 to 102.20
slew0  met2  north                    x 130.06 to 130.32
slew1  met2  north                    x 117.56 to 117.82
qod    met2  north                    x 142.56 to 142.82
====== ===== ======================== ==================================

The outline is over the 45,000 um² that the leaves' 33,500 um² were budgeted
for. The height is set by the column of oc_sense, bias_mirror, ramp_driver and
level_shifter, and three floorplans came to 48,871, 47,765 and 46,766 um²
(doc/failures.rst). The row macro_area stays open in signoff/pending.

``signoff run signoff/tetrail_macro.toml`` checks the assembled macro as one
flattened cell, because a listed parent hides its leaves: DRC in KLayout's deck
and Magic's rules, LVS against the whole macro's netlist, the LEF against the
layout, and the same cell inside a ring of 1.8 V n-well just outside the
outline, as an integrator's cells would stand. Its row macro_rise simulates
the extracted macro with none of its levels included.

.. image:: power_stage.png

Every leaf is drawn by its own Magic Tcl script in layout/, with the kit's
device generators, the paint and placement helpers of layout/draw.tcl and
straight wires. The power stage is ramp_driver on the
left and switch_array on the right. The header is 80 units of 40/0.5 um as four
rows of 80 fingers, and ramp_driver carries C_ramp as six MIM units. Each leaf
passes KLayout's and Magic's DRC with no errors and matches its schematic in
netgen, in a configuration of its own (signoff/NAME.toml, the stage's two
leaves in signoff/power_stage.toml), with one row on the leaf alone at the four
corners.

============== =================== ======== ========================================================
Leaf           Size                Area     Matching
============== =================== ======== ========================================================
switch_array   71.3 by 55.0 um     3,931    interleaved drain and source straps fed from both ends
ramp_driver    95.5 by 72.6 um     6,933    C_ramp as a 3 by 2 array of MIM units
level_shifter  100.0 by 29.5 um    2,950    each of the four latches mirrored about its own axis
bias_mirror    106.7 by 65.2 um    6,954    mirror legs interdigitated in one row with end dummies,
                                            cascodes in a row of their own, the reference in the middle
pg_comparator  97.9 by 101.2 um    9,908    42 divider units in one common-centroid row with a dummy
                                            at each end, pair and loads as cross-coupled quads
oc_sense       88.0 by 32.4 um     2,868    comparator pair and loads as cross-coupled quads, the
                                            sense unit on the west edge that faces the array
============== =================== ======== ========================================================

Areas are in um², as signoff reports them (``CELL.area_um2``). The leaves'
rows are the level shifter's delay from ``on`` to ``on5`` (at most 50 ns), the
bias mirror's iramp over IREF (within 5 % of 3), the comparator's rising
threshold (85 to 95 % of VCORE) and the header current at which oc_sense's
latch sets with the drawn array as the header (25 to 100 mA). The macro's
configuration simulates every leaf from its extraction (capacitance only),
and the kit's cells in the benches from the kit's own layout.

.. image:: level_shifter.png

.. image:: bias_mirror.png

.. image:: pg_comparator.png

.. image:: oc_sense.png

The sequencer goes through the stock OpenROAD flow on
sky130hd (flow/config.mk). It synthesises to 29 flip-flops and about
1,485 um² of cells, and is placed and routed on a 70 by 70 um die.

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

Every transistor figure comes from ``signoff run signoff/tetrail.toml`` and
``signoff run signoff/tetrail_features.toml`` (the trip, power-up, ramp-rate
and discharge rows) at tt, ss_cold, ss_hot and ff_hot, in the .ci/run of
d859a38. "Configured" in a Source column is signoff's label for the netlists
of those rows: every leaf from its extracted layout, as the configuration gives
it, and the kit's cells in the benches from the kit's own layout. The
extraction is for capacitance only. The stage's rail straps are kit metal
resistors computed from the drawn straps, and the routes from the macro pins to
the array's headers, the discharge output's run to VSW and the capacitance of
every net between leaves come from the assembled macro (spice/tetrail.spice,
written by scripts/routes.tcl from layout/tetrail.tcl's drawing). The vias of
the routes are left out. Each leaf's own row comes from its own configuration
(signoff/NAME.toml), whose label for an extracted leaf is "layout", and the
assembled macro's rise comes from the flattened macro extracted whole
(signoff/tetrail_macro.toml). Model figures come from the Verilog-A model with
parameters that the model bench extracts from the same extracted leaves at the
same corner. The sequencer's figures come from Icarus and from the stock
OpenROAD flow.
