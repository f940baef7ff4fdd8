* ==============================================================================
* rastia_ccii.spice  Super-transistor CCII input conveyor
* ==============================================================================
.subckt rastia_ccii VDDA VSS Y X XS Z EN ENB RNG RNGB RNG1 RNG1B VBP VBPH VBPC VBPX VBPL

* ---------------------------------------------------------------- replica and super transistor
* The kit's LVS can not connect an isolbox ring, so M1, MA1 and MA2 keep
* their bulk at VSS and run in weak inversion to hold down the body effect.
* The replica still cancels the Y-to-X shift because X stays at Y.
* MA1 carries more than the low range's full scale, and MA1 with MA1H more
* than the high range's, so a collapsed A node can not hold X low. MA2 is
* referred to Y, not X, so that a railed A node still turns the mirror on.
XM1      G      G      Y      VSS    sg13_hv_nmos w=160u l=1u  ng=16   $ replica of MA1, weak inversion at 21 uA
XMA1     A      G      XS     VSS    sg13_hv_nmos w=160u l=1u  ng=16   $ common gate sensing X, same as M1
XMA2     B      A      Y      VSS    sg13_hv_nmos w=160u l=1u  ng=16   $ weak inversion, Vds of MA1 near Vgs of M1
XMA3     M      B      S3     VDDA   sg13_hv_pmos w=160u l=0.5u ng=16  $ wide, so B stays above Y at ss_cold and +FS

* RS3 degenerates MA3 and limits the current that it can pour into M.
XRS3     S3     VDDA   VSS           rppd w=1u l=6u                    $ 1.6 kOhm, leaves B 0.1 V above Y at ss_cold and +FS

* In the high range MA1H adds conductance at X but no gain, so the X pole
* moves up with the loop gain. It carries the high range's class-A current,
* and MPZH copies that current into Z. Its drain sits about 0.6 V lower than
* M1's, and in weak inversion the lost DIBL costs a fifth of its current at
* ss_cold, which leaves too little for the mirror at -FS unless it is sized
* for it.
XMA1H    DH     GH     X      VSS    sg13_hv_nmos w=1200u l=1u ng=120  $ 7.5 times M1, 150 uA at tt
XMPH     DH     DH     SH     VDDA   sg13_hv_pmos w=460u l=2u  ng=46   $ diode, keeps DH low impedance
XSWH     SH     RNGB   VDDA   VDDA   sg13_hv_pmos w=80u  l=0.5u ng=8   $ range switch, under 50 mV at 120 uA
XMPZH    Z      DH     SHZ    VDDA   sg13_hv_pmos w=460u l=2u  ng=46   $ copy of MPH into Z
XSWHZ    SHZ    RNGB   VDDA   VDDA   sg13_hv_pmos w=80u  l=0.5u ng=8   $ matches XSWH

* In the low range MA1H's gate is grounded and DH parked at VDDA. A gate left
* on G let DH float low, and MA1H then carried the ripple that DH's gates
* pick up from VDDA into X.
XTGGN    G      RNG    GH     VSS    sg13_hv_nmos w=4u   l=0.45u       $ gate switch
XTGGP    G      RNGB   GH     VDDA   sg13_hv_pmos w=8u   l=0.4u        $ gate switch
XOFFGH   GH     RNGB   VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ holds MA1H off in the low range
XOFFDH   DH     RNG    VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ parks DH at VDDA in the low range

XPG      G      VBPX   VDDA   VDDA   sg13_hv_pmos w=180u l=4u  ng=18   $ 21 uA at tt, no cascode for headroom
XPA      A      VBPX   VDDA   VDDA   sg13_hv_pmos w=180u l=4u  ng=18   $ 720 um2 for matching against XPZ
XPB      B      VBP    VDDA   VDDA   sg13_hv_pmos w=40u  l=2u  ng=4    $ 10 uA, gm of MA2 sets the second pole

* A collapse of A, when X falls below Y, drags B down through the Miller
* capacitor and leaves MA3 on while XPB alone recharges it. XBCL returns B
* within about 0.1 us and carries under 1 uA in operation.
XBCL     B      B      VDDA   VDDA   sg13_hv_pmos w=4u   l=1u          $ a sixtieth of MA3's W/L

