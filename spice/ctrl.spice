* baregm_ctrl at its pins: the logic of rtl/baregm_ctrl.sv runs in d_cosim as the
* model ctrl_logic, which each deck takes from ctrl_icarus.spice (Icarus, one
* analysis a run) or ctrl_verilator.spice (Verilator, any number of analyses).
* rst_n, range_lo, range_vlo and ready meet their analog nets at transistor
* inverters on vdd. clk goes to its bridge, which loads it with nothing: an
* inverter there switches at every edge, and its fast output cost the whole
* filter tiny time steps at each of the 1100 clk cycles of the start-up bench,
* four times the run's time (doc/notes/ctrl-cosim.md).
.subckt baregm_ctrl clk rst_n range_lo range_vlo ready vdd vss

* input inverters, each the size of an inv_1 of sky130_fd_sc_hd (about 2 fF a pin)
XMrstp rst_n_b rst_n vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMrstn rst_n_b rst_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMrngp range_lo_b range_lo vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMrngn range_lo_b range_lo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMrvlp range_vlo_b range_vlo vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMrvln range_vlo_b range_vlo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* clk and the inverted pins swing rail to rail: read at one threshold, since an
* unknown band between two would give Verilog a posedge into x and another out of it
ain [clk rst_n_b range_lo_b range_vlo_b] [clk_d rst_n_bd range_lo_bd range_vlo_bd] ctrl_in
.model ctrl_in adc_bridge(in_low=0.8 in_high=0.8 rise_delay=20p fall_delay=20p)

* one input vector {clk, rst_n, range_lo, range_vlo}, the last three inverted
* back, and one output vector {ready}
alogic [clk_d ~rst_n_bd ~range_lo_bd ~range_vlo_bd] [ready_d] ctrl_logic

* ready at the supply's levels into the output pair's gates
aout [ready_d] [ready_g] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* output: an inv_1, then the output stage of a buf_2 (two fingers) for the pin's wire
XMo1p ready_b ready_g vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMo1n ready_b ready_g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMo2p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMo2n ready ready_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends
