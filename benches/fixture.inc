* ==============================================================================
* fixture.inc  RASTIA in its fixture with a static range pin
* ==============================================================================
.include $ROOT/benches/fixture_base.inc

* ---------------------------------------------------------------- range pin
VRANGE   range_source 0      {rng * vddd}
RRANGE   range_source RANGE  200

XDUT     VDDA VDDD 0 IIN VMID IBIAS EN RANGE VOUT rastia