* ---------------------------------------------------------------- 500 kOhm class-A sources
* In the 500 kOhm range VBPX turns XPG, XPA and XPZ off and these carry
* about 3 uA. At 2 uA MA1's gm left X above 1 kOhm at 100 kHz. A stack has a
* W/L of 8.1, so it stays out of triode with the 0.29 V that A leaves it at
* ss_cold; at a W/L of 1.5 its current followed VDDA, and at 6 the supply
* rejection at 1 kHz kept under 2 dB of margin there. XPAL against XPZL set
* much of the range's offset, so they are large.
XPGL     G      VBPL   PGL    VDDA   sg13_hv_pmos w=81u  l=5u  ng=6    $ replica branch at the same density
XPGL2    PGL    VBPL   VDDA   VDDA   sg13_hv_pmos w=81u  l=5u  ng=6
XPAL     A      VBPL   PAL    VDDA   sg13_hv_pmos w=81u  l=5u  ng=6    $ 810 um2 with XPAL2, matched to XPZL
XPAL2    PAL    VBPL   VDDA   VDDA   sg13_hv_pmos w=81u  l=5u  ng=6

* ---------------------------------------------------------------- compensation
* Miller capacitor across MA2 with a series zero resistor. The zero near
* 3.3 MHz serves the 20 pF source, whose X node integrates above 3 MHz.
* The high range crosses over higher, because MA1H moves the X pole up, and
* wants its zero higher too, so XSWZ shorts RZ2 there.
XRZ1     A      AC1    VSS           rppd w=1u l=23u                   $ 6 kOhm for the high range
XRZ2     AC1    AC     VSS           rppd w=1u l=11u b=3               $ 11 kOhm more in the low range
XSWZ     AC     RNGB   AC1    VDDA   sg13_hv_pmos w=10u  l=0.5u        $ about 400 Ohm at the level of A
XCC      AC2    B                    cap_cmim w=42u l=42u              $ 2.6 pF, sets the loop gain at 100 kHz

* MA1 runs at a seventh of its current in the 500 kOhm range, so the X pole
* of a 20 pF source falls to about 0.5 MHz, under the loop's crossover. RZ3
* brings the zero down near it there.
XRZ3     AC     AC2    VSS           rhigh w=1u l=25u                  $ about 34 kOhm, zero near 1.2 MHz with RZ1 and RZ2
XSWZL    AC2    RNG1   AC     VDDA   sg13_hv_pmos w=10u  l=0.5u        $ shorts RZ3 outside the 500 kOhm range

* B follows VDDA, so XCC drives a ripple current into A that the loop
* conveys to Z in the low range. A copy of the branch from B into the
* Z-side cascode source takes the same current out of Z. In the high range
* MA1H carries X and the copy would add ripple, so it is grounded there.
XRZ1R    NR     NR1    VSS           rppd w=1u l=23u                   $ copy of RZ1
XRZ2R    NR1    NR2    VSS           rppd w=1u l=11u b=3               $ copy of RZ2
XCR      NR     B                    cap_cmim w=40u l=40u              $ 2.4 pF, least ripple at 100 kHz in the 50 kOhm range at every corner
XSWR     NR2    RNGB   NZ     VSS    sg13_hv_nmos w=4u   l=0.45u       $ low range only, NZ sits near 0.4 V
XOFFR    NR2    RNG    VSS    VSS    sg13_hv_nmos w=1u   l=0.45u       $ keeps B's load in the high range

* The 500 kOhm range balances with a copy about 0.1 pF larger than the
* 50 kOhm range does, and either one read 5 dB worse at 100 kHz with the
* other's copy. XCRL adds that much in the 500 kOhm range and is grounded
* in the others.
XCRL     NRL    B                    cap_cmim w=10u l=10u              $ 0.15 pF, best of 8 to 10 um in the 500 kOhm range
XSWRL    NRL    RNG1   NR     VSS    sg13_hv_nmos w=2u   l=0.45u       $ 500 kOhm range only
XOFFRL   NRL    RNG1B  VSS    VSS    sg13_hv_nmos w=1u   l=0.45u       $ holds the plate in the other ranges

* The copy leaves a remainder at 1 MHz, where the X side still takes more
* ripple than the Z side. XCV returns that much into NZ.
XCV      NZV    VDDA                 cap_cmim w=11.6u l=11.6u          $ 0.2 pF, sized on the extracted cells for the least ripple at 1 MHz
XSWV     NZV    RNG1B  NZ     VSS    sg13_hv_nmos w=4u   l=0.45u       $ out in the 500 kOhm range, where it only adds ripple

