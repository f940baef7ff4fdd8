* RASTIA power-down levels of the inner nodes from both rails
.param rng=0 csrc=10p idark=1
.param iin={rng > 1.5 ? -1u : rng > 0.5 ? -100u : -10u}
.param vddd_on=1
.param mode=0
.csparam vddd_on={vddd_on}
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0       {vdd}
VDDD     VDDD      0       {vddd * vddd_on}
VEN      en_source 0       0
REN      en_source EN      200
IREF     0         ib_src  0
RREF     ib_src    0       10Meg
VPBIAS   ib_src    IBIAS   0

* ---------------------------------------------------------------- start levels
* Mode 1 starts the operating point with every listed node at VDDA and every
* shifter set. Modes 2 and 3 hold the nodes at VDDA or at VSS, with every
* shifter reset, and release them into a transient. A node that reaches no
* rail but through off devices stays near where it was put.
.if (mode == 1)
.nodeset v(xdut.xcore.xccii.g)={vdd}        v(xdut.xcore.xccii.a)={vdd}
.nodeset v(xdut.xcore.xccii.b)={vdd}        v(xdut.xcore.xccii.m)={vdd}
.nodeset v(xdut.xcore.xccii.s3)={vdd}       v(xdut.xcore.xccii.dh)={vdd}
.nodeset v(xdut.xcore.xccii.gh)={vdd}       v(xdut.xcore.xccii.sh)={vdd}
.nodeset v(xdut.xcore.xccii.shz)={vdd}      v(xdut.xcore.xccii.pgl)={vdd}
.nodeset v(xdut.xcore.xccii.pal)={vdd}      v(xdut.xcore.xccii.ac1)={vdd}
.nodeset v(xdut.xcore.xccii.ac)={vdd}       v(xdut.xcore.xccii.ac2)={vdd}
.nodeset v(xdut.xcore.xccii.nr)={vdd}       v(xdut.xcore.xccii.nr2)={vdd}
.nodeset v(xdut.xcore.xccii.nzv)={vdd}      v(xdut.xcore.xccii.sd)={vdd}
.nodeset v(xdut.xcore.xccii.nx)={vdd}       v(xdut.xcore.xccii.nz)={vdd}
.nodeset v(xdut.xcore.xccii.m0)={vdd}       v(xdut.xcore.xccii.mh)={vdd}
.nodeset v(xdut.xcore.xccii.ml)={vdd}       v(xdut.xcore.xccii.nxl1)={vdd}
.nodeset v(xdut.xcore.xccii.nxl2)={vdd}     v(xdut.xcore.xccii.nzl1)={vdd}
.nodeset v(xdut.xcore.xccii.nzl2)={vdd}     v(xdut.xcore.xccii.sdl)={vdd}
.nodeset v(xdut.xcore.xccii.vcn)={vdd}      v(xdut.xcore.xccii.ss)={vdd}
.nodeset v(xdut.xcore.xccii.pz)={vdd}       v(xdut.xcore.xccii.pzl)={vdd}
.nodeset v(xdut.xcore.xccii.cd)={vdd}       v(xdut.xcore.xbias.nref)={vdd}
.nodeset v(xdut.xcore.xbias.nsink)={vdd}    v(xdut.xcore.xbias.pref)={vdd}
.nodeset v(xdut.xcore.xbias.nd5)={vdd}      v(xdut.xcore.xbias.nd50)={vdd}
.nodeset v(xdut.xcore.xbias.npl)={vdd}      v(xdut.xcore.xbias.npls)={vdd}
.nodeset v(xdut.xcore.xbias.sense)={vdd}    v(xdut.xcore.xbias.boost)={vdd}
.nodeset v(xdut.xcore.xbias.boostc)={vdd}   v(xdut.xcore.xbias.nsense)={vdd}
.nodeset v(xdut.xcore.xbias.nboost)={vdd}   v(xdut.xcore.xbias.nboostc)={vdd}
.nodeset v(xdut.xcore.vbp)={vdd}            v(xdut.xcore.vbph)={vdd}
.nodeset v(xdut.xcore.vbpc)={vdd}           v(xdut.xcore.vbn)={vdd}
.nodeset v(xdut.xcore.vbnc)={vdd}           v(xdut.xcore.vbpx)={vdd}
.nodeset v(xdut.xcore.vbpl)={vdd}           v(xdut.xcore.sel5)={vdd}
.nodeset v(xdut.xcore.sel5b)={vdd}          v(xdut.xcore.sel50)={vdd}
.nodeset v(xdut.xcore.sel50b)={vdd}         v(xdut.xcore.xbuf.ns)={vdd}
.nodeset v(xdut.xcore.xbuf.fr)={vdd}        v(xdut.xcore.xbuf.fl)={vdd}
.nodeset v(xdut.xcore.xbuf.ps)={vdd}        v(xdut.xcore.xbuf.br)={vdd}
.nodeset v(xdut.xcore.xbuf.bl)={vdd}        v(xdut.xcore.xbuf.vcn)={vdd}
.nodeset v(xdut.xcore.xbuf.g)={vdd}         v(xdut.xcore.xbuf.d)={vdd}
.nodeset v(xdut.xcore.xbuf.po)={vdd}        v(xdut.xcore.xbuf.no)={vdd}
.nodeset v(xdut.xcore.xbuf.gz)={vdd}        v(xdut.xcore.xbuf.nrr)={vdd}
.nodeset v(xdut.xcore.xrange.top50k)={vdd}  v(xdut.xcore.xrange.top500k)={vdd}
.nodeset v(xdut.xcore.xrange.top5k)={vdd}   v(xdut.xcore.xlsen.ab)={vdd}
.nodeset v(xdut.xcore.xlsen.q1)={0}         v(xdut.xcore.xlsen.q2)={vdd}
.nodeset v(xdut.xcore.en_hv)={vdd}          v(xdut.xcore.enb_hv)={0}
.nodeset v(xdut.xcore.xlsrng.ab)={vdd}      v(xdut.xcore.xlsrng.q1)={0}
.nodeset v(xdut.xcore.xlsrng.q2)={vdd}      v(xdut.xcore.rng_hv)={vdd}
.nodeset v(xdut.xcore.rngb_hv)={0}          v(xdut.xcore.xlsrng1.ab)={vdd}
.nodeset v(xdut.xcore.xlsrng1.q1)={0}       v(xdut.xcore.xlsrng1.q2)={vdd}
.nodeset v(xdut.xcore.rng1_hv)={vdd}        v(xdut.xcore.rng1b_hv)={0}
.endif

