* tetrail under test: supplies, reference, input buffer and pg load
* Each deck supplies VDD5, vcore_src (the core rail at the bench), on_in (the on
* request with 1 ns edges), slew0_in, slew1_in and qod_in (the mode pins),
* iref_en (1 while the bench sinks its reference) and the domain's load on VSW.

.include spice/power_stage.spice
.include spice/tetrail.spice

vsense vcore_src VCORE 0

* The bench's 1 uA sink has 0.3 V of compliance, like the NMOS mirror it stands
* for, so that it lets go of IREF when VDD5 is down.
biref IREF 0 i={iref}*v(iref_en)*min(1, max(v(IREF), 0)/0.3)

ron on_in on_a 1k
xon_buf on_a 0 0 vcore_src vcore_src on sky130_fd_sc_hd__buf_2
rslew0 slew0_in slew0_a 1k
xslew0_buf slew0_a 0 0 vcore_src vcore_src slew0 sky130_fd_sc_hd__buf_1
rslew1 slew1_in slew1_a 1k
xslew1_buf slew1_a 0 0 vcore_src vcore_src slew1 sky130_fd_sc_hd__buf_1
rqod qod_in qod_a 1k
xqod_buf qod_a 0 0 vcore_src vcore_src qod sky130_fd_sc_hd__buf_1

xdut on pg IREF VDD5 VCORE VSW 0 oc slew0 slew1 qod tetrail
coc oc 0 5f
xpg_buf pg 0 0 vcore_src vcore_src pg_out sky130_fd_sc_hd__buf_1
cpg_out pg_out 0 5f
