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

1.9 Offset
  The output offset is set by the mismatch of the currents that enter X against the Z
  source, and of the X-to-Z mirror. Scratch runs at ss_cold with the kit's mismatch left on
  only in one group of devices (20 seeds each) gave 16.2 mV sigma from the mirror
  (MN4, MN5), 8.6 mV from the PMOS sources XPA and XPZ, 1.5 mV from the buffer and
  0.08 mV from the replica and loop devices (M1, MA1, MA2, MA3, XPG, XPB).

  Attempt 1, the first cut: 72 um2 mirror devices in moderate inversion (gm/I near 12.6 at
  15 uA) and 120 um2 sources. 16.98 mV at ss_cold and 10.59 mV at tt (run S1).

  Attempt 2: the mirror pair became 24u/8u in strong inversion (gm/I near 6.4 at ss_cold),
  the high range's current moved to switched segments MN4H and MN5H, the sources became
  120u/4u, and the mirror diode MD became a short wide device that need not match, so that
  the large gate area does not put a slow pole on M. 6.92 mV at ss_cold (schematic,
  ``signoff sim signoff/rastia.toml offset --corner ss_cold``, 30 samples). The later
  loop changes (1.13) raised the class-A current to 16 uA at tt with 140u/4u sources and
  gave 6.78 mV on the schematic, and the further rise to 21 uA for the crossings (1.17)
  8.06 mV. The figures on the extracted conveyor are in the README.

1.10 Junction areas
  Every MOS device leaves as, ad, ps and pd at 0, so the kit's device subcircuits
  compute the junction areas and perimeters from w and ng. The drawn conveyor is
  simulated from its extracted layout, and the other cells carry estimated wire loads
  as the kit's cparasitic element.

1.11 Fingers outside the model's range
  Many devices used 20 um fingers, and the sg13_hv models are valid from 0.30 to 10 um a
  finger. Every device now keeps w/ng within that range at the same total width, and the
  drawn conveyor uses the same fingers.

1.12 Loop gain collapse at -FS in the high range
  With MA1H at eight times M1, the high range's class-A current was 90 uA at ss_cold
  instead of about 120 uA, because MA1H's drain sits about 0.6 V lower than M1's and in
  weak inversion the lost DIBL costs a fifth of the current. At -FS the mirror was left
  with 3.8 uA, MA3 nearly turned off and the loop gain at 100 kHz fell to 21 dB against
  46 dB at +FS, with 30.6 degrees at 20 pF. MA1H is now ten times M1, and the triode
  device that shunted RS3 in the high range was removed, since the larger mirror already
  raises the high range's gain.

1.13 B at Y with the fast mirror diode
  A larger MD raised the mirror pole and the margin at ff_hot, but MA3 then carried up to
  125 uA at +FS, and at ss_cold B fell to 1.658 V, on Y, which put MA2 in triode and
  opened the loop. RS3 was cut to 1.6 kOhm and MA3 widened to 160u.

1.14 Compensation between 1 pF and 20 pF
  With 20 pF the X node integrates above about 3 MHz, so the Miller zero must sit near
  3.5 MHz. With 1 pF the same zero leaves the loop gain flat near unity above it, and the
  crossover moved to 12 to 14 MHz with 45 to 47 degrees. Moving the zero up to 7 MHz gave
  70 degrees at 1 pF but 33 degrees at ff_hot with 20 pF. Because the loop is a pure
  integrator from 1 kHz, the X impedance at 100 kHz and the 20 pF crossover are tied by
  the Miller capacitor. The way out was more MA1 current, which raises both the loop
  transconductance and the open-loop conductance at X: the class-A current went from
  15 uA to 16 uA at tt (17.5 uA nominal), the Miller capacitor to 2.6 pF with the zero near
  3.3 MHz. With that step the 55 degree design target was met at tt and ss_cold but not at
  ff_hot with 20 pF (50.1 degrees extracted). The step of 1.17 met it there too.

1.15 Rail excursion at wake-up
  In power-down G and A were pulled to VSS and B to VDDA. At enable VBP arrived within
  50 ns, so XPZ drove Z to 2.9 V while the mirror was still off, and A had to climb 2.7 V.
  It stalled at X while MA1 was in triode, and the loop closed only after about 2 us, so
  VOUT stayed near the rail and settled at 3.1 us at ss_cold. G and A now rest at Y in
  power-down, where every device on them is still off, so they climb one Vgs at enable.
  The loop closes within about 0.3 us and the wake-up time at ss_cold fell to 1.36 us.
  Z still moves beyond its range while the Miller loop slews: at ss_cold it reaches about
  2.93 V for about 0.2 us and at tt 3.17 V, and then undershoots to 0.2 to 0.5 V before it
  settles (scratch wake decks from the committed circuits, I_IN = +-10 uA). Resting B at Y
  in power-down, with MA3's source opened by a switch, cut the peak at tt to 2.46 V but
  left the undershoot, so it was not adopted. VOUT floats in power-down and starts from
  wherever it was left.

1.16 Power-down levels
  The wake bench used a 1 TOhm shunt on every node to reach a power-down operating point.
  DH, the gate of MPH and MPZH, floated and is now pulled to VDDA. The buffer's fold,
  tail and mirror nodes and its mirror gate are held at a rail (section 4.7). The shunt
  was removed, and the remaining stack nodes (NX, NZ, PZ, SS, SH, SHZ) lie between two
  off devices and do not set what the wake-up starts from.

1.17 X impedance at the crossings
  With ff devices and the wcs resistors and capacitors at 85 C and 3.6 V, the X impedance
  was 113 Ohm (run of make crossings on the extracted conveyor). The loop gain at 100 kHz
  scales with 1/(CC RS3), and both passives move by about 10%, while the weak-inversion
  MA1 has its least gm when hot. The class-A current was raised again, to 21 uA at tt,
  with 180u/4u matched sources, which raises gm1 and the open-loop conductance at X
  together: 81 Ohm at that crossing and 58 to 64 Ohm at the locked corners on the
  schematic, with 58.7 degrees at ff_hot and 20 pF. MA1H went down to 7.5 times M1 so that
  the high range's class-A current, and with it the active current, stayed where it was.
  The offset on the schematic rose to 8.06 mV at ss_cold.

