* ==============================================================================
* fixture.inc  RASTIA in its fixture with static range pins
* ==============================================================================
.include $ROOT/benches/fixture_base.inc

* ---------------------------------------------------------------- range pins
.include $ROOT/benches/range_pins.inc

XDUT     VDDA VDDD 0 IIN VMID IBIAS EN RANGE RANGE1 VOUT rastia
