Corners beyond the locked four
==============================

The locked corners (tt, ss_cold, ss_hot and ff_hot) pair each process corner
with the supplies and temperature that hurt it most in the plan. The ranges of
the specification allow more combinations than that, so we run every bench
once at thirteen crossings of process, supply, temperature and passives. None
of them gates CI. They live in crossings/crossings.toml, which includes
signoff/tetrail.toml and adds the crossings as corners, and run with

::

    make crossings

which calls ``signoff sim`` on every bench of the macro and on the level
shifter's block bench, one run a crossing with no mismatch (``--samples 0``),
and writes the table below to build/crossings/figures.txt. The power-good
figures come from the same pg bench as the locked rows, run once as
``pg_nominal``.

Crossings
---------

Every process is the kit's named set. Where no resistor and capacitor corner is
given, the passives are typical.

================  =======  =====  =====  ======  ============
Crossing          Process  VCORE  VDD5   Temp    R and C
================  =======  =====  =====  ======  ============
fs_cold_low       fs       1.62   4.5    -40     typical
fs_cold_high      fs       1.98   5.5    -40     typical
fs_hot_low        fs       1.62   4.5    85      typical
fs_hot_high       fs       1.98   5.5    85      typical
sf_cold_low       sf       1.62   4.5    -40     typical
sf_cold_high      sf       1.98   5.5    -40     typical
sf_hot_low        sf       1.62   4.5    85      typical
sf_hot_high       sf       1.98   5.5    85      typical
fs_contention     fs       1.62   5.5    -40     typical
ss_cold_drive     ss       1.98   4.5    -40     typical
ff_hot_low        ff       1.62   4.5    85      low
ss_hot_rc_low     ss       1.98   4.5    85      low
ff_hot_rc_high    ff       1.98   5.5    85      high
================  =======  =====  =====  ======  ============

fs_contention is the level shifter's worst latch contention (weak core-side
pull-downs at 1.62 V against the latch PMOS at 5.5 V), ss_cold_drive gives the
header the least gate drive with the highest source at -40 °C, and the last two
set the passives against the transistors.

Results
-------

The rate and discharge benches (rise_modes, discharge and bounce_float) were
run at the thirteen crossings on a clean clone of f3e3a39 with ``signoff sim
crossings/crossings.toml rise_modes discharge bounce_float --corner ...
--samples 0`` (schematic leaves, stage extracted). Every one of their rows held
at every crossing:

=============== ======== ======== ======== ========================== ======== ======== ======== ==========
Crossing        slew 01  slew 10  slew 11  inrush at the rated        gate at  qod high qod low  bounce,
                rise us  rise us  rise us  decoupling, 00/01/10/11 mA slew 11  ohm      V        qod low mV
=============== ======== ======== ======== ========================== ======== ======== ======== ==========
fs_cold_low     3.46     10.27    13.06    1.16 1.15 1.17 1.12        38.4     191      1.612    0.13
fs_cold_high    4.14     12.30    15.64    1.18 1.18 1.19 1.14        47.8     179      1.971    0.14
fs_hot_low      3.55     10.61    13.34    1.13 1.13 1.13 1.10        38.5     279      1.612    0.17
fs_hot_high     4.23     12.65    15.92    1.15 1.15 1.16 1.12        47.8     254      1.971    0.18
sf_cold_low     3.45     10.26    13.08    1.16 1.15 1.17 1.12        39.1     181      1.613    0.13
sf_cold_high    4.13     12.29    15.67    1.18 1.18 1.19 1.14        48.5     171      1.971    0.14
sf_hot_low      3.53     10.59    13.36    1.13 1.13 1.13 1.10        39.1     262      1.612    2.76
sf_hot_high     4.22     12.64    15.95    1.15 1.15 1.16 1.12        48.6     241      1.971    3.18
fs_contention   3.46     10.26    13.05    1.16 1.15 1.17 1.12        48.8     179      1.612    0.14
ss_cold_drive   4.14     12.31    15.66    1.18 1.18 1.19 1.14        37.6     192      1.972    0.13
ff_hot_low      3.22     9.64     12.17    1.24 1.24 1.25 1.21        36.1     259      1.612    1.20
ss_hot_rc_low   3.85     11.52    14.49    1.27 1.27 1.27 1.24        34.7     282      1.972    0.34
ff_hot_rc_high  4.62     13.83    17.45    1.05 1.05 1.06 1.02        52.4     238      1.971    1.37
=============== ======== ======== ======== ========================== ======== ======== ======== ==========