1.18 Recovery from overload
  Beyond full scale a class-A conveyor runs out of current. With 17.5 uA of class-A
  current, -2 FS in the 50 kOhm range turned the mirror off, X drooped and A collapsed to
  X, and from -2 FS to +FS VOUT stayed at the rail for about 2.5 us and settled at 3.35 us
  at ss_cold. With 21 uA at tt (1.17), just above twice full scale, the same case settles
  in 0.72 us (doc/crossings.rst).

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

4.7 Power-down levels
  With the bias lines at the rails, the fold, tail and mirror nodes and the mirror gate
  had no driven path, and their levels moved by up to 2.4 V between corners. The fold
  nodes are now pulled to VSS, the mirror drains and the output drain to VDDA, and the
  tails follow through the input devices on Y. The power-down current at ff_hot rose by
  about 2 nA.

5 Testbenches
=============

5.1 EN shorted to its shifted copy
  SPICE names are not case-sensitive, so the top cell's internal net en was the port
  EN, and VOUT sat at 0 V. The VDDA-level copies now carry the suffix _hv.

5.2 Operating point in power-down
  Power-down left floating nodes, and the wake bench's operating point at ss_cold failed
  without a 1 TOhm shunt on every node. Every gate node now has a defined level in the
  circuit (1.16, 4.7) and the shunt is gone.

5.3 Idle currents
  A failed operating point silently becomes a transient one, so the idd, pd and offset
  benches average over the end of a transient.

5.4 Loop bench wiring
  The loop bench rebuilt the top cell's connections by hand to break X from XS. The top
  cell and the loop bench now both instantiate rastia_core, whose XS and XF are ports.

5.5 Operating points at ss_cold and 3.6 V
  At the crossing of ss_cold with 3.6 V the operating points of the loop bench and of the
  dc bench's first point (-FS) failed in gmin and source stepping, and the transient
  operating point stopped with a timestep too small. The same deck converged or failed
  with small changes, which points at a hard starting point rather than a broken circuit:
  the points at 0 and +FS converge directly. The loop bench sets IIN and XS to VMID as a
  nodeset, and the dc bench sweeps from +FS down, so every later point starts from the
  one before.

5.6 Planted fault after the top cell moved
  When the blocks moved into rastia_core, the patch of the planted fault that swaps RANGE's
  true and complement at the bias cell no longer applied, and the sign-off reported the
  fault as an error rather than a catch. The patch was written again against the new file,
  and the inl row catches it.

5.7 Time reversal in the co-simulation
  With the drawn cells the burst bench stopped at ss_cold in the 5 kOhm range with
  "time reversal in Icarus Shim VPI": ngspice rejected a step after the controller had
  run to the clock edge at 2.075 us, as EN rose. The transient's step is now held to 1 ns,
  and every corner runs.

5.8 Power-down current of the extracted cells
  On the five extracted cells the power-down current read 5.3 to 6.8 nA at every corner,
  against 0.01 to 12 nA on the schematics, and it hardly moved with temperature. It is
  ngspice's minimum conductance across the extracted netlists' junctions, which split
  every finger into a device of its own: the tt deck reads 0.14 nA with gmin at 1e-15 S.
  The bench keeps the default gmin, so the row is judged pessimistically.

5.9 Reference held on in the level shifter bench
  The delay bench fed 10 uA into IBIAS with EN low, so the reference drove IBIAS far above
  VDDA, and the operating point failed at the crossed corner ss_cold_3v6. The reference
  now switches with EN, as the system's bias generator does, and the figures at the
  locked corners moved by 0.001 ns at most.

5.10 Kelvin fault after the range network was drawn
  Once the range network was simulated from its layout, the planted Kelvin slip, a patch
  of the schematic alone, no longer changed any simulation, and the whole-circuit run
  reported that transfer_tt did not go from pass to fail. The patch now moves the 5 kOhm
  sense gate to Z in the schematic and in the layout script alike, so LVS still matches
  and the extracted circuit carries the slip (transfer_tt 3.87 %FS at tt, run S5).

6 Layout
========

6.1 Odd finger counts in common centroid
  MN4 and MN5 have three fingers each, which one row can not hold in common centroid.
  They are cross-coupled over two rows with dummies at the ends, and XPA against XPZ
  likewise over two rows of seven-finger units.

6.2 Unused port
  RNG is a port of the conveyor that no device uses, and LVS stopped because the port had
  no label on a drawn shape. It is now a labelled Metal5 stub. RNG has since gained
  devices, and VBPC became such a port when the Z-side cascode moved to Y (9.6).

6.3 Layout fault
  Exchanging the drains of MN4 and MN5 can not be caught, since the two devices are
  identical and LVS sees the same circuit. The planted fault exchanges the drains of MD
  and MN4 instead, which LVS reports as a size mismatch.

6.4 Wire estimates in a drawn cell
  LVS refused the schematics of the drawn cells while they still held their estimated
  wire loads, because the kit's cparasitic is an ideal element. Each drawn cell's
  estimates were removed, and rastia_core carries estimated loads on the routes between
  the cells until the top cell is drawn.

6.5 Level shifter via pads
  The Via1 pad over a 0.16 um lv drain column came to 0.084 um2, under the 0.09 um2 of
  M1.d, and the two gate stubs of a driver pair sat 0.05 um apart, so their Via2 cuts
  overlapped (V2.a). The drain pads are 0.36 um wide, and both gates of a pair drop on one
  stub.

