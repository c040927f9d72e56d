tetrail sequencer in d_cosim, smoke check
.param vdd=1.8 vdd5=5

* clock, reset and enable
Vclk clk_src 0 PULSE(0 'vdd' 0.5u 1n 1n 499n 1u)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 3.3u 0 3.301u 'vdd')
Rrst rst_src rst_n 100
Ven enable_src 0 PWL(0 0 6.3u 0 6.301u 'vdd' 60.3u 'vdd' 60.301u 0
+ 75.3u 0 75.301u 'vdd' 150.3u 'vdd' 150.301u 0 160.3u 0 160.301u 'vdd'
+ 230.3u 'vdd' 230.301u 0 240.3u 0 240.301u 'vdd' 305.3u 'vdd' 305.301u 0
+ 315.3u 0 315.301u 'vdd')
Ren enable_src enable 100

* ramp rate and discharge select
* The first on period runs at slew 01 with qod low. Its least ramp time of 20 cycles
* brings ON at 44.5 us, where the default rate would take until 56.5 us. Both go back to
* the defaults in that ON, and only the next on period takes them.
Vslew1 slew1_src 0 0
Rslew1 slew1_src slew1 100
Vslew0 slew0_src 0 PWL(0 'vdd' 50.3u 'vdd' 50.301u 0)
Rslew0 slew0_src slew0 100
Vqod qod_src 0 PWL(0 0 50.3u 0 50.301u 'vdd')
Rqod qod_src qod 100

* switched rail stand-in
* on charges it through 2 us, so pg follows about 4.6 us later. Driving short to 1
* pulls the rail down, which keeps pg away in RAMP and removes it in ON.
Vshort short 0 PWL(0 0 72u 0 72.001u 1 155u 1 155.001u 0 214.8u 0 214.801u 1 231u 1 231.001u 0)
Bdrive drive 0 V = 'vdd * v(on) * (1 - v(short))'
Rrail drive vsw 2k
Crail vsw 0 1n

* trip latch stand-in
* Set in ON, held through OFF and cleared 0.7 us into the next on period.
Voc oc_src 0 PWL(0 0 290.3u 0 290.301u 'vdd' 318.2u 'vdd' 318.201u 0)
Roc oc_src oc 100

* bridges and the sequencer
* The input thresholds sit at one point because an unknown on clk would count as a
* rising edge in Verilog. The outputs swing 0 to 1 V, so the checkpoints read as bits.
abridge_in [clk rst_n enable oc slew1 slew0 qod]
+ [clk_d rst_n_d enable_d oc_d slew1_d slew0_d qod_d] logic_in
.model logic_in adc_bridge in_low='vdd/2' in_high='vdd/2' rise_delay=1n fall_delay=1n
abridge_pg [vsw] [pg_d] pg_threshold
.model pg_threshold adc_bridge in_low='0.9*vdd' in_high='0.9*vdd' rise_delay=1n fall_delay=1n
* The vvp path is taken from the project root and must be in lower case, because
* ngspice lowercases the model line.
aseq [clk_d rst_n_d enable_d pg_d oc_d slew1_d slew0_d qod_d]
+ [on_d iso_n_d fault_d fault_oc_d slew_q1_d slew_q0_d qod_q_d] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["build/rtl/sequencer.vvp"]
abridge_out [on_d iso_n_d fault_d fault_oc_d slew_q1_d slew_q0_d qod_q_d]
+ [on iso_n fault fault_oc slew_q1 slew_q0 qod_q] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

.control
set num_threads=1
save v(on) v(iso_n) v(fault) v(fault_oc) v(slew_q1) v(slew_q0) v(qod_q)
tran 10n 370u