The slowest rise is 17.45 us at slew 11 at ff_hot_rc_high, where high-sheet
MIM makes C_ramp large, 12.8 % below 20 us and inside the 18 us that design
review finding P4 asks for. The inrush at the rated decoupling (6, 3, 9 and
11 nF) is highest at ss_hot_rc_low, 1.27 mA against 1.5 mA, the gate's climb
at slew 11 takes at most 52.4 us against RAMP's 60 cycles, and the discharge
path stays at or under 282 ohm.

The figures below predate the ramp rates, the output discharge select and the
trip comparator's wider built-in offset (30 % in place of 15 %), and the other
benches have not been run at the crossings since. At the locked corners those
changes moved the default rate's rise by under 1 % and the drop not at all
(``signoff run``), but the trip current rose by about 9 mA.

The crossings were run again once the overcurrent trip and the low-power off
state were in, with switch_array and ramp_driver from their extracted layouts
and the other leaves, oc_sense among them, as schematics. ``make crossings``
runs the benches in signoff's order, which puts the sequencer benches in the
middle, and it would not have finished in the time at hand. It was stopped
once drop, rise, turnoff, bounce_on, bounce_off, leak and iq had run at every
crossing, and the other benches except top were run in further calls of
``signoff sim crossings/crossings.toml BENCH ... --samples 0`` at the same
thirteen crossings. The top bench was not run at the crossings in this
version. The previous version's run completed its sequence at every crossing,
and top_fault, which drives the same sequencer through a short, a recovery and
a quick re-enable, completed at every crossing here.

Every row of the specification held at every crossing, with one exception in
the quiescent figure, which the specification binds at tt only: at fs_hot_high
the iq bench's start left the trip latch balanced and the macro drew 92.7 uA
while off (below). No crossing became a row of signoff/tetrail.toml. The toggle counts
under bounce (power-good and driver, on and off) and the start-up power-good
assertions were 0 everywhere.

=============== ======== ======== ========= ======== ======== ======== ========= ======== ======== ==========
Crossing        drop mV  rise us  inrush mA toff us  pg %     hyst mV  bounce mV leak uA  iq on uA startup mV
=============== ======== ======== ========= ======== ======== ======== ========= ======== ======== ==========
fs_cold_low     9.31     6.93     0.194     0.016    91.80    55.8     0.107     <0.001   9.69     0.49
fs_cold_high    8.37     8.31     0.199     0.015    91.48    55.9     0.107     <0.001   11.36    0.68
fs_hot_low      14.50    7.09     0.191     0.020    92.15    67.0     0.112     0.008    8.47     0.81
fs_hot_high     12.85    8.46     0.195     0.019    91.76    66.9     0.112     0.010    9.75     1.22
sf_cold_low     8.66     6.92     0.195     0.016    91.66    51.2     0.107     <0.001   9.84     0.54
sf_cold_high    7.95     8.29     0.199     0.015    91.36    51.3     0.107     <0.001   11.53    0.74
sf_hot_low      13.37    7.08     0.191     0.019    92.00    62.3     0.238     0.246    8.58     11.02
sf_hot_high     12.11    8.45     0.195     0.018    91.64    62.2     0.248     0.287    9.85     16.68
fs_contention   7.96     6.93     0.194     0.016    91.81    55.8     0.107     <0.001   10.48    0.53
ss_cold_drive   10.56    8.31     0.199     0.016    91.48    56.0     0.106     <0.001   10.56    0.62
ff_hot_low      12.74    6.45     0.210     0.018    91.99    61.9     0.164     0.101    9.17     5.87
ss_hot_rc_low   16.04    7.70     0.215     0.018    91.78    67.3     0.121     0.024    9.97     2.15
ff_hot_rc_high  12.67    9.25     0.178     0.019    91.64    62.2     0.164     0.118    9.66     7.26
=============== ======== ======== ========= ======== ======== ======== ========= ======== ======== ==========