6.6 Range resistor dummies
  Dummy strips at the PCell's own 0.18 um spacing, and a dummy shorter than its neighbour,
  left the resistor's SalBlock over or beside the dummy's contact poly (Sal.e, Rhi.a, Rhi.d,
  Rhi.f, Rppd.a, Rppd.c, Rppd.e). The rhigh PCell with b=3 also ends its right contact
  poly 20 nm low (Sal.d). The dummies sit 0.3 um away, are longer than the neighbour's
  SalBlock and start where the neighbour's contact poly ends. The range network's ntap
  moved 0.4 um away from the thick-oxide marker (TGO.b), and each gate's footprint grew
  by 0.4 um for pSD.b.

6.7 Narrow fingers
  drawing.draw_mos sizes its strips as half the finger width less 0.2 um, which leaves no
  room for a via on fingers under about 0.8 um (the level shifter's lv devices and the
  bias cell's XMboostlc). Those cells draw such devices with their columns run past the
  active to strips outside it.

6.8 Bias cell height
  The two rhigh resistors upright made the bias cell 140 um tall, mostly empty. They are
  turned a quarter and placed beyond the ties of two small-device bands, which gives
  48.1 by 117.7 um.

6.9 Buffer pairs with odd and single fingers
  The NMOS pair has three fingers a side, which no single row centres, so it is ABA over
  BAB in two bands. The mirror pair had one finger each and became two fingers of 1.8 um
  at the same total width.

6.10 Operating point of the level shifter bench
  With EN low the buffer leaves VOUT floating on its 5 pF, and the delay bench's operating
  point fell back to a transient one. A 100 MOhm resistor from VOUT to VMID gives it a DC
  path and moved the delay by 0.01 ns.

7 Error and noise model
=======================

7.1 Single-pole blocks
  With one pole for the conveyor's current transfer, one for the buffer and a plain
  resistance for X, the model's 50 kOhm bandwidth was 17% off the transistors at tt. The
  simulated current transfer shows a doublet below the bandwidth and a complex pole pair
  above it, and the buffer's transfer has the same shape. The X impedance needs two
  breakpoints and the node capacitance. Both transfers are now fitted with a doublet and a
  pole pair.

7.2 Fit band
  Fitted from 1 kHz to 20 MHz in the 50 kOhm range, the current transfer followed the
  high-frequency pair and missed the doublet near the bandwidth. The fit band now ends at
  about four times each range's bandwidth (10 MHz and 100 MHz).

7.3 Z held at VMID
  The first conveyor runs held Z at VMID, so they missed the current that the Z output
  conductance takes as Z swings with the range resistor. The model's nonlinearity was
  0.001 %FS against 0.017 %FS on the transistors. The conveyor is now also swept with Z at
  VMID +-0.5 V, and the Z conductance is fitted as a function of the input current, since
  it grows with the current.

7.4 Block levels at ss_cold
  At ss_cold the range resistor is 72.7 kOhm and the sense node swings +-0.73 V, not
  +-0.5 V. The AC points of the blocks are therefore taken at the levels that the range
  network's own run gives at -FS, 0 and +FS, not at the nominal ones.

7.5 Wake-up constant with Z held
  Run with Z held by a source, the conveyor settled in 0.84 us at ss_cold against 1.31 us
  for the whole circuit, because the range network's charge and the current's polarity
  were missing. The wake-up run now loads Z with the range network and is made at +FS and
  -FS, and the slower one is used (1.26 us against 1.31 us).

7.6 5 kOhm bandwidth at -FS
  At ss_cold the model's 5 kOhm bandwidth at -FS is 13.9% above the transistors. Composing
  the blocks' own simulated responses, with no fit at all, gives 17.7 MHz against 15.6 MHz,
  so the error lies in splitting the circuit into blocks at this large current and not in
  the fits. The 50 kOhm row is within 1.5% there. The 5 kOhm error is printed
  (bw_error_5k_pct) and gates nothing.

7.7 Vectors across plots
  Vectors made with let inside a foreach loop were gone in the next plot, so the block
  decks lost their sweep levels after the first analysis. The levels are .csparam values.

7.8 EN in the static block decks
  The static block decks first took EN from the wake decks' PWL source with the enable
  time at zero, which is 0 V at the operating point, so the blocks sat in power-down. They
  now hold EN at VDDD with a DC source.

7.9 Model fault
  The first model fault made rhigh ten times wider, which adds only 0.63 pF to the range
  node and moved the 50 kOhm bandwidth from 2.72 to 1.87 MHz, still inside the 1 MHz row.
  The planted fault now joins the 5 kOhm sense gate to Z, ahead of the force gate, so the
  force gate's drop enters the gain and the transfer_tt row fails.

8 Controller
============

8.1 Done during set-up
  The controller spent one cycle in SETUP, latching the range before EN rises, and ignored
  done there, so a done in that cycle left EN high for a whole burst. A done in SETUP now
  returns to IDLE. The self-checking testbench found it.

8.2 Core too small for the power ring
  A core of 100 um snapped inward to the rows below 100 um, which the platform's power
  ring does not accept. The core is 105 um and snaps to 104.6 um by 102.1 um.

9 Supply rejection
==================

A ripple on VDDA with EN high and zero input reached VOUT at -16.2 dB at 100 kHz and
+3.0 dB at 1 MHz in the 50 kOhm range at tt, and at -12.1 dB and +6.5 dB at ss_cold, while
the 5 kOhm range stayed below -45 dB at 100 kHz. Fed one cell at a time, the bias cell's
supply and the conveyor's each gave a gain near one at 1 MHz, and they cancelled only at
low frequency, where VBP follows VDDA. The bias lines were found to follow VDDA well (VBP
within -42 dB of VDDA at 1 MHz at tt), so the ripple came in through nodes of the conveyor
and the buffer. Each step below was run with the psrr bench through `signoff sim` at tt,
ss_cold and ff_hot, on the schematics (`--schematic`) for 9.1 to 9.4 and on the five
extracted cells for 9.5 and 9.6. The figures are those of the 50 kOhm range, given as
1 kHz, 100 kHz and 1 MHz in dB.

9.1 MA1H left on in the low range
  MA1H's gate stayed on G in the low range, while its drain DH floated low with the gates of
  MPH and MPZH on it. Their channels and wells couple VDDA onto DH, and MA1H carried that
  current into X as if it were light. MA1H's gate is now switched from G and grounded in
  the low range, and DH is parked at VDDA. The range read -44.9, -22.8 and -3.7 at tt and
  -31.7, -18.1 and +0.2 at ss_cold.

9.2 Miller capacitor referred to VDDA
  B follows VDDA, because MA3's source does, so the Miller branch XCC with RZ1 and RZ2
  drives a ripple current into A, and in the low range the loop conveys it to Z like an
  input current. A copy of the branch from B into NZ, the source of the Z-side cascode,
  takes the same current out of Z without loading the range node. A copy left on in the
  high range, where MA1H carries X, raised that range from -35.6 to -21.0 dB at 1 MHz at
  tt, so it is grounded there. The range read -45.0, -37.8 and -20.8 at tt, -31.7, -31.1
  and -24.0 at ss_cold, and -55.3, -39.5 and -21.1 at ff_hot.

9.3 Cascode on XPA
  At ss_cold G and A sit at 2.73 V under a 3.0 V supply, so XPA and XPG have 0.27 V across
  them and work near triode, where their current follows VDDA (0.40 uA/V through XPA
  against 0.02 uA/V through the cascoded XPZ). A cascode on XPA, biased from VBPC like the
  Z side's, gave -77.0 dB at 1 kHz at tt but left ss_cold at -31.1 dB, since the stack has
  no room there, and it cost 1 MHz margin (-19.9 dB at tt, -16.8 dB at ss_cold). It was
  removed.

9.4 Buffer's Miller capacitor
  The buffer's output gate G follows VDDA, so its Miller capacitor draws a ripple current
  from G that the input pairs must make up, about -44 dB at 100 kHz in the buffer alone
  with a 50 kOhm source. FL follows VDDA too, and a copy of the Miller branch from FL to
  VSS draws the same current from the mirror's input, so the mirror sinks that much less
  from G. The range read -45.0, -43.9 and -19.9 at tt and -55.2, -49.0 and -22.1 at
  ff_hot. The buffer's phase margin became 54.2 deg at ff_hot and the 5 kOhm bandwidth
  13.8 MHz at ss_cold (from 15.5 MHz). In the 5 kOhm range the conveyor's own ripple,
  which the buffer's had partly cancelled, now shows at about -25 dB at 1 MHz.

9.5 Remainder at 1 MHz on the drawn cells
  On the extracted cells the 1 MHz figure fell to -19.2 dB at tt and -18.2 dB at ss_cold.
  Copies of XCC between 39 and 44 um a side all read worse, because the X side's remainder
  at 1 MHz no longer has the copy's phase. A 0.2 pF capacitor from VDDA into NZ returns
  it, and the 1 MHz figure became -23.4 dB at tt, -29.6 dB at ss_cold and -24.2 dB at
  ff_hot. The copy of XCC stays at 41 um a side (2.5 pF), the best of the sizes tried.

9.6 Z-side source against the X side at ss_cold
  With the sources balanced at high frequency, ss_cold still read -31.7 dB at 1 kHz and
  -31.8 dB at 100 kHz, set by XPA near triode against the saturated XPZ (9.3). The Z-side
  cascode's gate was moved from VBPC to Y and narrowed to 20 um, so that its Vsg is close
  to M1's Vgs and PZ rests 20 mV above A at ss_cold. XPZ then follows VDDA as XPA does.
  The range read -69.5, -43.6 and -23.3 at tt, -45.7, -40.2 and -26.7 at ss_cold, and
  -68.9, -46.7 and -24.2 at ff_hot, which meets every psrr row. The width was chosen in a
  deck of the whole circuit on the schematics at ss_cold. A 10 um cascode put PZ too high
  and XPZ deep into triode (-23.3 dB at 1 kHz), 10 um at 2 um length read +7.8 dB, and 16
  to 40 um read -77 to -39 dB at 1 kHz and -39 to -36 dB at 100 kHz. 20 um was kept for its
  distance from the 10 um edge.

10 Third range
==============

The 500 kOhm range runs the conveyor at a class-A current of a few microamperes from its
own bias line VBPL, with its own mirror pair MN4L and MN5L, its own fast diode MDL and a
catch clamp on X. The steps below were run at tt on the schematics, with the zin, loop
and psrr benches at rng = 2 through `signoff sim` and with copies of their decks edited
one device at a time. Phase margins are given for 20 pF and 1 pF sources, each as the
worse of -FS and +FS, and X impedances at 100 kHz as the worse of the two.

10.1 X pole under the crossover
  At 2 uA MA1's gm is near 60 uS, so the X node of a 20 pF source has its pole near
  0.5 MHz, below the loop's crossover at 0.65 MHz. The first cut read 22.0 deg at 20 pF,
  found no operating point at 1 pF, read 1302 Ohm at X and had a supply gain of +15.7 dB
  at 1 MHz from the loop's peaking. A third segment of the zero resistor, XRZ3, switched
  in by RNG1, brings the Miller zero down near the X pole. With 45 kOhm it read 48.8 and
  19.6 deg and 1286 Ohm, and with 85 kOhm 45.7 and 38.2 deg and 1265 Ohm.

10.2 Mirror pole
  With the zero in place the loop gain flattens above it and crosses near 6 MHz for a
  1 pF source, where the M node of the 500 kOhm range (MDL at 10 uA against the gates of
  MN4L and MN5L) adds its lag. MDL at 10u/4u read 58.9 and 47.7 deg, every case met, but
  X read 1593 Ohm because MA3's degeneration takes a larger share at twice the current.

10.3 X impedance
  The X impedance of this loop goes as the Miller capacitor over the product of MA1's gm
  and the mirror's transconductance, both set by the class-A current, which at -FS falls
  to half. A class-A current of 3 uA (XPGL, XPAL and XPZL at 15u/10u) read 749 Ohm but
  32.5 deg at 1 pF, and 2.5 uA read 1024 Ohm. With 3 uA, XRZ3 of 34 kOhm and MDL at
  15u/4u the loop read 66.1 deg at 20 pF, 92.4 deg at 1 pF and 925 Ohm, which meets both
  rows at tt. On the five extracted cells X then read 1015 Ohm at tt and 1107 Ohm at
  ff_hot, and the offset sigma, 5.34 mV at 2 uA at tt, read 7.01 mV at tt and 11.26 mV at
  ss_cold at 3 uA (30 samples, schematics).

10.4 Degeneration and source area
  MA3 carries about 45 uA in the 500 kOhm range, where RS3 cuts its transconductance by
  about 2.6. A second rppd of 1.6 kOhm switched in parallel with RS3 in that range alone
  brought X at ff_hot from 1093 to 872 Ohm on the schematics, with 49.2 deg at 20 pF at
  ff_hot and 64.1 deg at 1 pF at tt. On the five extracted cells, though, the 1 pF loop
  at ss_cold read 14.0 deg, where MA1's gm is highest and the gain flattens above the zero
  at about 4 dB out to the mirror's poles near 8 MHz. A parallel rppd of 3.2 kOhm read
  937 Ohm and 29.3 deg, and 4.8 kOhm 972 Ohm and 37.4 deg (ff_hot and ss_cold, edited
  extracted decks). No value meets both rows, and the loop's margin was put first: the
  parallel resistor was removed, and zin_500k stays open with the figure of 10.3.
  Sources XPGL, XPAL and XPZL of four times the area at the same W/L, each a stack of two
  30u/10u devices, brought the offset sigma at ss_cold from 11.26 to 8.90 mV on the
  schematics, so the sources set about half of it. They are kept.

10.5 Supply rejection
  In the 500 kOhm range a ripple current of a few tens of nanoamperes per volt into Z
  shows at VOUT, and the first cut read -58.0, -19.4 and +15.7 dB (1 kHz, 100 kHz,
  1 MHz). Grounding the Miller copy read worse, and removing XCV, the off XPA, XPZ and XPG
  or making XCR equal to XCC each gave no gain on the first cut. With the zero of 10.1
  the figures became -58.0, -22.4 and -2.6 dB. XCV, which returns the 50 kOhm range's
  remainder into NZ, only adds to Z here, and switching it out with XSWV read -57.0,
  -37.8 and -10.5 dB on the design of 10.3. A copy of XRZ3 in the Miller copy read -27.0
  and +2.9 dB, a capacitor from VDDA into NX of 0.2 to 0.5 pF read -25.7 to -16.7 dB at
  100 kHz, and removing MPZH's drain from Z (as a test only) read -30.6 dB, so neither the
  copy nor the X side can cancel the Z side here. At 1 MHz the Z node is a capacitive
  divider between its capacitance to VDDA and its capacitance to ground, because the
  range resistor is 500 kOhm. The rows psrr_100k and psrr_1m stay open in the 500 kOhm
  range with these figures.

10.6 Catch clamp and the step out of overload
  The clamp XCATCH is an NMOS follower from Y, so it conducts about one threshold below
  VMID, not 0.3 V below as first planned. X then stays far from any junction's forward
  bias, which is the clamp's purpose, but a step to a lower range starts from a deeper
  overload. In the step from 500 to 50 kOhm at full scale of the new range with 20 pF,
  VOUT held at its limit for about 2.5 us while MA1 recharged X with the class-A current
  less the light, and the step took 3.115 us against the 3 us of the rerange row. A clamp
  gated from a level above Y would catch X higher, but its current at X = Y enters the
  signal, and in the 500 kOhm range a few nanoamperes are already an offset of the order
  of the limit. XCATCH was widened instead, so that it carries the excess light at a
  smaller Vgs: 40u/1u read 3.071 us, 80u/1u 2.957 us and 80u/0.5u 2.865 us, which is kept.

10.7 Operating points of the 500 kOhm range
  Some mismatch samples and the +FS points of the zin and loop benches found no operating
  point in the 500 kOhm range, with a singular matrix on a node of the 500 kOhm chain or
  of the buffer. IIN and the range network's head now start at VMID by nodeset in the
  fixture, the loop bench does the same for both sides of its probe, and the whole
  circuit's configurations set rshunt to 1e12, 1 pS from every node to ground. That is
  1.65 pA at X against the 100 pA dark current, and a few picoamperes a node in the
  power-down current, which the pd bench reads with it. The whole circuit's AC deck at
  ss_cold in the 50 kOhm range, which the model bench runs too, found no operating point
  on the schematics before rshunt was set, and converges with it.

10.8 Rows left open
  On the five extracted cells (`signoff sim` at tt, ss_cold and ff_hot) the 500 kOhm
  range read 1095 Ohm at X at ff_hot, a wake-up of 10.2 us at ss_cold and 7.1 us at tt
  against 8 us, and supply rejection of -20.6 dB at 1 kHz and -16.0 dB at 100 kHz at
  ss_cold and +1.3 dB at 1 MHz at ff_hot (run S6). The wake-up and the 1 kHz figure were
  repaired later (10.13 and 10.14). The X impedance and the 100 kHz and 1 MHz figures stay
  open in signoff/pending with the figures of run S7.

10.9 Auto-ranging at ss_cold
  The autorange bench with thresholds of 558 and 40 codes stepped 0.5 uA from 5 kOhm
  only into 50 kOhm at ss_cold (run S6). The 50 kOhm range reads 72.6 kOhm there, so
  the sample lay 44 codes from mid-scale, outside the under-range threshold. An
  under-range threshold of 46 codes or more takes the step, and the ratio rule then
  needs an over-range threshold above 46 times 13.4, 616 codes, which is about the
  nominal full scale (620 codes). Case 1 at ss_cold was run with `signoff sim` on the
  extracted cells for each pair below.

  1. 558 and 46 codes (ratio 12.1): two steps, error 0.0002 %FS. The pair breaks the
     ratio rule.
  2. 640 and 46 codes (ratio 13.9, as 14.0 before): two steps, error 0.0002 %FS.

  The second pair is kept. The step decision only needs an overloaded range to read
  beyond the over-range threshold, and 640 codes (0.52 V) stays well inside the output
  swing. A sample up to 0.52 V from mid-scale now stays in its range. That is 1.03 times
  full scale at nominal resistors, and 1.57 times the 500 kOhm range's full scale at
  ff_hot, where the range reads 328 kOhm.

10.10 Model of the 500 kOhm range
  The model fits the 500 kOhm range from its own block runs at rng = 2, with a fit band of
  1 kHz to 4 MHz. On the schematics at tt it read 1.053 MHz against 1.047 MHz on the
  transistors. On the five extracted cells in run S6 it read 0.546, 0.403 and 1.029 MHz
  against 0.494, 0.302 and 0.961 MHz at tt, ss_cold and ff_hot. The 50 kOhm figure of
  model_bw stayed within 4.81 %. The 500 kOhm difference is not yet traced and stands in
  signoff/pending.

10.11 Smaller failures of the third range
  The first cut of the enlarged sources and of MDL had single fingers 15 um wide, beyond
  the 10 um a finger for which the kit's sg13_hv models are valid. They are drawn as two
  fingers of 7.5 um, and the stacked sources as three of 10 um. In the autorange bench,
  50 uA of light present in the operating point gave no operating point at ss_cold, so the
  light is ramped in while EN is still low. The planted fault range_swap_at_bias no longer
  applied once the bias cell decoded the range pins itself; it now takes RANGE inverted at
  the bias cell and is caught by inl (178 %FS at ss_cold, run S6).


10.12 Operating point of the bias cell at the cold crossings
  The drawn cells' stage of run X3 found no operating point for the bias cell's bench at
  ss_cold_3v6 in both ranges and at ss_cold_bcs in the 50 kOhm range: gmin and source
  stepping failed and the transient stopped with the level shifter's nodes undefined.
  The bias cell's configurations now set rshunt to 1e12, as the whole circuit's do
  (10.7). A copy of the failing deck with it read a settling time of 0.515 us.

10.13 Wake-up of the 500 kOhm range
  The wake bench at ss_cold and +1 uA was rerun from run S6's decks with more nodes
  written. VBPL fell from VDDA at 0.47 V/us and reached its level 3 us after EN, because
  the diode's 2 uA slews the 4 pF or so of the six stacked sources' gates. The range's class-A
  sources stayed off until then, so the photodiode's 10 pF charged by 0.2 V and the loop
  started far from its operating point. VOUT went up to 2.9 V and down to 0.2 V. Then
  the Miller copy on NZ, which the triode cascode had pulled down with Z, recovered
  through 500 kOhm for another 4 us. Each attempt below was an edited copy of the
  extracted wake decks at tt, ss_cold and ff_hot and at +-1 uA. The figure given is the
  time to 1% of full scale at ss_cold, the worst corner.

  1. The VBPL diode branch at five times its current (10 uA): 7.25 us (tt 4.75 us).
  2. Attempt 1 with the Miller copy's switch XSWR off in the 500 kOhm range: 5.80 us at
     +1 uA, but 8.01 us at -1 uA (tt 7.33 us). The copy stays.
  3. Attempt 1 with the sources at four times their W/L (10.14): 6.39 us at a quarter of
     their area and 6.98 us at the same area (tt 4.52 us).

  The bias cell's VBPL branch now carries 10 uA. XMpl is 100u/5u, ten fingers of the
  sources' density, and XMplc, XMplsw and XMpls are five times as wide. The cell grew from
  49.0 x 133.3 um to 50.3 x 157.1 um, and the range draws 8 uA more.

10.14 Supply rejection of the 500 kOhm range at 1 kHz
  The psrr decks of run S6 were rerun with the operating point and the 1 kHz response of
  each node of the range's sources written. At ss_cold A sits at 2.714 V under 3.0 V. The
  XPAL stack, at W/L 1.5 and 3 uA, has 0.286 V across it and works in triode. The XPZL
  stack has 0.364 V, because XPZC's Vsg at 3 uA is smaller than MA2's Vgs. PZ also follows
  VDDA by 0.30 V/V through the body effect of XPZC, whose well is on VDDA. The two stacks'
  currents therefore follow VDDA by different amounts, and Z moved 0.094 V/V (-20.6 dB),
  against 0.0008 V/V at tt. Each attempt below was an edited copy of the extracted psrr
  decks. Figures are in dB at 1 kHz and 100 kHz at ss_cold.

  1. A cascode of its own for XPZL, gate on Y, so that PZ sits nearer A: 2, 3 and 40 um
     wide read +1.8, -9.9 and -20.4 at 1 kHz. Moving PZ doesn't cancel currents in triode.
  2. Sources and diode at two and four times the W/L at a half and a quarter of the
     length, with the same width: -36.9 and -37.7 at 1 kHz, and -21.7 and -21.8 at 100 kHz.
  3. Four times the W/L with a cascode of its own whose body is on its source, so that PZ
     no longer follows VDDA: 3 um read -41.7 at 1 kHz, and 6 um read -38.8. At tt, 100 kHz
     fell from -38.7 to -29.0 dB, and the cascode needs a well of its own.
  4. Four times the W/L at the same area, each device 60u/5u in six fingers and the diode
     100u/5u: -41.6 and -22.3 at ss_cold, -61.1 and -38.2 at tt, and -72.2 and -33.8 at
     ff_hot. The 1 MHz figure stayed at -2.0, -10.6 and +1.2 dB.

  The fourth is kept, because it needs no new device and leaves the drawn footprint as
  it was. On 30 mismatch samples on the extracted cells, the offset sigma of the range
  read 5.22 mV at tt and 8.18 mV at ss_cold. Before, it read 4.72 mV at tt (run S6) and
  7.42 mV at ss_cold. The drawn change read 4.62 mV at tt in run S7, so the edited decks
  were not exact.

10.15 The step from 500 to 50 kOhm after the repairs
  Run S7, the whole sign-off after 10.13 and 10.14, read 3.001 us for the step from 500
  to 50 kOhm at full scale of the new range with 20 pF at ss_cold, against the 3 us of
  the rerange row (2.99 us in run S6). X, caught about one threshold below VMID, then
  recharged at 0.44 V/us for 1.9 us before the loop closed. Each attempt below was an
  edited copy of the extracted deck.

  1. XMploff at 4u/0.5u, so VBPL leaves the sources sooner: 3.001 us.
  2. XCATCH at twice and three times its width: 2.965 and 2.945 us.
  3. XCATCH at twice its width and XCATS at twice its width: 2.965 us.

  XCATCH is now 160u/0.5u in sixteen fingers, in the same band of the drawn conveyor.
  Run S7 also read 0.619 % for the stretch row ratio_500k_spread (0.499 % in run S6), while
  offset_500k read 4.62 mV (4.72 mV in run S6), so the range's offset alone does not
  explain it. Run S8, with the wider clamp, read 0.544 % and 6.07 mV. Its cause is not
  traced, no attempt on it is recorded yet, and it stands in signoff/pending.

10.16 Power-down with VDDD absent at ss_cold
  The model bench's power-down deck at ss_cold read 6.45 nA with VDDD on and 486 uA with
  VDDD absent in run S7 (6.05 nA in run S6). A copy of the deck with the nodes written
  found the three level shifters with their outputs at 2.3 V, so the circuit stood on in
  the 500 kOhm range. With VDDD absent the latch's set state is held only by leakage, and
  the operating point settles there; the MOS capacitors that reset it act on a VDDA ramp,
  which the deck does not apply. Run S8, after the catch clamp was widened, read 6.44 nA
  there with VDDD absent, so the operating point found depends on small changes. The row
  idd_pd is judged at ff_hot and is met. A defined power-down level for every node stands
  in signoff/pending.

11 Supply rejection under mismatch, offset and power-down levels
================================================================

The rows psrr_1k_mc and psrr_100k_mc judge the supply rejection on ten fixed-seed mismatch
samples at ss_cold in every range. Each design step below was first run as an edited copy
of the extracted psrr decks at the three corners, then drawn and run with `signoff sim` on
the five extracted cells (run P1). Figures are in dB at 1 kHz, 100 kHz and 1 MHz.

11.1 100 kHz in the 50 kOhm range at ss_cold
  Run S8 read -41.2 dB at 100 kHz at ss_cold, and ten mismatch samples read -41.6 to
  -41.0 dB, so the 2 dB margin was not there. The 1 kHz response of each node showed two
  parts. Below 10 kHz Z moved 4.9 mV/V in phase with VDDA. XPA, with 0.27 V across it,
  has 0.35 uS of output conductance at ss_cold, and XPZ has 0.41 uS, but PZ follows VDDA by
  0.30 V/V through the body effect of XPZC while A stays put, so the two currents follow
  VDDA by 345 and 285 nA/V. Near 100 kHz a quadrature part of 10.9 mV/V came from the copy
  of the Miller branch (9.2), which no longer matched XCC at ss_cold. A copy of 40 um a
  side read -46.1 dB at 100 kHz at ss_cold and -53.8 dB at tt, where 41 um read -41.2 and
  -44.7. It cost the 500 kOhm range 3 dB at 100 kHz (-19.3 against -22.4), because that
  range balanced at 41 um. XCRL, a 10 um capacitor switched onto NR only in the 500 kOhm
  range, restores it (8 and 9 um read -22.0 and -22.5 at ss_cold). Moving XPZC's body onto
  PZ, the other cure of the in-phase part, read -40.7 dB at 1 kHz at ss_cold, because the
  body effect had been cancelling part of XPA's share.

11.2 1 kHz in the 500 kOhm range at ss_cold
  The range read -41.7 dB at ss_cold in run S8. Its sources work with 0.29 V across them
  (10.14). A narrower XPZC (7 um) read -42.2 dB there but moved XPZ nearer triode in the 50
  kOhm range, which costs offset. Stacks at W/L 8.1 (81u/5u in six fingers each) with the
  VBPL diode at W/L 27 (135u/5u) keep the 3 uA and lower the sources' saturation voltage.
  They read -42.5 dB at ss_cold, with the zin, loop and wake figures of the range
  unchanged in the edited decks (1081 Ohm at ff_hot, 63.0 deg at ss_cold with 1 pF). The
  conveyor grew by 7 um in height, and so did the bias cell.

  Run P1, with 11.1 and 11.2 drawn, read:

  ========== ======================== ======================== ========================
  Range      tt                       ss_cold                  ff_hot
  ========== ======================== ======================== ========================
  50 kOhm    -70.1, -53.6, -26.1      -46.3, -46.3, -34.3      -68.8, -53.8, -26.0
  5 kOhm     -50.4, -45.5, -26.2      -51.2, -44.1, -24.6      -49.8, -46.7, -28.0
  500 kOhm   -61.3, -56.1, -10.0      -42.5, -22.9, -1.9       -72.7, -34.0, +1.1
  ========== ======================== ======================== ========================

  On ten mismatch samples at ss_cold the worst sample read -45.4 and -45.5 dB at 1 kHz and
  100 kHz in the 50 kOhm range, -48.7 and -43.8 dB in the 5 kOhm range, and -42.2 dB at
  1 kHz in the 500 kOhm range. The 500 kOhm range's 100 kHz and 1 MHz figures stay as in
  10.5, and psrr_100k_mc misses there for the same cause.

11.3 Offset margin
  offset_sigma read 7.81 mV at ss_cold in run S8, and 8.13 mV with seed 7 on the circuit
  before it. The share of XPZC's threshold mismatch, which XPZ near triode turns into a
  current, was tested on ten samples at ss_cold with XPZC at four times its area (40u/2u).
  Every sample moved by about -0.4 mV and the spread did not change (6.32 mV sigma over
  the ten samples before and after), so XPZC is not the main term of the spread, and the
  change was not kept.

  With the repairs of 11.1 and 11.2 drawn, run S9 (the project's seed) read offset_sigma
  4.53, 7.06 and 2.87 mV at tt, ss_cold and ff_hot and offset_500k 6.50 mV at tt. Run O7
  (seed 7, ``signoff sim signoff/rastia.toml offset --seed 7``, on the circuits of 11.1 and
  11.2 before the power-down holds of 11.5 were added) read 6.00, 8.95 and 4.12 mV and
  5.27 mV. One sample of seed 7 reads -17.0, -24.1 and -11.6 mV at the three corners and
  sets much of that spread. The margin of 6.17 mV that seed 7 read before the repair of 9.6
  is not restored, and the cause of the spread at ss_cold is not traced further.

11.4 Capacitor strap
  XCR at 40 um left a 0.07 um gap between the TopMetal1 strap of its top plate and the
  PCell's plate, whose inset grows at some sizes, so LVS found NR open and DRC a notch.
  The strap now reaches 1.6 um over the plate in every cell.

11.5 Power-down levels
  With EN low an earlier circuit found a false operating point at ss_cold in the 5 kOhm
  range with 100 uA drawn out of IIN (Z at -26 V, NZ at -54 V) and its transient stopped.
  Several nodes reached a rail only through off devices. The bench benches/pd_levels.sp
  (make pd_levels) lists the inner nodes of every cell, starts them once from an operating
  point with every node at VDDA and every shifter set, and twice from transients released
  from VDDA and from VSS, and prints the largest spread of a node's level. It read 2246 to
  3285 mV with VDDD present at every corner and range. Small long-channel switches now hold
  each such node while EN is low: the class-A stack nodes PGL, PAL and PZL at VDDA, PZ and
  CD at Y, NX, NZ, the 500 kOhm stack nodes, SD, SDL and SS at VSS in the conveyor, nref,
  nsink, npl and npls at VSS and pref at VDDA in the bias cell, and NO at VSS in the
  buffer. SH and SHZ (at VDDA outside the 5 kOhm range), NZV (at VSS in the 500 kOhm
  range) and the decoder's nd5 and nd50 float in operation too, and are held by their
  range selects. With VDDD present the spread fell under 0.001 mV at every corner and
  range.

  With VDDD absent both inputs of a level shifter are low, and a latch left set was held
  only by leakage (10.16). A path of two diode-connected PMOS and a switch on A now lifts
  q1 whenever A is low, so the reset state is the only stable one. It draws under 4 nA at
  ff_hot in a shifter whose input is high. The range network's and the conveyor's own
  benches then found no operating point at ss_cold, because the path's inner nodes carry
  only fA there, and their configurations now set rshunt as the whole circuit's do.

  Run L1 (make pd_levels on the drawn cells at the locked corners) read under 0.001 mV
  in every range with VDDD present, and under 0.001 mV at ff_hot with VDDD absent. With
  VDDD absent at tt and ss_cold the only node over 10 mV is the input inverter's output AB
  in each shifter, whose own supply is then at 0 V: it lies between -0.11 and +0.07 V at
  tt (183 mV) and between -0.28 and +0.20 V at ss_cold (481 mV), under the threshold of
  the latch device that it drives. Every latch node stayed within 10 mV.

  Run S9 read 6.76 nA of power-down current at ss_cold in the model bench's deck, the
  worse of VDDD on and VDDD absent, where run S7 had read 486 uA.

11.6 Sign-off time
  Run S8 took 4761 s. The model bench ran its decks one after another, 1667 s at ss_cold,
  and the wake bench's transients ran at the simulator's own step. The model bench now
  runs four decks at a time and its conveyor wake deck stops at 3 us, where both
  polarities have settled to 1e-5 of full scale. A 4 ns ceiling on that deck's step was
  tried first and moved the fitted dead time of the low side by 0.5 %, so the shorter stop
  was kept instead, which leaves the fits within 1e-6. The wake bench keeps its step under 4 ns,
  which halved a run at ss_cold and left t_wake at 0.967 us. The ratio's 30 mismatch
  samples and the power-down levels are records outside CI (make spread, make pd_levels).
  The model bench is listed first in signoff/rastia.toml, but the sign-off tool starts
  the benches in the order of their rows, and the model's row stands late in the locked
  file, so it started 843 s into run S9.

  Run S9 took 4272 s in all: 3895 s in the whole circuit's spec stage and 133 s in its
  faults, and 44, 61, 52, 30 and 25 s for the bias, buffer, conveyor, level shifter and
  range network configurations. The model bench took 801 s at ss_cold, against 215 s for
  the longest ac run there. The times of every run of the whole circuit add up to about
  9.8 hours, measured while eight or more runs shared the 8 cores, so the stage is bound
  by the cores and not by one long run. The longest single runs are the auto-ranging
  co-simulations (795 s), which the tool starts last, and the startup runs (537 s at
  ff_hot). The 30-minute aim is not reached. ``make sim``, every bench at tt in one call
  on 8 cores, took 1839 s in the clone of run S9.