* checkpoints
* Each one starts at -1, so a meas that fails is counted as a failure.
let slew_q1_reset = -1
let slew_q0_reset = -1
let qod_q_reset = -1
let on_ramp = -1
let iso_ramp = -1
let slew_q1_ramp = -1
let slew_q0_ramp = -1
let qod_q_ramp = -1
let on_settle = -1
let iso_settle = -1
let on_on = -1
let iso_on = -1
let on_drain = -1
let iso_drain = -1
let slew_q0_held = -1
let qod_q_held = -1
let on_off = -1
let on_waiting = -1
let slew_q0_next = -1
let qod_q_next = -1
let on_timeout = -1
let fault_timeout = -1
let fault_cleared = -1
let on_pg_lost = -1
let iso_pg_lost = -1
let fault_pg_lost = -1
let fault_oc_pg_lost = -1
let on_trip = -1
let iso_trip = -1
let fault_trip = -1
let fault_oc_trip = -1
let fault_trip_cleared = -1
let fault_oc_trip_cleared = -1
let on_stale = -1
let iso_stale = -1
let fault_stale = -1
meas tran slew_q1_reset find v(slew_q1) at=5u
meas tran slew_q0_reset find v(slew_q0) at=5u
meas tran qod_q_reset find v(qod_q) at=5u
meas tran on_ramp find v(on) at=11u
meas tran iso_ramp find v(iso_n) at=11u
meas tran slew_q1_ramp find v(slew_q1) at=11u
meas tran slew_q0_ramp find v(slew_q0) at=11u
meas tran qod_q_ramp find v(qod_q) at=11u
meas tran on_settle find v(on) at=40u
meas tran iso_settle find v(iso_n) at=40u
meas tran on_on find v(on) at=50u
meas tran iso_on find v(iso_n) at=50u
meas tran slew_q0_held find v(slew_q0) at=59u
meas tran qod_q_held find v(qod_q) at=59u
meas tran on_drain find v(on) at=63u
meas tran iso_drain find v(iso_n) at=63u
meas tran on_off find v(on) at=70u
meas tran on_waiting find v(on) at=135u
meas tran slew_q0_next find v(slew_q0) at=135u
meas tran qod_q_next find v(qod_q) at=135u
meas tran on_timeout find v(on) at=145u
meas tran fault_timeout find v(fault) at=145u
meas tran fault_cleared find v(fault) at=156u
meas tran on_pg_lost find v(on) at=225u
meas tran iso_pg_lost find v(iso_n) at=225u
meas tran fault_pg_lost find v(fault) at=225u
meas tran fault_oc_pg_lost find v(fault_oc) at=225u
meas tran on_trip find v(on) at=300u
meas tran iso_trip find v(iso_n) at=300u
meas tran fault_trip find v(fault) at=300u
meas tran fault_oc_trip find v(fault_oc) at=300u
meas tran fault_trip_cleared find v(fault) at=312u
meas tran fault_oc_trip_cleared find v(fault_oc) at=312u
meas tran on_stale find v(on) at=368u
meas tran iso_stale find v(iso_n) at=368u
meas tran fault_stale find v(fault) at=368u

* failed checkpoints
let failures = 0
let failures = failures + (abs(slew_q1_reset) gt 0.25)
let failures = failures + (abs(slew_q0_reset) gt 0.25)
let failures = failures + (abs(qod_q_reset - 1) gt 0.25)
let failures = failures + (abs(on_ramp - 1) gt 0.25)
let failures = failures + (abs(iso_ramp) gt 0.25)
let failures = failures + (abs(slew_q1_ramp) gt 0.25)
let failures = failures + (abs(slew_q0_ramp - 1) gt 0.25)
let failures = failures + (abs(qod_q_ramp) gt 0.25)
let failures = failures + (abs(on_settle - 1) gt 0.25)
let failures = failures + (abs(iso_settle) gt 0.25)
let failures = failures + (abs(on_on - 1) gt 0.25)
let failures = failures + (abs(iso_on - 1) gt 0.25)
let failures = failures + (abs(on_drain - 1) gt 0.25)
let failures = failures + (abs(iso_drain) gt 0.25)
let failures = failures + (abs(slew_q0_held - 1) gt 0.25)
let failures = failures + (abs(qod_q_held) gt 0.25)
let failures = failures + (abs(on_off) gt 0.25)
let failures = failures + (abs(on_waiting - 1) gt 0.25)
let failures = failures + (abs(slew_q0_next) gt 0.25)
let failures = failures + (abs(qod_q_next - 1) gt 0.25)
let failures = failures + (abs(on_timeout) gt 0.25)
let failures = failures + (abs(fault_timeout - 1) gt 0.25)
let failures = failures + (abs(fault_cleared) gt 0.25)
let failures = failures + (abs(on_pg_lost) gt 0.25)
let failures = failures + (abs(iso_pg_lost) gt 0.25)
let failures = failures + (abs(fault_pg_lost - 1) gt 0.25)
let failures = failures + (abs(fault_oc_pg_lost) gt 0.25)
let failures = failures + (abs(on_trip) gt 0.25)
let failures = failures + (abs(iso_trip) gt 0.25)
let failures = failures + (abs(fault_trip - 1) gt 0.25)
let failures = failures + (abs(fault_oc_trip - 1) gt 0.25)
let failures = failures + (abs(fault_trip_cleared) gt 0.25)
let failures = failures + (abs(fault_oc_trip_cleared) gt 0.25)
let failures = failures + (abs(on_stale - 1) gt 0.25)
let failures = failures + (abs(iso_stale - 1) gt 0.25)
let failures = failures + (abs(fault_stale) gt 0.25)
echo "failures = $&failures"
.endc

.end
