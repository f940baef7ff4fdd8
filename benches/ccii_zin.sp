* RASTIA input conveyor alone, X impedance at 100 kHz
.param rng=0 csrc=10p
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.csparam ifs={ifs}

.include $ROOT/circuits/rastia_ls.spice
.include $ROOT/circuits/rastia_bias.spice
.include $ROOT/circuits/rastia_range.spice

* ---------------------------------------------------------------- supplies and pins
VDDA     VDDA         0      {vdd}
VDDD     VDDD         0      {vddd}
VEN      en_source    0      {vddd}
REN      en_source    EN     200
IREF     0            IBIAS  10u
RREF     IBIAS        0      10Meg
VVMID    vmid_source  0      {vmid}
RVMID    vmid_source  VMID   2

* ---------------------------------------------------------------- control and bias
.include $ROOT/benches/controls.inc

* ---------------------------------------------------------------- conveyor and load
* XS is joined to X, as at the IIN pin of the top cell.
XDUT     VDDA   0      VMID   X      X      Z      en_hv  enb_hv sel5 sel5b rng1_hv rng1b_hv
+        vbp    vbph   vbpc   vbpx   vbpl                                                  rastia_ccii
XRANGE   VDDA   0      VMID   Z      sense  sel5   sel5b  sel50  sel50b rng1_hv rng1b_hv   rastia_range

* ---------------------------------------------------------------- photodiode
* IIN is the current into X, positive for a current into the pin.
IIN      0      X      dc 0 ac 1
CPD      X      0      {csrc}

* Each point starts from an empty set of plots and counts only when its
* AC result exists, so a failed point leaves the figure unprinted.
.control
set num_threads=1
let zworst = 0
let points = 0
foreach point -1 0 1
  destroy all
  let level = $point * ifs
  alter IIN dc = $&level
  ac lin 1 100k 100k
  let zhere = mag(v(X))
  if zhere > const.zworst
    let const.zworst = zhere
  end
  let const.points = const.points + length(zhere)
end
if points = 3
  echo "zin_ohm = $&zworst"
else
  echo "ccii_zin: only $&points of 3 input points simulated"
end
.endc
.end
