* ==============================================================================
* blocks.inc  Supplies, control and bias lines for the block runs
* ==============================================================================

* ---------------------------------------------------------------- supplies and pins
* EN and the 10 uA reference come from each run, held or stepped.
* VDDA feeds the bias cell and level shifters. The block under test has its
* own source VDDB, so its supply current is read alone.
VDDA     VDDA         0      {vdd}
VDDB     VDDB         0      {vdd}
VDDD     VDDD         0      {vddd}
REN      en_source    EN     200
RREF     IBIAS        0      10Meg
VVMID    vmid_source  0      {vmid}
RVMID    vmid_source  VMID   2

* ---------------------------------------------------------------- control and bias
.include $ROOT/benches/controls.inc