.if (mode == 2)
.ic v(xdut.xcore.xccii.g)={vdd}        v(xdut.xcore.xccii.a)={vdd}
.ic v(xdut.xcore.xccii.b)={vdd}        v(xdut.xcore.xccii.m)={vdd}
.ic v(xdut.xcore.xccii.s3)={vdd}       v(xdut.xcore.xccii.dh)={vdd}
.ic v(xdut.xcore.xccii.gh)={vdd}       v(xdut.xcore.xccii.sh)={vdd}
.ic v(xdut.xcore.xccii.shz)={vdd}      v(xdut.xcore.xccii.pgl)={vdd}
.ic v(xdut.xcore.xccii.pal)={vdd}      v(xdut.xcore.xccii.ac1)={vdd}
.ic v(xdut.xcore.xccii.ac)={vdd}       v(xdut.xcore.xccii.ac2)={vdd}
.ic v(xdut.xcore.xccii.nr)={vdd}       v(xdut.xcore.xccii.nr2)={vdd}
.ic v(xdut.xcore.xccii.nzv)={vdd}      v(xdut.xcore.xccii.sd)={vdd}
.ic v(xdut.xcore.xccii.nx)={vdd}       v(xdut.xcore.xccii.nz)={vdd}
.ic v(xdut.xcore.xccii.m0)={vdd}       v(xdut.xcore.xccii.mh)={vdd}
.ic v(xdut.xcore.xccii.ml)={vdd}       v(xdut.xcore.xccii.nxl1)={vdd}
.ic v(xdut.xcore.xccii.nxl2)={vdd}     v(xdut.xcore.xccii.nzl1)={vdd}
.ic v(xdut.xcore.xccii.nzl2)={vdd}     v(xdut.xcore.xccii.sdl)={vdd}
.ic v(xdut.xcore.xccii.vcn)={vdd}      v(xdut.xcore.xccii.ss)={vdd}
.ic v(xdut.xcore.xccii.pz)={vdd}       v(xdut.xcore.xccii.pzl)={vdd}
.ic v(xdut.xcore.xccii.cd)={vdd}       v(xdut.xcore.xbias.nref)={vdd}
.ic v(xdut.xcore.xbias.nsink)={vdd}    v(xdut.xcore.xbias.pref)={vdd}
.ic v(xdut.xcore.xbias.nd5)={vdd}      v(xdut.xcore.xbias.nd50)={vdd}
.ic v(xdut.xcore.xbias.npl)={vdd}      v(xdut.xcore.xbias.npls)={vdd}
.ic v(xdut.xcore.xbias.sense)={vdd}    v(xdut.xcore.xbias.boost)={vdd}
.ic v(xdut.xcore.xbias.boostc)={vdd}   v(xdut.xcore.xbias.nsense)={vdd}
.ic v(xdut.xcore.xbias.nboost)={vdd}   v(xdut.xcore.xbias.nboostc)={vdd}
.ic v(xdut.xcore.vbp)={vdd}            v(xdut.xcore.vbph)={vdd}
.ic v(xdut.xcore.vbpc)={vdd}           v(xdut.xcore.vbn)={vdd}
.ic v(xdut.xcore.vbnc)={vdd}           v(xdut.xcore.vbpx)={vdd}
.ic v(xdut.xcore.vbpl)={vdd}           v(xdut.xcore.sel5)={vdd}
.ic v(xdut.xcore.sel5b)={vdd}          v(xdut.xcore.sel50)={vdd}
.ic v(xdut.xcore.sel50b)={vdd}         v(xdut.xcore.xbuf.ns)={vdd}
.ic v(xdut.xcore.xbuf.fr)={vdd}        v(xdut.xcore.xbuf.fl)={vdd}
.ic v(xdut.xcore.xbuf.ps)={vdd}        v(xdut.xcore.xbuf.br)={vdd}
.ic v(xdut.xcore.xbuf.bl)={vdd}        v(xdut.xcore.xbuf.vcn)={vdd}
.ic v(xdut.xcore.xbuf.g)={vdd}         v(xdut.xcore.xbuf.d)={vdd}
.ic v(xdut.xcore.xbuf.po)={vdd}        v(xdut.xcore.xbuf.no)={vdd}
.ic v(xdut.xcore.xbuf.gz)={vdd}        v(xdut.xcore.xbuf.nrr)={vdd}
.ic v(xdut.xcore.xrange.top50k)={vdd}  v(xdut.xcore.xrange.top500k)={vdd}
.ic v(xdut.xcore.xrange.top5k)={vdd}   v(xdut.xcore.z)={vdd}
.ic v(xdut.xcore.sense)={vdd}          v(iin)={vdd}
.ic v(xdut.xcore.xlsen.ab)={vdd}       v(xdut.xcore.xlsen.q1)={vdd}
.ic v(xdut.xcore.xlsen.q2)={0}         v(xdut.xcore.en_hv)={0}
.ic v(xdut.xcore.enb_hv)={vdd}         v(xdut.xcore.xlsrng.ab)={vdd}
.ic v(xdut.xcore.xlsrng.q1)={vdd}      v(xdut.xcore.xlsrng.q2)={0}
.ic v(xdut.xcore.rng_hv)={0}           v(xdut.xcore.rngb_hv)={vdd}
.ic v(xdut.xcore.xlsrng1.ab)={vdd}     v(xdut.xcore.xlsrng1.q1)={vdd}
.ic v(xdut.xcore.xlsrng1.q2)={0}       v(xdut.xcore.rng1_hv)={0}
.ic v(xdut.xcore.rng1b_hv)={vdd}
.endif

