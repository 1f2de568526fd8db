model_blocks: small-signal and cubic parameters of the ladder's blocks at the tuned rail
* scripts/model.tcl runs this deck after the whole filter's operating point and
* sets vddi_set (the rail), vnode_set (the ladder nodes' common mode) and vin_set
* (the input common mode). ladder_caps is the ladder's own capacitor network,
* written by scripts/model.tcl from the ladder with its cells and the gyrator
* cells' input networks left out, and gyrator_unit a gyrator cell with its
* input network (a bare gmcell where the ladder has none).
* Every port pair is driven or held as a half circuit: p at +v, n at -v.
.include $ROOT/spice/caps.spice
.include ladder_caps.spice
.include gyrator_unit.spice

.param vddi_set=1.17 vnode_set=0.56 vin_set=0.6 rng=0
vddi vddi 0 {vddi_set}
vsup vdd 0 {vdd}
vnode node 0 {vnode_set}
vin in 0 {vin_set}

* each port pair X has vXp from its p side to the common mode and vXn from the
* common mode to its n side, so -i(vXp) - i(vXn) is the current into the pair
* for a half-circuit drive of 0.5 V on the driven pair

* gmcell, input driven (gfi, gfo), then output driven (gri, gro)
vgfip gfip node dc 0 ac 0.5
vgfin node gfin dc 0 ac 0.5
vgfop gfop node 0
vgfon node gfon 0
xgf gfip gfin gfop gfon vddi 0 gmcell
vgrip grip node 0
vgrin node grin 0
vgrop grop node dc 0 ac 0.5
vgron node gron dc 0 ac 0.5
xgr grip grin grop gron vddi 0 gmcell

* the gyrator unit in the range that rng selects, input driven (ufi, ufo),
* then output driven (uri, uro)
vufip ufip node dc 0 ac 0.5
vufin node ufin dc 0 ac 0.5
vufop ufop node 0
vufon node ufon 0
xuf ufip ufin ufop ufon vddi node conn connb park parkb connv connvb parkv parkvb vdd 0 gyrator_unit
vurip urip node 0
vurin node urin 0
vurop urop node dc 0 ac 0.5
vuron node uron dc 0 ac 0.5
xur urip urin urop uron vddi node conn connb park parkb connv connvb parkv parkvb vdd 0 gyrator_unit

* gmin at the input common mode, input driven (mfi, mfo), then output driven
* (mri, mro)
vmfip mfip in dc 0 ac 0.5
vmfin in mfin dc 0 ac 0.5
vmfop mfop node 0
vmfon node mfon 0
xmf mfip mfin mfop mfon vddi 0 gmin
vmrip mrip in 0
vmrin in mrin 0
vmrop mrop node dc 0 ac 0.5
vmron node mron dc 0 ac 0.5
xmr mrip mrin mrop mron vddi 0 gmin

* gmin with its input common mode moved by vshift (mxo)
vshift inx in 0
vmxip mxip inx dc 0 ac 0.5
vmxin inx mxin dc 0 ac 0.5
vmxop mxop node 0
vmxon node mxon 0
xmx mxip mxin mxop mxon vddi 0 gmin

* gmin's input, common mode driven at 1 V (mci, one side)
vmcip mcip in dc 0 ac 1
vmcin mcin in dc 0 ac 1
vmcop mcop node 0
vmcon mcon node 0
xmc mcip mcin mcop mcon vddi 0 gmin

* common-mode cells of the nodes (q, x) and the cancel cell off and on (cf, cn)
vqp qp node dc 0 ac 0.5
vqn node qn dc 0 ac 0.5
xq qp qn vddi 0 cmquad
vxp xp node dc 0 ac 0.5
vxn node xn dc 0 ac 0.5
xx xp xn vddi 0 cmquadx
vcfp cfp node dc 0 ac 0.5
vcfn node cfn dc 0 ac 0.5
vcfc cfc 0 0
vcfcb cfcb 0 {vdd}
xcf cfp cfn cfc cfcb vddi 0 cancel
vcnp cnp node dc 0 ac 0.5
vcnn node cnn dc 0 ac 0.5
vcnc cnc 0 {vdd}
vcncb cncb 0 0
xcn cnp cnn cnc cncb vddi 0 cancel

* input termination, differential (td) and common mode at 1 V (tc, one side)
vtdp tdp in dc 0 ac 0.5
vtdn in tdn dc 0 ac 0.5
xtd tdp tdn vddi 0 cmterm
vtcp tcp in dc 0 ac 1
vtcn tcn in dc 0 ac 1
xtc tcp tcn vddi 0 cmterm

* large signal: vdm is the half-circuit input, outputs held; each block draws
* its rail through its own meter (vs..), and the quads and the cancel cell
* (off) as the nodes' own blocks, cmterm as the input's
vdm dm 0 0
egcp gcp node dm 0 1
egcn gcn node dm 0 -1
vgcop gcop node 0
vgcon gcon node 0
vsgc vddi sgc 0
xgc gcp gcn gcop gcon sgc 0 gmcell
emcp mcp in dm 0 1
emcn mcn in dm 0 -1
vmlop mlop node 0
vmlon mlon node 0
vsml vddi sml 0
xml mcp mcn mlop mlon sml 0 gmin
eqlp qlp0 node dm 0 1
eqln qln0 node dm 0 -1
vqlp qlp qlp0 0
vqln qln qln0 0
vsql vddi sql 0
xql qlp qln sql 0 cmquad
exlp xlp0 node dm 0 1
exln xln0 node dm 0 -1
vxlp xlp xlp0 0
vxln xln xln0 0
vsxl vddi sxl 0
xxl xlp xln sxl 0 cmquadx
eclp clp0 node dm 0 1
ecln cln0 node dm 0 -1
vclp clp clp0 0
vcln cln cln0 0
vscl vddi scl 0
xcl clp cln cfc cfcb scl 0 cancel
etlp tlp in dm 0 1
etln tln in dm 0 -1
vstl vddi stl 0
xtl tlp tln stl 0 cmterm

* gm against the rail (vrail) and against the input common mode (vshg), one
* gmcell (gvo) and one gmin (mvo)
vrail vddiv vddi 0
vshg ing node 0
vgvip gvip ing dc 0 ac 0.5
vgvin ing gvin dc 0 ac 0.5
vgvop gvop node 0
vgvon node gvon 0
xgv gvip gvin gvop gvon vddiv 0 gmcell
vmvip mvip in dc 0 ac 0.5
vmvin in mvin dc 0 ac 0.5
vmvop mvop node 0
vmvon node mvon 0
xmv mvip mvin mvop mvon vddiv 0 gmin

* the ladder's capacitor network in the range that rng selects (0: 4 MHz, 1:
* 2 MHz, bank a; 2: 1 MHz, banks a and b): node k (n1 to n5 for V1, X2, V3,
* X4, V5) driven, every node held
vconn conn 0 {min(rng, 1)*vdd}
vconnb connb 0 {(1-min(rng, 1))*vdd}
vpark park 0 {(1-min(rng, 1))*vdd}
vparkb parkb 0 {min(rng, 1)*vdd}
vconnv connv 0 {max(rng-1, 0)*vdd}
vconnvb connvb 0 {(1-max(rng-1, 0))*vdd}
vparkv parkv 0 {(1-max(rng-1, 0))*vdd}
vparkvb parkvb 0 {max(rng-1, 0)*vdd}
vn1p n1p node dc 0 ac 0
vn1n node n1n dc 0 ac 0
vn2p n2p node dc 0 ac 0
vn2n node n2n dc 0 ac 0
vn3p n3p node dc 0 ac 0
vn3n node n3n dc 0 ac 0
vn4p n4p node dc 0 ac 0
vn4n node n4n dc 0 ac 0
vn5p n5p node dc 0 ac 0
vn5n node n5n dc 0 ac 0
xnet in in n5p n5n n1p n1n vddi node conn connb park parkb connv connvb parkv parkvb vdd 0
+ n2p n2n n3p n3n n4p n4n ladder_caps

