capsw unit: bank q when connected at the first notch of the 2 MHz and 1 MHz ranges, node capacitance when parked
vsup vdd 0 {vdd}
vcm vcm 0 0.55

* connected, 1.0 pF floating bank
xrp bp vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xrn bn vcm 0 sky130_fd_pr__res_high_po w=1 l=60
ip 0 bp dc 0 ac 0.5
in 0 bn dc 0 ac 0.5 180
vsensep bp p 0
vsensen bn n 0
xunit p n tp tn vcm vdd 0 0 vdd vdd 0 capsw
xbank1 tp tn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank2 tn tp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* parked
xrpp bpp vcm 0 sky130_fd_pr__res_high_po w=1 l=60
xrnp np vcm 0 sky130_fd_pr__res_high_po w=1 l=60
ipp 0 bpp dc 0 ac 1
vsensepp bpp pp 0
xparked pp np tpp tnp vcm 0 vdd vdd 0 vdd 0 capsw
xbank3 tpp tnp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbank4 tnp tpp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
let q = -1
let qv = -1
let off_cap = -1
op
ac lin 1 1.7meg 1.7meg

* differential impedance of the switched bank, 1 MHz range
let z = (v(p) - v(n)) / ((i(vsensep) - i(vsensen)) / 2)
let qv = -imag(z) / real(z)

ac lin 1 3.4meg 3.4meg
let omega = 2*pi*3.4e6
let z = (v(p) - v(n)) / ((i(vsensep) - i(vsensen)) / 2)
let q = -imag(z) / real(z)
let off_cap = imag(i(vsensepp) / v(pp)) / omega * 1e15

if q > 0
  echo "switch_q = $&q"
else
  echo "switch_q not measured"
end
if qv > 0
  echo "switch_q_vlo = $&qv"
else
  echo "switch_q_vlo not measured"
end
if off_cap > 0
  echo "off_cap_ff = $&off_cap"
else
  echo "off_cap_ff not measured"
end
.endc
.end
