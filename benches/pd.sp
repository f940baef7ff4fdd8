* RASTIA power-down current, every pin but the photodiode
.param rng=0 iin=0 csrc=10p idark=1
.param vddd_on=1
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0       {vdd}
VDDD     VDDD      0       {vddd * vddd_on}
VEN      en_source 0       0
REN      en_source EN      200
IREF     0         ib_src  0
RREF     ib_src    0       10Meg
VPBIAS   ib_src    IBIAS   0

* Pin currents into the cell, averaged over the last 5 us of a transient. The
* photodiode's own current enters IIN and leaves through VMID, so those two
* pins are taken as one.
.control
set num_threads=1
tran 50n 20u
meas tran pd_vdda avg i(vdda) from=15u to=20u
meas tran pd_vddd avg i(vddd) from=15u to=20u
meas tran pd_vmid avg i(vvmid) from=15u to=20u
meas tran pd_iin avg i(vpin) from=15u to=20u
meas tran pd_ibias avg i(vpbias) from=15u to=20u
meas tran pd_en avg i(ven) from=15u to=20u
meas tran pd_range avg i(vrange) from=15u to=20u
let on = 1e9 * (abs(pd_vdda) + abs(pd_vddd) + abs(pd_iin - pd_vmid) + abs(pd_ibias) + abs(pd_en) + abs(pd_range))
alterparam vddd_on=0
reset
tran 50n 20u
meas tran off_vdda avg i(vdda) from=15u to=20u
meas tran off_vddd avg i(vddd) from=15u to=20u
meas tran off_vmid avg i(vvmid) from=15u to=20u
meas tran off_iin avg i(vpin) from=15u to=20u
meas tran off_ibias avg i(vpbias) from=15u to=20u
meas tran off_en avg i(ven) from=15u to=20u
meas tran off_range avg i(vrange) from=15u to=20u
let off = 1e9 * (abs(off_vdda) + abs(off_vddd) + abs(off_iin - off_vmid) + abs(off_ibias) + abs(off_en) + abs(off_range))
let on_vddd = tran1.on
echo "idd_na_vddd_on = $&on_vddd"
echo "idd_na_vddd_off = $&off"
let worst = max(on_vddd, off)
echo "idd_na = $&worst"
.endc
.end