.if (mode == 3)
.ic v(xdut.xcore.xccii.g)={0}        v(xdut.xcore.xccii.a)={0}
.ic v(xdut.xcore.xccii.b)={0}        v(xdut.xcore.xccii.m)={0}
.ic v(xdut.xcore.xccii.s3)={0}       v(xdut.xcore.xccii.dh)={0}
.ic v(xdut.xcore.xccii.gh)={0}       v(xdut.xcore.xccii.sh)={0}
.ic v(xdut.xcore.xccii.shz)={0}      v(xdut.xcore.xccii.pgl)={0}
.ic v(xdut.xcore.xccii.pal)={0}      v(xdut.xcore.xccii.ac1)={0}
.ic v(xdut.xcore.xccii.ac)={0}       v(xdut.xcore.xccii.ac2)={0}
.ic v(xdut.xcore.xccii.nr)={0}       v(xdut.xcore.xccii.nr2)={0}
.ic v(xdut.xcore.xccii.nzv)={0}      v(xdut.xcore.xccii.sd)={0}
.ic v(xdut.xcore.xccii.nx)={0}       v(xdut.xcore.xccii.nz)={0}
.ic v(xdut.xcore.xccii.m0)={0}       v(xdut.xcore.xccii.mh)={0}
.ic v(xdut.xcore.xccii.ml)={0}       v(xdut.xcore.xccii.nxl1)={0}
.ic v(xdut.xcore.xccii.nxl2)={0}     v(xdut.xcore.xccii.nzl1)={0}
.ic v(xdut.xcore.xccii.nzl2)={0}     v(xdut.xcore.xccii.sdl)={0}
.ic v(xdut.xcore.xccii.vcn)={0}      v(xdut.xcore.xccii.ss)={0}
.ic v(xdut.xcore.xccii.pz)={0}       v(xdut.xcore.xccii.pzl)={0}
.ic v(xdut.xcore.xccii.cd)={0}       v(xdut.xcore.xbias.nref)={0}
.ic v(xdut.xcore.xbias.nsink)={0}    v(xdut.xcore.xbias.pref)={0}
.ic v(xdut.xcore.xbias.nd5)={0}      v(xdut.xcore.xbias.nd50)={0}
.ic v(xdut.xcore.xbias.npl)={0}      v(xdut.xcore.xbias.npls)={0}
.ic v(xdut.xcore.xbias.sense)={0}    v(xdut.xcore.xbias.boost)={0}
.ic v(xdut.xcore.xbias.boostc)={0}   v(xdut.xcore.xbias.nsense)={0}
.ic v(xdut.xcore.xbias.nboost)={0}   v(xdut.xcore.xbias.nboostc)={0}
.ic v(xdut.xcore.vbp)={0}            v(xdut.xcore.vbph)={0}
.ic v(xdut.xcore.vbpc)={0}           v(xdut.xcore.vbn)={0}
.ic v(xdut.xcore.vbnc)={0}           v(xdut.xcore.vbpx)={0}
.ic v(xdut.xcore.vbpl)={0}           v(xdut.xcore.sel5)={0}
.ic v(xdut.xcore.sel5b)={0}          v(xdut.xcore.sel50)={0}
.ic v(xdut.xcore.sel50b)={0}         v(xdut.xcore.xbuf.ns)={0}
.ic v(xdut.xcore.xbuf.fr)={0}        v(xdut.xcore.xbuf.fl)={0}
.ic v(xdut.xcore.xbuf.ps)={0}        v(xdut.xcore.xbuf.br)={0}
.ic v(xdut.xcore.xbuf.bl)={0}        v(xdut.xcore.xbuf.vcn)={0}
.ic v(xdut.xcore.xbuf.g)={0}         v(xdut.xcore.xbuf.d)={0}
.ic v(xdut.xcore.xbuf.po)={0}        v(xdut.xcore.xbuf.no)={0}
.ic v(xdut.xcore.xbuf.gz)={0}        v(xdut.xcore.xbuf.nrr)={0}
.ic v(xdut.xcore.xrange.top50k)={0}  v(xdut.xcore.xrange.top500k)={0}
.ic v(xdut.xcore.xrange.top5k)={0}   v(xdut.xcore.z)={0}
.ic v(xdut.xcore.sense)={0}          v(iin)={0}
.ic v(xdut.xcore.xlsen.ab)={0}       v(xdut.xcore.xlsen.q1)={vdd}
.ic v(xdut.xcore.xlsen.q2)={0}       v(xdut.xcore.en_hv)={0}
.ic v(xdut.xcore.enb_hv)={vdd}       v(xdut.xcore.xlsrng.ab)={0}
.ic v(xdut.xcore.xlsrng.q1)={vdd}    v(xdut.xcore.xlsrng.q2)={0}
.ic v(xdut.xcore.rng_hv)={0}         v(xdut.xcore.rngb_hv)={vdd}
.ic v(xdut.xcore.xlsrng1.ab)={0}     v(xdut.xcore.xlsrng1.q1)={vdd}
.ic v(xdut.xcore.xlsrng1.q2)={0}     v(xdut.xcore.rng1_hv)={0}
.ic v(xdut.xcore.rng1b_hv)={vdd}
.endif

