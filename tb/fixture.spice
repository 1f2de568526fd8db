* test fixture of the whole filter: mixer model, reference, range pin, sampling load;
* each deck places the filter (xdut) between inp, inn and outp, outn
* each bench drives vsig, the mixer's differential signal against ground

* clk starts at tclk and rst_n is released at trst; both default to 1 s, past
* every run, since a pulse source puts breakpoints at its edges even with no
* amplitude, and those cut the time step of every transient
.param rlo=0 rvlo=0 cmstep=0 clkon=0 tclk=1 rstn=1 trst=1

* reference current
iref vdd iref 10u
rref vdd iref 10meg

* static range pins through their drivers' resistance; a deck moves them with
* alter and the supply's value, which costs no reset (each reset loads the
* whole filter again)
.csparam supply = {vdd}
vrange rng 0 {rlo*vdd}
rrange rng range_lo 1k
vrangev rngv 0 {rvlo*vdd}
rrangev rngv range_vlo 1k

* logic clock, 16.368 MHz with 1 ns edges through its driver's resistance
* from tclk, held low unless clkon is 1
vclk clks 0 pulse(0 {clkon*vdd} {tclk} 1n 1n 29.547n 61.095n)
rclk clks clk 50

* reset pin at rstn*vdd, released to vdd at trst
vrst rsts 0 pwl(0 {rstn*vdd} {trst} {rstn*vdd} {trst+10n} {vdd})
rrst rsts rst_n 1k

* mixer model: 10 kOhm a side, its common mode following the vcm pin
ecm vcmb 0 vcm 0 1
vcmstep vcms vcmb {cmstep}
esrp srcp vcms vsig 0 0.5
esrn srcn vcms vsig 0 -0.5
rsp srcp inp 10k
rsn srcn inn 10k

* sampling load of the adc
clp outp 0 1p
cln outn 0 1p

* ready into a logic input and its wire
cready ready 0 10f

