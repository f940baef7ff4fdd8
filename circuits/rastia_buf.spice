* ==============================================================================
* rastia_buf.spice  Rail-to-rail follower driving the ADC sampling load
* ==============================================================================
.subckt rastia_buf VDDA VSS Y X XF EN ENB VBP VBPC VBN VBNC

* ---------------------------------------------------------------- input pairs
* Both pairs have their bulk on the supply rails. With the bulk on the common
* source, Cgb joins Cgs between Y and XF, and through the 50 kOhm range node
* that capacitance adds a loop pole near 15 MHz. On the rails it loads Y to
* ground instead, which only filters the input.
XMNT     NS     VBN    VSS    VSS    sg13_hv_nmos w=16u  l=2u   ng=2   $ 10 uA, two units
XMNY     FR     Y      NS     VSS    sg13_hv_nmos w=24u  l=3u   ng=3   $ 1.2 mV pair sigma, moderate inversion
XMNF     FL     XF     NS     VSS    sg13_hv_nmos w=24u  l=3u   ng=3   $ matches XMNY

XMPT     PS     VBP    VDDA   VDDA   sg13_hv_pmos w=20u  l=2u   ng=2   $ 5 uA unit, no cascode for headroom at low Y
XMPY     BR     Y      PS     VDDA   sg13_hv_pmos w=32u  l=2u   ng=4   $ 0.8 mV pair sigma
XMPF     BL     XF     PS     VDDA   sg13_hv_pmos w=32u  l=2u   ng=4   $ matches XMPY

* ---------------------------------------------------------------- folded cascode sources
* Each source carries the sum of both tails (15 uA), so neither slew
* direction is starved when one side of the NMOS pair takes its whole tail.
XMTL     FL     VBP    VDDA   VDDA   sg13_hv_pmos w=60u  l=2u   ng=6   $ 15 uA, three units
XMTR     FR     VBP    VDDA   VDDA   sg13_hv_pmos w=60u  l=2u   ng=6   $ 15 uA, three units
XMTLC    VCN    VBPC   FL     VDDA   sg13_hv_pmos w=60u  l=1u   ng=6   $ cascode, same density as the units
XMTRC    G      VBPC   FR     VDDA   sg13_hv_pmos w=60u  l=1u   ng=6   $ cascode

* ---------------------------------------------------------------- NMOS cascode mirror
* The mirror runs at about 0.6 V overdrive. The long narrow devices keep its
* offset share under 1 mV and its pole near 70 MHz.
XMBL     BL     D      VSS    VSS    sg13_hv_nmos w=3.6u l=5u   ng=2   $ high overdrive for matching and speed
XMBR     BR     D      VSS    VSS    sg13_hv_nmos w=3.6u l=5u   ng=2   $ matches XMBL
XMBLC    D      VCN    BL     VSS    sg13_hv_nmos w=16u  l=1u   ng=2   $ cascode, low Vgs
XMBRC    G      VCN    BR     VSS    sg13_hv_nmos w=16u  l=1u   ng=2   $ cascode

* The left branch current drops about 0.35 V across XRCB, which lifts the
* cascode gates above the mirror gate without a bias branch of its own.
XRCB     VCN    D      VSS           rhigh w=1u l=24u                  $ about 33 kOhm

* ---------------------------------------------------------------- output stage
XMOP     PO     G      VDDA   VDDA   sg13_hv_pmos w=160u l=0.4u ng=20  $ about 1.1 mS at 85 uA for the output pole
XMOS     X      ENB    PO     VDDA   sg13_hv_pmos w=32u  l=1u   ng=4   $ series switch, L=1u for X leakage
XMON     X      VBN    NO     VSS    sg13_hv_nmos w=136u l=2u   ng=17  $ 85 uA, seventeen units, sets the falling slew
XMONS    NO     EN     VSS    VSS    sg13_hv_nmos w=40u  l=1u   ng=4   $ series switch, L=1u for X leakage

* The switch sits on the drain side of XMOP. On the source side it would
* degenerate the output device, and the stack would not hold the leakage of
* the short channel at 3.6 V.

* ---------------------------------------------------------------- compensation
XRZ      G      GZ     VSS           rppd  w=1u l=36u                  $ about 9.5 kOhm, zero near the output pole
XCC      GZ     X                    cap_cmim w=28u l=28u              $ 1.18 pF, bounded by the 15 uA slew current

* G follows VDDA, so XCC draws a ripple current out of G that the pairs
* must make up. FL follows VDDA too, and a copy of the branch from FL to
* VSS draws the same current from the mirror's input, so the mirror sinks
* that much less from G.
XRR      FL     NRR    VSS           rppd  w=1u l=36u                  $ copy of XRZ
XCR      NRR    VSS                  cap_cmim w=28u l=28u              $ copy of XCC

* ---------------------------------------------------------------- power-down
* In power-down every node but X is held at a rail. The fold nodes are
* pulled low and the mirror drains high, and each pair's tail follows them
* through the input device on Y, so no pair conducts between two pulls.
XMGU     G      EN     VDDA   VDDA   sg13_hv_pmos w=2u   l=1u          $ holds the output gate at VDDA, long L for leakage
XMDD     D      ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ mirror gate, VCN follows through XRCB
XMFLD    FL     ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ small, only holds the node
XMFRD    FR     ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ matches XMFLD
XMBLU    BL     EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=2u          $ small, only holds the node
XMBRU    BR     EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=2u          $ matches XMBLU
XMPOU    PO     EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=2u          $ small, only holds the node
XMNOD    NO     ENB    VSS    VSS    sg13_hv_nmos w=1u   l=2u          $ source of XMON, between two off devices

.ends rastia_buf
