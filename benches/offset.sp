* RASTIA output offset, 50 kOhm range, zero input, dark current off
.param rng=0 iin=0 csrc=10p idark=0
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

.control
set num_threads=1
tran 10n 5u
meas tran vout_end avg v(vout) from=4u to=5u
meas tran vmid_end avg v(vmid) from=4u to=5u
let vos = 1e3 * (vout_end - vmid_end)
echo "vos_mv = $&vos"
.endc
.end
