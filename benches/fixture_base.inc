* ==============================================================================
* fixture_base.inc  Photodiode, mid-rail and load around RASTIA
* ==============================================================================
.include $ROOT/circuits/rastia.spice

* ---------------------------------------------------------------- mid-rail and load
* IIN and the range network's head start at the mid-rail. Left to gmin stepping,
* some mismatch samples of the 500 kOhm range find no operating point.
.nodeset v(IIN)={vmid} v(xdut.xcore.z)={vmid} v(xdut.xcore.sense)={vmid}

VVMID    vmid_source  0      {vmid}
RVMID    vmid_source  VMID   2
CLOAD    VOUT         0      5p

* ---------------------------------------------------------------- photodiode
* IPH is the photocurrent as a current into IIN, so light gives IPH < 0.
* The dark current is 100 pA at 27 C and doubles every 8 K.
IPH      0            pd     dc {iin} ac 1
CPD      pd           0      {csrc}
BDARK    pd           0      I={idark*100p*pow(2, (temper - 27) / 8)}
VPIN     pd           IIN    0
