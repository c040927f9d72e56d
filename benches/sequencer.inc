* The sequencer in d_cosim between the macro's pins, with its core-domain
* drivers and receivers, for the top-level benches. Each deck supplies en_in
* (the enable request, with 1 ns edges), set_slew1, set_slew0 and set_qod (the
* settings at the sequencer's pins), and the rig of rig.inc.
*
* 1 MHz clock rising at 0.5 us, then every microsecond. It reaches the bridge
* without a cell buffer: the clock drives only the sequencer, and a transistor
* buffer switching twice a cycle made the error control take fine steps over
* the whole macro at every edge.
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_in 0 pwl(0 0 3u 0 3.001u {vdd})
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
