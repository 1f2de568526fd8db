* baregm_ctrl's logic in Icarus (make cosim); the vvp engine starts once in an
* ngspice process, so a deck that includes this runs one analysis
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/baregm_ctrl.vvp"] delay=0.5n