Two figures of the specification come nearest their limits, as before. VSW
reaches 16.7 mV against 20 mV while the supplies come up at sf_hot_high, in the
windows where the supplies ramp in either order and the reference arrives late
(cases A to C of the startup bench). The same crossing gives the highest
off-state leakage, 0.29 uA, which the specification binds at ff_hot only
(2 uA). The largest drop is 16.0 mV at ss_hot_rc_low, where low-sheet rail
metal does not make up for the slow header at 4.5 V of gate drive. The rise
stays between 6.4 and 9.3 us, inside the project's 5 to 12 us window. The iq on
column is the on-state current, which is above the project's 10 uA budget (set
at tt) at the crossings with VDD5 at 5.5 V and -40 °C, 11.5 uA at most, and
below the specification's 15 uA.

The trip and the power states at the same crossings:

=============== ========= ======== ======== =========== =========== ============ ========
Crossing        iq off uA gate us  trip mA  short on us start pk mA start off us fault ok
=============== ========= ======== ======== =========== =========== ============ ========
fs_cold_low     0.73      20.8     55.5     0.031       55.1        0.0056       1
fs_cold_high    1.11      25.7     53.2     0.027       63.2        0.0052       1
fs_hot_low      0.49      20.8     52.5     0.034       26.0        0.0062       1
fs_hot_high     92.66     25.7     51.3     0.031       30.1        0.0058       1
sf_cold_low     0.66      21.1     54.8     0.029       101.9       0.0056       1
sf_cold_high    1.03      26.1     51.8     0.026       108.8       0.0051       1
sf_hot_low      0.69      21.1     53.0     0.033       57.5        0.0066       1
sf_hot_high     0.97      26.1     51.0     0.030       64.4        0.0062       1
fs_contention   1.11      26.3     51.4     0.032       54.9        0.0051       1
ss_cold_drive   0.62      20.3     64.5     0.027       79.1        0.0057       1
ff_hot_low      0.61      19.4     55.1     0.031       54.5        0.0062       1
ss_hot_rc_low   0.44      18.8     59.0     0.029       38.5        0.0061       1
ff_hot_rc_high  0.90      28.1     58.3     0.031       71.6        0.0066       1
=============== ========= ======== ======== =========== =========== ============ ========

The trip sits at 51.0 to 64.5 mA (without mismatch), a short in ON is off within
34 ns, and a short at turn-on peaks at 26 to 109 mA, the highest at sf_cold_high
against the project's 150 mA. The gate reaches 0.5 V from VDD5 within 28.1 us
at every crossing, against RAMP's 32 cycles.

Two findings were left open by that run. The off-state current exceeded the
project's 1 uA (set at tt) at the crossings with VDD5 at 5.5 V and -40 °C,
1.11 uA at most, and at fs_hot_high the iq bench, which then started from a DC
operating point with VDD5 already up, found the trip latch balanced and read
92.7 uA while off.

The level shifter's block bench gives these figures on the same crossings
(schematic). The worst contention case is fs_contention, where ``on5`` still
rises within 2.3 ns of ``on``.

=============== ======== ======== =========== ===================
Crossing        on (ns)  off (ns) detector us on5 at power-up (V)
=============== ======== ======== =========== ===================
fs_cold_low     2.63     1.50     0.157       0.059
fs_cold_high    2.16     1.07     0.167       0.060
fs_hot_low      3.40     1.70     0.389       0.039
fs_hot_high     2.83     1.29     0.340       0.041
sf_cold_low     2.60     1.72     0.267       0.047
sf_cold_high    2.14     1.11     0.272       0.048
sf_hot_low      3.31     1.74     0.480       0.024
sf_hot_high     2.77     1.29     0.425       0.025
fs_contention   2.34     1.43     0.046       0.060
ss_cold_drive   2.75     1.32     0.343       0.057
ff_hot_low      2.90     1.41     0.351       0.031
ss_hot_rc_low   3.45     1.46     0.511       0.040
ff_hot_rc_high  2.68     1.22     0.395       0.025
=============== ======== ======== =========== ===================

The detector column is the time from VCORE falling through half its level to
``on5`` falling, and the last column the highest ``on5`` while VDD5 comes up
before VCORE.

Off state and power-up with every leaf drawn
--------------------------------------------

After the macro was assembled (drawn wiring in place of the estimated wire
loads, and the NMOS that holds ``oc`` low from the trip latch while VCORE is
away), the three benches that judge the off state and the trip latch's
power-up were run at the thirteen crossings with ``signoff sim
crossings/crossings.toml iq powerup_trip powerup_trip_slow --corner ...
--samples 0`` on 26868f5 (every leaf and the kit's cells from their layouts,
the wiring from the drawn macro). The other benches were not run again at the
crossings.

