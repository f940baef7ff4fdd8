* RASTIA DC transfer, each range
.param rng=0 iin=0 csrc=10p idark=1
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.param rnom={rng > 1.5 ? 500k : rng > 0.5 ? 5k : 50k}
.csparam ifs={ifs}
.csparam rnom={rnom}
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "ifs $&ifs rnom $&rnom" > dc_meta.txt
* The sweep runs from +FS down, because the operating point at -FS failed in
* gmin and source stepping at ss_cold with 3.6 V, and each later point starts
* from the one before.
let step = ifs / 20
let start = ifs + step
let stop = -ifs - step
let down = -step
dc IPH $&start $&stop $&down
let iin_total = vpin#branch
wrdata dc.txt iin_total v(vout) v(vmid)
.endc
.end
