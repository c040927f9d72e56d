* top: the macro with its sequencer in d_cosim, into 1 nF and a 10 mA sink
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc

vdd5 VDD5 0 {vdd5}
vcore vcore_src 0 {vdd}

* Cases: enable and disable, a one-cycle disable from ON, and a request with
* the reference missing, which must end in a fault with the rail off.
* Requests change between clock edges on purpose.
vclk clk_in 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_in 0 pwl(0 0 3u 0 3.001u {vdd})
ven en_in 0 pwl(0 0 5.3u 0 5.301u {vdd} 61.3u {vdd} 61.301u 0 72.3u 0 72.301u {vdd}
+ 127.3u {vdd} 127.301u 0 128.3u 0 128.301u {vdd} 188.3u {vdd} 188.301u 0
+ 198.3u 0 198.301u {vdd} 273.3u {vdd} 273.301u 0)
viref_en iref_en 0 pwl(0 1 193u 1 193.01u 0)

* the sequencer's rate and discharge settings: the default rate, qod high
vset_slew1 set_slew1 0 0
vset_slew0 set_slew0 0 0
vset_qod set_qod 0 {vdd}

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

* 10 mA sink with a 0.1 V knee, on for the whole run
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

.tran 100n 278u

.include measure/top.meas

.control
set num_threads=1
.endc
.end
