* ==============================================================================
* range_pins.inc  RANGE and RANGE1 driven from rng
* ==============================================================================
* rng = 0 selects 50 kOhm, 1 selects 5 kOhm and 2 selects 500 kOhm.
VRANGE   range_source  0       {rng > 1.5 ? 0 : rng * vddd}
RRANGE   range_source  RANGE   200
VRANGE1  range1_source 0       {rng > 1.5 ? vddd : 0}
RRANGE1  range1_source RANGE1  200
