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

Run ``make crossings`` on the macro with switch_array and ramp_driver from
their extracted layouts and the other leaves as schematics. Every row of the
specification held at every crossing, and no block stopped working, so no
crossing became a row of signoff/tetrail.toml. The toggle counts under bounce
(power-good and driver, on and off) and the start-up power-good assertions were
0 everywhere, and the sequence with the sequencer in d_cosim completed at every
crossing.

=============== ====== ===== ====== ===== ===== ===== ====== ======= ===== =======
Crossing        drop   rise  inrush toff  pg    hyst  bounce leak    iq    startup
                mV     us    mA     us    %     mV    mV     uA      uA    mV
=============== ====== ===== ====== ===== ===== ===== ====== ======= ===== =======
fs_cold_low     9.31   6.93  0.194  0.015 91.79 55.8  0.107  <0.001  8.96  0.56
fs_cold_high    8.37   8.31  0.198  0.015 91.47 55.9  0.107  <0.001  10.64 0.76
fs_hot_low      14.50  7.09  0.190  0.019 92.13 67.1  0.112  0.008   7.84  0.88
fs_hot_high     12.85  8.46  0.195  0.018 91.74 67.0  0.112  0.010   9.12  1.30
sf_cold_low     8.66   6.92  0.194  0.015 91.65 51.3  0.107  <0.001  9.08  0.62
sf_cold_high    7.95   8.29  0.198  0.014 91.35 51.3  0.107  <0.001  10.77 0.83
sf_hot_low      13.37  7.08  0.191  0.018 91.98 62.3  0.238  0.246   7.91  11.01
sf_hot_high     12.11  8.45  0.195  0.017 91.62 62.2  0.248  0.287   9.19  16.62
fs_contention   7.96   6.93  0.194  0.015 91.79 55.8  0.107  <0.001  9.76  0.61
ss_cold_drive   10.56  8.31  0.198  0.015 91.47 56.0  0.106  <0.001  9.83  0.70
ff_hot_low      12.74  6.45  0.209  0.017 91.97 62.0  0.164  0.101   8.45  5.91
ss_hot_rc_low   16.04  7.70  0.215  0.017 91.75 67.4  0.121  0.024   9.34  2.21
ff_hot_rc_high  12.67  9.25  0.177  0.018 91.62 62.3  0.164  0.118   8.85  7.32
=============== ====== ===== ====== ===== ===== ===== ====== ======= ===== =======

Two figures come nearest their limits. VSW reaches 16.6 mV against 20 mV while
the supplies come up at sf_hot_high, in the windows where the supplies ramp in
either order and the reference arrives late (cases A to C of the startup
bench). The same crossing gives the highest off-state leakage, 0.29 uA, which
the specification binds at ff_hot only (2 uA). The largest drop is 16.0 mV at ss_hot_rc_low, where low-sheet rail metal
does not make up for the slow header at 4.5 V of gate drive. The rise stays
between 6.4 and 9.2 us, inside the project's 5 to 12 us window.

The level shifter's block bench gives these figures on the same runs
(schematic). The worst contention case is fs_contention, where ``on5`` still
rises within 2.3 ns of ``on``.

================ ======== ========= ============ ==============
Crossing         on (ns)  off (ns)  detector us  on5 at power-up
================ ======== ========= ============ ==============
fs_cold_low      2.63     1.50      0.157        0.059 V
fs_cold_high     2.16     1.07      0.167        0.060 V
fs_hot_low       3.40     1.70      0.389        0.039 V
fs_hot_high      2.83     1.29      0.340        0.041 V
sf_cold_low      2.60     1.72      0.267        0.047 V
sf_cold_high     2.14     1.11      0.272        0.048 V
sf_hot_low       3.31     1.74      0.480        0.024 V
sf_hot_high      2.77     1.29      0.425        0.025 V
fs_contention    2.34     1.43      0.046        0.060 V
ss_cold_drive    2.75     1.32      0.343        0.057 V
ff_hot_low       2.90     1.42      0.351        0.031 V
ss_hot_rc_low    3.45     1.46      0.511        0.040 V
ff_hot_rc_high   2.68     1.22      0.395        0.025 V
================ ======== ========= ============ ==============

The detector column is the time from VCORE falling through half its level to
``on5`` falling, and the last column the highest ``on5`` while VDD5 comes up
before VCORE.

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