* ---------------------------------------------------------------- runs
* With VDDD absent the logic that drives the range pins is off too.
* The shifters' stack node nstack lies between two off devices by design, to
* divide their leakage, and is not listed. VOUT floats in power-down. The
* joints inside the resistor chains carry no name in the extracted cells, and
* the chains' ends stand for them.
.control
set num_threads=1
set nodes = ( xdut.xcore.xccii.g xdut.xcore.xccii.a xdut.xcore.xccii.b xdut.xcore.xccii.m )
set nodes = ( $nodes xdut.xcore.xccii.s3 xdut.xcore.xccii.dh xdut.xcore.xccii.gh )
set nodes = ( $nodes xdut.xcore.xccii.sh xdut.xcore.xccii.shz xdut.xcore.xccii.pgl )
set nodes = ( $nodes xdut.xcore.xccii.pal xdut.xcore.xccii.ac1 xdut.xcore.xccii.ac )
set nodes = ( $nodes xdut.xcore.xccii.ac2 xdut.xcore.xccii.nr )
set nodes = ( $nodes xdut.xcore.xccii.nr2 xdut.xcore.xccii.nzv xdut.xcore.xccii.sd )
set nodes = ( $nodes xdut.xcore.xccii.nx xdut.xcore.xccii.nz xdut.xcore.xccii.m0 )
set nodes = ( $nodes xdut.xcore.xccii.mh xdut.xcore.xccii.ml xdut.xcore.xccii.nxl1 )
set nodes = ( $nodes xdut.xcore.xccii.nxl2 xdut.xcore.xccii.nzl1 xdut.xcore.xccii.nzl2 )
set nodes = ( $nodes xdut.xcore.xccii.sdl xdut.xcore.xccii.vcn xdut.xcore.xccii.ss )
set nodes = ( $nodes xdut.xcore.xccii.pz xdut.xcore.xccii.pzl xdut.xcore.xccii.cd )
set nodes = ( $nodes xdut.xcore.xbias.nref xdut.xcore.xbias.nsink xdut.xcore.xbias.pref )
set nodes = ( $nodes xdut.xcore.xbias.nd5 xdut.xcore.xbias.nd50 xdut.xcore.xbias.npl )
set nodes = ( $nodes xdut.xcore.xbias.npls xdut.xcore.xbias.sense xdut.xcore.xbias.boost )
set nodes = ( $nodes xdut.xcore.xbias.boostc xdut.xcore.xbias.nsense xdut.xcore.xbias.nboost )
set nodes = ( $nodes xdut.xcore.xbias.nboostc xdut.xcore.vbp xdut.xcore.vbph xdut.xcore.vbpc )
set nodes = ( $nodes xdut.xcore.vbn xdut.xcore.vbnc xdut.xcore.vbpx xdut.xcore.vbpl xdut.xcore.sel5 )
set nodes = ( $nodes xdut.xcore.sel5b xdut.xcore.sel50 xdut.xcore.sel50b xdut.xcore.xbuf.ns )
set nodes = ( $nodes xdut.xcore.xbuf.fr xdut.xcore.xbuf.fl xdut.xcore.xbuf.ps xdut.xcore.xbuf.br )
set nodes = ( $nodes xdut.xcore.xbuf.bl xdut.xcore.xbuf.vcn xdut.xcore.xbuf.g xdut.xcore.xbuf.d )
set nodes = ( $nodes xdut.xcore.xbuf.po xdut.xcore.xbuf.no xdut.xcore.xbuf.gz xdut.xcore.xbuf.nrr )
set nodes = ( $nodes xdut.xcore.xrange.top50k xdut.xcore.xrange.top500k xdut.xcore.xrange.top5k )
set nodes = ( $nodes xdut.xcore.z xdut.xcore.sense iin xdut.xcore.xlsen.ab xdut.xcore.xlsen.q1 )
set nodes = ( $nodes xdut.xcore.xlsen.q2 xdut.xcore.en_hv xdut.xcore.enb_hv xdut.xcore.xlsrng.ab )
set nodes = ( $nodes xdut.xcore.xlsrng.q1 xdut.xcore.xlsrng.q2 xdut.xcore.rng_hv xdut.xcore.rngb_hv )
set nodes = ( $nodes xdut.xcore.xlsrng1.ab xdut.xcore.xlsrng1.q1 xdut.xcore.xlsrng1.q2 )
set nodes = ( $nodes xdut.xcore.rng1_hv xdut.xcore.rng1b_hv )

