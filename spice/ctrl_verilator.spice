* baregm_ctrl's logic built by Verilator (make cosim), for decks of several analyses
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/baregm_ctrl.so" delay=0.5n