=============== ============== ============= ======== ================ ================
Crossing        off after      off after an  on uA    oc at power-up,  oc at power-up,
                power-up uA    on period uA           10 us, % VCORE   1 ms, % VCORE
=============== ============== ============= ======== ================ ================
fs_cold_low     0.73           0.73          9.56     20.5             14.9
fs_cold_high    1.12           1.13          11.2     16.9             12.4
fs_hot_low      0.49           0.50          8.38     13.2             4.6
fs_hot_high     0.75           0.75          9.65     11.1             4.0
sf_cold_low     0.66           0.66          9.77     12.8             7.8
sf_cold_high    1.03           1.04          11.5     10.7             6.6
sf_hot_low      0.70           0.70          8.52     6.1              0.6
sf_hot_high     0.98           0.99          9.80     5.3              0.6
fs_contention   1.12           1.13          10.4     20.7             15.1
ss_cold_drive   0.62           0.63          10.4     14.3             10.1
ff_hot_low      0.62           0.62          9.10     7.7              1.2
ss_hot_rc_low   0.44           0.44          9.88     8.9              2.6
ff_hot_rc_high  0.91           0.91          9.58     6.6              1.2
=============== ============== ============= ======== ================ ================

The trip latch powers up untripped at every crossing, in both supply orders
and for both ramps, and ``oc`` reaches at most 20.7 % of VCORE (fs_contention,
VDD5 in 10 us ahead of VCORE) against the project's 50 %. Before the assembly,
with estimated wire loads, the highest was 12.5 %. The drawn wiring without
the new NMOS had taken the locked ss_cold corner to 55.5 % (doc/failures.rst).
One finding stays open: the off-state current is 1.12 uA at fs_cold_high and
fs_contention and 1.03 to 1.04 uA at sf_cold_high, where VDD5 is 5.5 V at
-40 °C, against the project's 1 uA, which is set at tt. The assembly left these
figures as they were. Which of the blocks that stay biased while off carries
the extra current was not looked at.

Mismatch beyond power-good
--------------------------

The locked power-good rows already sample mismatch at every corner. Matching
also sets the ramp (the iramp leg of bias_mirror against its reference diode)
and the two supply detectors, so we sample those too, 20 fixed-seed samples at
ss_hot and at ss_cold, with

::

    make mismatch

ss_hot gives the slowest ramp and ss_cold the highest detector thresholds, so
each figure is sampled at the corner worst for it and at the other one for
comparison. The rise comes from the rise bench, and the thresholds from
benches/thresholds.sp, which ramps VDD5 at 25 mV/us under a present core rail
and then brings VCORE back at 9 mV/us, and reads the supply at which
``bias_ok`` rises and ``core_low`` falls through half of VDD5. The stage is
extracted and the other leaves are schematics, as in the crossings.

=========================  ========  ====================  ========  =========
Figure                     Corner    20 samples            Sigma     Nominal
=========================  ========  ====================  ========  =========
rise (us)                  ss_hot    9.20 to 9.36          0.052     9.27
rise (us)                  ss_cold   7.52 to 7.68          0.052     7.59
bias_ok asserts (VDD5, V)  ss_cold   3.36 to 3.41          0.015     3.39
bias_ok asserts (VDD5, V)  ss_hot    2.71 to 2.76          0.015     2.74
core seen (VCORE, V)       ss_cold   1.06 to 1.10          0.010     1.08
core seen (VCORE, V)       ss_hot    0.88 to 0.92          0.010     0.91
=========================  ========  ====================  ========  =========

Mismatch of every device, the mirror legs among them, moves the rise by about
0.6 % (one sigma), far inside both the specification's 2 to 20 us and the
project's 5 to 12 us. ``bias_ok`` asserts at least 1.09 V below the least VDD5
of 4.5 V, and the core rail is seen at least 0.52 V below the least VCORE of
1.62 V, so neither detector can hold the macro off inside the supply ranges. The nominal column is a run of the same
benches without mismatch, which ``make mismatch`` also makes.

These records were taken before the bias was gated by ``on5``. Since then
``bias_ok`` runs only while the switch is on, so benches/thresholds.sp now holds
``on`` high. A nominal run of the changed bench at ss_cold gives 3.39 V for
``bias_ok`` and 1.08 V for the core rail, the same as the nominal column above
(``signoff sim crossings/crossings.toml thresholds --corner ss_cold --samples
0``). The 20-sample records were not run again.