* ---------------------------------------------------------------- NMOS cascode mirror X to Z
* The matched pair runs in strong inversion for the low range's offset, and
* its gate area would put a slow pole on M if a matched diode set it. MD is
* therefore a short wide diode that need not match, carrying about five
* times the mirror's current, so that the loop alone sets the X current.
XMD      M      M      SD     VSS    sg13_hv_nmos w=30u  l=2u  ng=3    $ fast diode, 100 uA at tt and zero input
XSWD     SD     RNG1B  VSS    VSS    sg13_hv_nmos w=20u  l=0.45u ng=2  $ off in the 500 kOhm range, a few mV at 100 uA
XMN4     NX     M0     VSS    VSS    sg13_hv_nmos w=24u  l=8u  ng=3    $ X side, 192 um2, strong inversion at 21 uA
XMN5     NZ     M0     VSS    VSS    sg13_hv_nmos w=24u  l=8u  ng=3    $ Z side, matched to MN4
XTG0N    M      RNG1B  M0     VSS    sg13_hv_nmos w=4u   l=0.45u       $ gate switch
XTG0P    M      RNG1   M0     VDDA   sg13_hv_pmos w=8u   l=0.4u        $ gate switch
XOFFM0   M0     RNG1   VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ holds the pair off in the 500 kOhm range
XMN2     X      VCN    NX     VSS    sg13_hv_nmos w=72u  l=0.5u ng=8   $ X cascode, low Vov
XMN3     Z      VCN    NZ     VSS    sg13_hv_nmos w=72u  l=0.5u ng=8   $ Z cascode, same as MN2

* High-range segments carry eight times the low pair's current. Their gate
* joins M only in the high range, so the low range's M node does not see it.
XMN4H    NX     MH     VSS    VSS    sg13_hv_nmos w=48u  l=2u  ng=6    $ X side, high range
XMN5H    NZ     MH     VSS    VSS    sg13_hv_nmos w=48u  l=2u  ng=6    $ Z side, matched to MN4H
XTGMN    M      RNG    MH     VSS    sg13_hv_nmos w=4u   l=0.45u       $ gate switch
XTGMP    M      RNGB   MH     VDDA   sg13_hv_pmos w=8u   l=0.4u        $ gate switch
XOFFMH   MH     RNGB   VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ holds the segments off in the low range

* The 500 kOhm range runs its own pair at 2 uA and gm/I near 6 per volt, so
* its share of the offset stays near 0.4%. Each device is a stack of three
* to keep L within the model's 10 um. Its diode MDL sets M at that pair's
* level, where MD would run far above it.
XMN4La   NX     ML     NXL1   VSS    sg13_hv_nmos w=7u   l=9.33u       $ X side, 7u/28u in all
XMN4Lb   NXL1   ML     NXL2   VSS    sg13_hv_nmos w=7u   l=9.33u
XMN4Lc   NXL2   ML     VSS    VSS    sg13_hv_nmos w=7u   l=9.33u
XMN5La   NZ     ML     NZL1   VSS    sg13_hv_nmos w=7u   l=9.33u       $ Z side, matched to MN4L
XMN5Lb   NZL1   ML     NZL2   VSS    sg13_hv_nmos w=7u   l=9.33u
XMN5Lc   NZL2   ML     VSS    VSS    sg13_hv_nmos w=7u   l=9.33u
XTGLN    M      RNG1   ML     VSS    sg13_hv_nmos w=4u   l=0.45u       $ gate switch
XTGLP    M      RNG1B  ML     VDDA   sg13_hv_pmos w=8u   l=0.4u        $ gate switch
XOFFML   ML     RNG1B  VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ holds the pair off in the other ranges
XMDL     M      M      SDL    VSS    sg13_hv_nmos w=15u  l=4u  ng=2    $ fast diode of the 500 kOhm range, fifteen times the pair, M pole up
XSWDL    SDL    RNG1   VSS    VSS    sg13_hv_nmos w=6u   l=0.45u       $ 500 kOhm range only, carries MDL's 45 uA

* ---------------------------------------------------------------- mirror cascode bias
* VCN sits one wide-device Vgs above a cascode copy, so NX and NZ rest near
* the threshold voltage. That keeps the long mirror saturated and leaves Z
* its 0.92 V floor at ss_cold.
XPS      VCN    VBP    VDDA   VDDA   sg13_hv_pmos w=20u  l=2u  ng=2    $ 5 uA unit, low range
XPSH     VCN    VBPH   VDDA   VDDA   sg13_hv_pmos w=160u l=2u  ng=16   $ 40 uA more in the high range
XMSC     VCN    VCN    SS     VSS    sg13_hv_nmos w=24u  l=0.5u ng=3   $ third of MN2
XMSM     SS     SS     VSS    VSS    sg13_hv_nmos w=40u  l=1u  ng=4    $ wide, Vgs near threshold

