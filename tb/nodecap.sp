nodecap: capacitance of each cell at a ladder node, for sizing the mim capacitors
* each port pair is driven differentially with the other ports held at vcm;
* the rail is the one that gives 100 uS at this corner (gmcell bench)

.param vddi_set=1.176
vddi vddi 0 {vddi_set}
vsup vdd 0 {vdd}
vcm cm 0 0.56

* gmcell input
vgi1 gi1 cm dc 0 ac 0.5
vgi2 gi2 cm dc 0 ac -0.5
vgo1 go1 cm 0
vgo2 go2 cm 0
xgin gi1 gi2 go1 go2 vddi 0 gmcell

* gmcell output
vho1 ho1 cm dc 0 ac 0.5
vho2 ho2 cm dc 0 ac -0.5
vhi1 hi1 cm 0
vhi2 hi2 cm 0
xgout hi1 hi2 ho1 ho2 vddi 0 gmcell

* gmin output
vmo1 mo1 cm dc 0 ac 0.5
vmo2 mo2 cm dc 0 ac -0.5
vmi1 mi1 cm 0
vmi2 mi2 cm 0
xmout mi1 mi2 mo1 mo2 vddi 0 gmin

* cmquad
vq1 q1 cm dc 0 ac 0.5
vq2 q2 cm dc 0 ac -0.5
xquad q1 q2 vddi 0 cmquad

* cancel cell with its sources open (4 MHz range) and connected (2 MHz range)
vx1 x1 cm dc 0 ac 0.5
vx2 x2 cm dc 0 ac -0.5
vxoff xoff 0 0
vxoffb xoffb 0 {vdd}
xcxoff x1 x2 xoff xoffb vddi 0 cancel
vx3 x3 cm dc 0 ac 0.5
vx4 x4 cm dc 0 ac -0.5
vxon xon 0 {vdd}
vxonb xonb 0 0
xcxon x3 x4 xon xonb vddi 0 cancel

* gate load of a bank unit, per side: lvt n W = 2 um and p W = 8 um at L = 1 um,
* sources, drains and bodies on their rails, gate at vcm like the cells' inputs
vga ga cm dc 0 ac 1
xgan 0 ga 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgap vddi ga vddi vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* parked bank unit, mim pair of 0.5 pF
vs1 s1 cm dc 0 ac 0.5
vs2 s2 cm dc 0 ac -0.5
vpark park 0 {vdd}
vconn conn 0 0
xsw s1 s2 st sb cm conn vdd park 0 vdd 0 capsw
xsa st sb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsb sb st sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* connected bank unit with the same pair
vs3 s3 cm dc 0 ac 0.5
vs4 s4 cm dc 0 ac -0.5
vpark0 park0 0 0
vconn1 conn1 0 {vdd}
xswon s3 s4 su sv cm conn1 0 park0 vdd vdd 0 capsw
xsc su sv sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsd sv su sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* lag cell bypassed (4 and 2 MHz ranges), its gate side open: all of its
* parasitics load the node
vl1 l1 cm dc 0 ac 0.5
vl2 l2 cm dc 0 ac -0.5
vlconnv lconnv 0 0
vlconnvb lconnvb 0 {vdd}
xlagp l1 lg1 lconnv lconnvb vdd 0 lag
xlagn l2 lg2 lconnv lconnvb vdd 0 lag

.control
op
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let cin = -2*imag(i(vgi1))/w
let cout = -2*imag(i(vho1))/w
let cmin = -2*imag(i(vmo1))/w
let cq = -2*imag(i(vq1))/w
let cxoff = -2*imag(i(vx1))/w
let cxon = -2*imag(i(vx3))/w
let cga = -imag(i(vga))/w
let csw = -2*imag(i(vs1))/w
* the pair alone gives 4 x 2 fF/um2 x (15.66 + 0.15 um)^2 a side
let con = -2*imag(i(vs3))/w - 4*2e-15*15.81^2
let clag = -2*imag(i(vl1))/w
let cin_ff = 1e15*mean(cin)
let cout_ff = 1e15*mean(cout)
let cmin_ff = 1e15*mean(cmin)
let cq_ff = 1e15*mean(cq)
let cxoff_ff = 1e15*mean(cxoff)
let cxon_ff = 1e15*mean(cxon - cxoff)
let cga_ff = 1e15*mean(cga)
let csw_ff = 1e15*mean(csw)
let con_ff = 1e15*mean(con)
let clag_ff = 1e15*mean(clag)
echo "gmcell_in_ff = $&cin_ff"
echo "gmcell_out_ff = $&cout_ff"
echo "gmin_out_ff = $&cmin_ff"
echo "cmquad_ff = $&cq_ff"
echo "cancel_off_ff = $&cxoff_ff"
echo "cancel_on_extra_ff = $&cxon_ff"
echo "gateload_ff = $&cga_ff"
echo "capsw_off_ff = $&csw_ff"
echo "capsw_on_extra_ff = $&con_ff"
echo "lag_ff = $&clag_ff"
.endc
.end