let count = 0
foreach node $nodes
  let count = count + 1
end
set count = "$&count"

* Each run keeps the listed levels in its own plot, in the order of the list.
if vddd_on < 0.5
  alter vrange dc=0
  alter vrange1 dc=0
end
op
let levels = vector($count)
let index = 0
foreach node $nodes
  let levels[index] = v($node)
  let index = index + 1
end
set first_plot = $curplot
set run_plots = ( )

foreach run 1 2 3
  alterparam mode=$run
  reset
  if vddd_on < 0.5
    alter vrange dc=0
    alter vrange1 dc=0
  end
  if $run = 1
    op
  else
    tran 50n 20u
  end
  let levels = vector($count)
  let index = 0
  foreach node $nodes
    let trace = v($node)
    let last = length(trace) - 1
    if last > 0
      let levels[index] = trace[last]
    else
      let levels[index] = trace
    end
    let index = index + 1
  end
  set run_plots = ( $run_plots $curplot )
end

* ---------------------------------------------------------------- spread
* The spread of a node is the range of its levels over the plain operating
* point, the one started from VDDA and the ends of both released transients.
let high = {$first_plot}.levels
let low = {$first_plot}.levels
foreach name $run_plots
  let high = (high + {$name}.levels + abs(high - {$name}.levels)) / 2
  let low = (low + {$name}.levels - abs(low - {$name}.levels)) / 2
end
let difference = 1000 * (high - low)
let spread = vecmax(difference)
let index = 0
foreach node $nodes
  let here = difference[index]
  let top = high[index]
  let bottom = low[index]
  if here > 10
    echo "spread of $node: $&here mV, from $&bottom V to $&top V"
  end
  if here = spread
    echo "widest spread at $node"
  end
  let index = index + 1
end
echo "pd_level_spread_mv = $&spread"
.endc
.end