* ---------------------------------------------------------------- Z source
* Every DC current into X returns through Z, so the Z source equals MA1's
* current. MPZH adds MA1H's current in the high range. At ss_cold A sits
* 0.27 V under VDDA and XPA works near triode, where its current follows
* VDDA. The cascode's gate is on Y and its Vsg is close to M1's Vgs, so PZ
* rests near A and XPZ follows VDDA as XPA does.
XPZ      PZ     VBPX   VDDA   VDDA   sg13_hv_pmos w=180u l=4u  ng=18   $ matches XPA
XPZL     PZ     VBPL   PZL    VDDA   sg13_hv_pmos w=81u  l=5u  ng=6    $ matches XPAL
XPZL2    PZL    VBPL   VDDA   VDDA   sg13_hv_pmos w=81u  l=5u  ng=6
XPZC     Z      Y      PZ     VDDA   sg13_hv_pmos w=20u  l=1u  ng=2    $ cascode, its Vsg puts PZ near A

* ---------------------------------------------------------------- power-down
* X is clamped to Y, so the photodiode current flows into VMID and its
* capacitance stays charged. G and A rest at Y rather than at VSS, where
* every device on them is still off, so that at enable they climb one Vgs
* instead of the whole way and the loop closes before Z can run away.
* M is pulled low and B and DH high, so no branch to a rail conducts.
XCLN     X      ENB    Y      VSS    sg13_hv_nmos w=4u   l=0.5u        $ clamp, under 100 Ohm with the PMOS
XCLP     X      EN     Y      VDDA   sg13_hv_pmos w=8u   l=0.5u        $ clamp
XOFFG    G      ENB    Y      VSS    sg13_hv_nmos w=1u   l=1u          $ long L for leakage
XOFFA    A      ENB    Y      VSS    sg13_hv_nmos w=1u   l=1u          $ long L for leakage
XOFFB    B      EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ long L for leakage
XOFFM    M      ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ long L for leakage
XOFFC    VCN    ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ long L for leakage
XOFFD    DH     EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ gate of MPH and MPZH

* ---------------------------------------------------------------- catch clamp
* Light beyond the class-A current of the 500 kOhm range turns the mirror
* off, and X would fall until its junctions conduct. XCATCH sources current
* into X once X is one threshold below Y, and a step to a lower range starts
* from there. Recharging X from that depth sets the time of such a step with a
* 20 pF source. The clamp is off in every range's normal swing.
XCATCH   CD     Y      X      VSS    sg13_hv_nmos w=160u l=0.5u ng=16  $ wide and short, so it catches X as high as it can from Y; 160 um for the 500 to 50 kOhm step
XCATS    CD     ENB    VDDA   VDDA   sg13_hv_pmos w=20u  l=0.5u ng=2   $ on only while EN is high

* ---------------------------------------------------------------- power-down levels
* These hold the nodes that would otherwise see only off devices with EN low.
* The PMOS source nodes rest at VDDA, where they start at enable. PZ rests at
* Y, since at VDDA it would turn XPZC on, and CD at Y, so that XCATCH has no
* drain voltage to leak through. The mirror and stack nodes rest at VSS.
XOFFPGL  PGL    EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ class-A stack node
XOFFPAL  PAL    EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ class-A stack node
XOFFPZL  PZL    EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ class-A stack node
XOFFPZ   PZ     ENB    Y      VSS    sg13_hv_nmos w=1u   l=2u          $ pA at 1.7 V in operation
XOFFNX   NX     ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ matches XOFFNZ, pA at 0.4 V
XOFFNZ   NZ     ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ also holds NR through XSWR
XOFFXL1  NXL1   ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ stack node, matches XOFFZL1
XOFFXL2  NXL2   ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ stack node, matches XOFFZL2
XOFFZL1  NZL1   ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ stack node
XOFFZL2  NZL2   ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ stack node
XOFFSD   SD     ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ floats with XSWD off in the 500 kOhm range
XOFFSDL  SDL    ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ floats with XSWDL off in the other ranges
XOFFSS   SS     ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ the diode alone lets it creep down
XOFFCD   CD     ENB    Y      VSS    sg13_hv_nmos w=1u   l=1u          $ XCATS lifts it to VDDA within ns at enable

* XSWH and XSWHZ are open outside the 5 kOhm range, in operation too, and
* XSWV is open in the 500 kOhm range. Their far nodes are held there instead.
XOFFSH   SH     RNG    VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ source of XMPH
XOFFSHZ  SHZ    RNG    VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ source of XMPZH
XOFFNZV  NZV    RNG1   VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ XCV then only decouples VDDA

.ends rastia_ccii