* each admittance is printed as its conductance and its capacitance at 1 MHz
.control
set wr_singlescale
set wr_vecnames
let w = 2*pi*1e6

op
ac lin 1 1e6 1e6
foreach pair gfi gfo gri gro mfi mfo mri mro q x cf cn td
  let y = -i(v{$pair}p) - i(v{$pair}n)
  let g = real(y)
  let c = imag(y)/w
  echo "y_{$pair} = $&g $&c"
end

* the input's common mode at 1 kHz, below the pole of cmterm's sense network
ac lin 1 1e3 1e3
foreach pair mci tc
  let y = -i(v{$pair}p)
  let g = real(y)
  let c = imag(y)/(2*pi*1e3)
  echo "y_{$pair} = $&g $&c"
end

* gmin's transfer with its input common mode 25 mV either side
alter vshift dc=-0.025
op
ac lin 1 1e6 1e6
let y = -i(vmxop) - i(vmxon)
let g = real(y)
let c = imag(y)/w
echo "y_mxo_down = $&g $&c"
alter vshift dc=0.025
op
ac lin 1 1e6 1e6
let y = -i(vmxop) - i(vmxon)
let g = real(y)
let c = imag(y)/w
echo "y_mxo_up = $&g $&c"
alter vshift dc=0

* gm against the rail and the input common mode, 5 mV either side: gmcell,
* then gmin
alter vrail dc=-0.005
op
ac lin 1 1e6 1e6
let g = -real(i(vgvop) + i(vgvon))
let gi = -real(i(vmvop) + i(vmvon))
echo "gm_rail_down = $&g $&gi"
alter vrail dc=0.005
op
ac lin 1 1e6 1e6
let g = -real(i(vgvop) + i(vgvon))
let gi = -real(i(vmvop) + i(vmvon))
echo "gm_rail_up = $&g $&gi"
alter vrail dc=0
alter vshg dc=-0.005
op
ac lin 1 1e6 1e6
let g = -real(i(vgvop) + i(vgvon))
echo "gm_cm_down = $&g"
alter vshg dc=0.005
op
ac lin 1 1e6 1e6
let g = -real(i(vgvop) + i(vgvon))
echo "gm_cm_up = $&g"
alter vshg dc=0

