.. ==============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ==============================================================================

=====================
RASTIA design notes
=====================

1 Conveyor
==========

The input conveyor (rastia_ccii) is the super-transistor CCII of "A Novel Super
Transistor-Based High-Performance CCII and Its Applications" (Section II). The replica
M1 on the Y side sets the gate G, the common-gate MA1 senses X, MA2 amplifies its drain
node A, MA3 drives the mirror diode MD, and the NMOS cascode mirror MN4, MN5 sinks the X
current and conveys it to Z. The mirror is the loop's output device, so the same four
transistors convey the current, set the Z impedance and close the loop that lowers the
X impedance. The failures below were met on the way.

1.1 Second stable state with X high
  With MA2's source at X, a railed A node gave MA2 no gate drive once X rose, and the
  loop rested with the mirror off and X near VDDA. MA2's source was moved to Y, so a
  railed A now turns the mirror on.

1.2 Second stable state with X low at -FS
  When MA1 and MA2 shared the class-A current, a collapsed A node turned MA2 off and
  MA1 alone carried exactly the full-scale current, which held X low. MA1 now carries
  the whole class-A current (15 uA against 10 uA full scale), and MA1H the high range's.

1.3 Loop gain far too high
  The first cut crossed over between 15 and 140 MHz with two integrations (the Miller
  node and the source capacitance) and no zero. The loop gain was cut by degenerating
  MA3 (RS3), and a zero resistor was put in series with the Miller capacitor.

1.4 Loop gain following the range
  The mirror's gain to X grows with its current, so the high range crossed over four
  times higher than the low range. MA1H, a copy of MA1 whose drain returns to VDDA
  through a diode, adds conductance at X in the high range without adding gain, and
  XSWZ shortens the zero resistor there.

1.5 Relaxation cycle at wake-up
  With a 4 pF Miller capacitor slewed by 10 and 15 uA, X overshot at wake-up, A
  collapsed to X, and through the capacitor dragged B low, which left the mirror on
  until XPB recharged it. The cycle repeated every 2.5 us. The capacitor is now 1.7 pF
  (possible once RS3 sets the loop gain), RS3 limits the mirror's current, and the weak
  diode XBCL returns B within about 0.1 us.

1.6 High range class-A current mismatch
  MA1H's current is set by its gate voltage, and a fixed PMOS source in Z did not match
  it, which gave a transfer error of 25% FS in the high range. MPH now carries MA1H's
  current and MPZH copies it into Z.

1.7 B at Y at ss_cold and +FS
  A 30 kOhm rhigh for RS3 grew to 43 kOhm at ss_cold, and with MA3's Vsg there B fell to
  Y and MA2 went into triode. RS3 is now a 26 kOhm rppd, nearly flat over temperature,
  and MA3 is wider.

1.8 Isolated p-well not usable
  An sg13_hv NMOS (w=10u, l=1u) was placed inside the kit's isolbox with a ptap1 tying
  the well to the source, from the kit's PCells by a klayout.db script outside the
  project. It passed the kit's DRC but failed the kit's LVS with a port mismatch between
  the isolbox's nBuLay terminal and the ring's net. The PCell draws the diode
  recognition layer over the ring, which keeps the ring's contacts from forming an
  ntap, and the deck does not join nBuLay to NWell, so the ring can not be connected.
  M1, MA1 and MA2 therefore keep the bulk at VSS and run in weak inversion. At ss_cold
  the sources above G and A keep 0.28 V and 0.27 V.

1.9 Offset (open)
  The mirror devices are 72 um2, because the mirror diode's pole must stay above the
  loop's crossover, and the offset sigma is 16.98 mV at ss_cold against 10 mV. This is
  the first of the recorded attempts. Larger matched devices need range-switched mirror
  segments or degeneration that keeps the mirror pole high.

1.10 Junction areas
  Every MOS device leaves as, ad, ps and pd at 0, so the kit's device subcircuits
  compute the junction areas and perimeters from w and ng. Each cell adds estimated
  wire loads on its nets as the kit's cparasitic element, to be removed once it is drawn.

