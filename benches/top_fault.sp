* top_fault: the macro with its sequencer in d_cosim, a short in ON, recovery, a quick re-enable and a ramp onto a charged rail
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc

vdd5 VDD5 0 {vdd5}
vcore vcore_src 0 {vdd}
viref_en iref_en 0 1

* A: enable, ON, then 1 ohm across VSW at 62 us: trip, FAULT with fault_oc.
* B: enable low, the short removed, enable high: a clean start to ON.
* C: enable low for 5 us, back two cycles after on falls: ON again, no trip.
* D: from 206 us the domain draws its 10 mA only while released, as a domain
* behind isolation does. An on period at slew 10 with qod low, then enable low
* for 20 us, leaves the rail charged. The next ramp sees pg within a few
* microseconds, before the gate can carry the load, and must still reach ON.
vclk clk_in 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_in 0 pwl(0 0 3u 0 3.001u {vdd})
ven en_in 0 pwl(0 0 5.3u 0 5.301u {vdd} 72.3u {vdd} 72.301u 0 80.3u 0 80.301u {vdd}
+ 140.3u {vdd} 140.301u 0 145.3u 0 145.301u {vdd} 205.3u {vdd} 205.301u 0 210.3u 0 210.301u {vdd}
+ 285.3u {vdd} 285.301u 0 305.3u 0 305.301u {vdd})
vshort short_en 0 pwl(0 0 62u 0 62.01u 1 76u 1 76.01u 0)

* the sequencer's rate and discharge settings: the default until D, then slew 10, qod low
vset_slew1 set_slew1 0 pwl(0 0 201.3u 0 201.301u {vdd})
vset_slew0 set_slew0 0 0
vset_qod set_qod 0 pwl(0 {vdd} 201.3u {vdd} 201.301u 0)
vload_always load_always 0 pwl(0 1 206u 1 206.01u 0)

* core-domain drivers and receivers of the sequencer
rclk clk_in clk_a 1k
xclk_buf clk_a 0 0 vcore_src vcore_src clk sky130_fd_sc_hd__buf_2
rrst rst_in rst_a 1k
xrst_buf rst_a 0 0 vcore_src vcore_src rst_n sky130_fd_sc_hd__buf_1
ren en_in en_a 1k
xen_buf en_a 0 0 vcore_src vcore_src enable sky130_fd_sc_hd__buf_1
xoc_buf oc 0 0 vcore_src vcore_src oc_out sky130_fd_sc_hd__buf_1

abridge_in [clk rst_n enable pg_out oc_out set_slew1 set_slew0 set_qod]
+ [clk_d rst_d en_d pg_d oc_d slew1_d slew0_d qod_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)
aseq [clk_d rst_d en_d pg_d oc_d slew1_d slew0_d qod_d]
+ [on_d iso_d fault_d fault_oc_d slew1_q_d slew0_q_d qod_q_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
abridge_out [on_d iso_d fault_d fault_oc_d slew1_q_d slew0_q_d qod_q_d]
+ [on_in iso_n fault fault_oc slew1_in slew0_in qod_in] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* isolation of one domain output, which reads high while the domain is powered
xiso VSW iso_n 0 0 vcore_src vcore_src iso_x sky130_fd_sc_hd__lpflow_inputiso0n_1
ciso_x iso_x 0 5f
cfault fault 0 5f
cfault_oc fault_oc 0 5f

* 10 mA sink with a 0.1 V knee, on until D and then while iso_n is high, and the short
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)*max(v(load_always), min(1, max(v(iso_n), 0)/{vdd}))
cdomain VSW 0 1n
bshort VSW 0 i=v(VSW)*v(short_en)/1

.tran 100n 385u

.include measure/top_fault.meas

.control
set num_threads=1
.endc
.end