* large signal, -150 to 150 mV a side: the current that each cell pushes
* into its outputs; then, even in the input, the common-mode current that each
* block pushes into a side of its node and the current that it draws from the rail
dc vdm -0.15 0.15 0.005
let gmcell_i = (i(vgcop) - i(vgcon))/2
let gmin_i = (i(vmlop) - i(vmlon))/2
wrdata model_dc.txt gmcell_i gmin_i
let gmcell_cm = (i(vgcop) + i(vgcon))/2
let gmcell_sup = i(vsgc)
let gmin_cm = (i(vmlop) + i(vmlon))/2
let gmin_sup = i(vsml)
let quad_cm = (i(vqlp) + i(vqln))/2
let quad_sup = i(vsql)
let quadx_cm = (i(vxlp) + i(vxln) + i(vclp) + i(vcln))/2
let quadx_sup = i(vsxl) + i(vscl)
let cmterm_sup = i(vstl)
wrdata model_even.txt gmcell_cm gmcell_sup gmin_cm gmin_sup quad_cm quad_sup quadx_cm quadx_sup cmterm_sup

foreach range 0 1 2
  alterparam rng=$range
  reset
  op
  ac lin 1 1e6 1e6
  foreach pair fi fo ri ro
    let y = -i(vu{$pair}p) - i(vu{$pair}n)
    let g = real(y)
    let c = imag(y)/w
    echo "y_u{$range}{$pair} = $&g $&c"
  end
  foreach k 1 2 3 4 5
    alter vn{$k}p acmag=0.5
    alter vn{$k}n acmag=0.5
    ac lin 1 1e6 1e6
    foreach j 1 2 3 4 5
      let y = -i(vn{$j}p) - i(vn{$j}n)
      let g = real(y)
      let c = imag(y)/w
      echo "y_net{$range}_{$j}{$k} = $&g $&c"
    end
    alter vn{$k}p acmag=0
    alter vn{$k}n acmag=0
  end
end
.endc
.end
