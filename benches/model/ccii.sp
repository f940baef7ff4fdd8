* RASTIA model block run, input conveyor with Z held by a source
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.csparam ifs={ifs}
.csparam vz_1={vz_1}
.csparam vz_2=0
.csparam vz_3={vz_3}
.include $ROOT/benches/model/blocks.inc
VEN      en_source    0      {vddd}
IREF     0            IBIAS  10u

* ---------------------------------------------------------------- conveyor
* XS is joined to X as at the IIN pin. VZ holds Z and reads the conveyed
* current, so the Z output impedance is taken apart from the transfer. For
* the AC runs at -FS and +FS it holds Z where the range network puts it
* (vz_1 and vz_3, from the range network's own run).
XDUT     VDDB   0      VMID   X      X      Z      en_hv  enb_hv sel5 sel5b rng1_hv rng1b_hv
+        vbp    vbph   vbpc   vbpx   vbpl                                                  rastia_ccii
VZ       Z      VMID   dc 0 ac 0
IIN      0      X      dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC transfer, swept from +FS down as in the dc bench
let step = ifs / 20
let start = ifs + step
let stop = -ifs - step
let down = -step
dc IIN $&start $&stop $&down
let iz = -i(vz)
let vx = v(x) - v(vmid)
let iddb = -i(vddb)
let idda = -i(vdda) - i(vddd)
wrdata ccii_dc.txt iz vx iddb idda

* The same sweep with Z 0.5 V above and below VMID, for the Z output
* conductance, which grows with the current that the mirror carries
alter VZ dc = 0.5
dc IIN $&start $&stop $&down
let iz = -i(vz)
wrdata ccii_dc_high.txt iz
alter VZ dc = -0.5
dc IIN $&start $&stop $&down
let iz = -i(vz)
wrdata ccii_dc_low.txt iz
alter VZ dc = 0

* X impedance, current transfer and Z admittance at -FS, 0 and +FS
foreach point 1 2 3
  let level = ($point - 2) * ifs
  let zlevel = vz_$point
  alter IIN dc = $&level
  alter VZ dc = $&zlevel
  alter IIN acmag = 1
  alter VZ acmag = 0
  ac dec 20 1k 1g
  let zx = v(x)
  let alpha = -i(vz)
  set file = "ccii_ac_{$point}.txt"
  wrdata $file real(zx) imag(zx) real(alpha) imag(alpha)
  alter IIN acmag = 0
  alter VZ acmag = 1
  ac dec 20 1k 1g
  let yz = i(vz)
  set file = "ccii_yz_{$point}.txt"
  wrdata $file real(yz) imag(yz)
end
.endc
.end