2 Bias cell and level shifter
=============================

2.1 Slow bias wake-up
  Only the 10 uA reference charged the line capacitance, so VBPC took 1.03 us at
  ss_cold. A pull-down on VBP and VBPC, released by a sense device, and current-limited
  followers on VBN and VBNC now bring every line within 0.1% in 0.67 us at worst.

2.2 VBN detector near its trip point
  The first VBN boost detector drew 4 uA at ss_cold and rested at 0.1 V. Its pull-up is
  now a quarter VBP unit, set by ratio.

2.3 VBN dip after the boost
  VBNC lagged below VBN after the follower released and discharged VBN through the
  headroom resistor. VBNC got a follower of its own.

2.4 VDDD leakage of the level shifter
  The lv NMOS leaks more with longer L in this kit, 5.5 nA at ff_hot. A stack of two
  minimum devices gives 0.27 nA.

2.5 Level shifter resetting high with VDDD absent
  On a VDDA ramp, capacitance split q1 below q2 and the latch settled to Y=1. MOS
  capacitors from q1 to VDDA and q2 to VSS now set the reset state.

3 Range network
===============

3.1 Resistor value 1.4% low
  The rhigh model's 1360 Ohm/sq holds at 21 C, not 27 C. The lengths were fitted by an
  operating point at tt and 27 C.

3.2 Force gate drop
  A 10u/20u force gate dropped 50 mV at 100 uA at ss_cold, because the body effect
  leaves both devices weak near mid-rail. It is now 20u/40u, 26 mV worst.

4 Output buffer
===============

4.1 Mirror pole
  A 12u/6u mirror at 0.25 V overdrive put a pole near 20 MHz and left 27 to 36 degrees.
  A 3.6u/5u mirror at 0.6 V overdrive on a higher cascode bias replaced it.

4.2 Falling slew
  The top sources equalled one tail, so falling slew was 7.6 V/us. They now carry both
  tails, and the class-A output sink is 85 uA.

4.3 Offset
  Halved tails with pairs in strong inversion gave 2.07 mV. Tails of 10 and 5 uA with
  24u/3u and 32u/2u pairs give 1.22 mV.

4.4 Output leakage
  With the output switch on the source side of the output PMOS, X leaked 1.5 nA at
  ff_hot. The switch was moved to the drain side, 0.41 nA.

4.5 Phase margin with a 50 kOhm source
  Measured from a 1 kOhm source the margin was 57 degrees, but the bufloop bench drives Y
  from 50 kOhm and gave 30.8 degrees at ff_hot. With each pair's bulk at its common
  source, the pairs' gate capacitance fed XF back onto Y and added a pole near the
  crossover. The pair bulks now go to the rails, the output PMOS is larger and the Miller
  capacitor 1.18 pF, which gives 54.9 degrees at ff_hot. The input capacitance at Y rose
  to about 0.2 pF. Moving only the NMOS pair's bulk left 48.8 degrees at ff_hot, so the
  PMOS pair's bulk moved too.

4.6 Larger zero and larger Miller capacitor
  A longer zero resistor helped only from a 50 kOhm source and gave 3 to 5.7 dB of
  closed-loop peaking from 1 kOhm, so it was kept. A Miller capacitor of 1.35 to 1.7 pF
  dropped the slew to 8.1 to 9.6 V/us, because 15 uA slews it, so it stays at 1.18 pF
  and the output device was enlarged instead.

5 Testbenches
=============

5.1 EN shorted to its shifted copy
  SPICE names are not case-sensitive, so the top cell's internal net en was the port
  EN, and VOUT sat at 0 V. The VDDA-level copies now carry the suffix _hv.

5.2 Operating point in power-down
  Power-down leaves floating nodes, and the wake bench's operating point at ss_cold
  failed. The wake bench puts a 1 TOhm shunt on every node.

5.3 Idle currents
  A failed operating point silently becomes a transient one, so the idd, pd and offset
  benches average over the end of a transient.
