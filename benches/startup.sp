ptat2_bias start-up from a supply ramp
* ============================================================================
* startup.sp         PTAT core start-up from a supply ramp
* ============================================================================

.include cells/ptat2_bias.sp

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

vsupply vcc 0 pwl(0 0 1u {vdd})

* 20 uA reference current with the specification's source impedance
iref    vcc iref 20u
rref    vcc iref 1meg
cref    vcc iref 0.5p

* ----------------------------------------------------------------------------
* Bias generator and its loads
* ----------------------------------------------------------------------------

xbias vcc 0 iref vb itail ief itest iservo ptat2_bias

* receiving-block NMOS diodes behind current meters
vmtail  itail  ntail  0
vmef    ief    nef    0
vmtest  itest  ntest  0
vmservo iservo nservo 0
xntail  ntail  ntail  0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnef    nef    nef    0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xntest  ntest  ntest  0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnservo nservo nservo 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* detector-cell base load
xcvb vb 0 cap_cmim w=36.5u l=36.5u

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 10n 11u

* readings 10 us after the ramp
meas tran core   find i(v.xbias.vcore_probe) at=11u
meas tran tail   find i(vmtail)              at=11u
meas tran ef     find i(vmef)                at=11u
meas tran test   find i(vmtest)              at=11u
meas tran servo  find i(vmservo)             at=11u
meas tran bias   find v(vb)                  at=11u
meas tran supply find i(vsupply)             at=11u

let core_ua   = core * 1e6
let iptat_ua  = test * 1e6
let iptat2_ua = tail * 0.5e6
let itail_ua  = tail * 1e6
let ief_ua    = ef * 1e6
let iserv_ua  = servo * 1e6
let vb_v      = bias
let own_ua    = -supply * 1e6 - (tail + ef + test + servo) * 1e6 - 20

echo "core_ua = $&core_ua"
echo "iptat_ua = $&iptat_ua"
echo "iptat2_ua = $&iptat2_ua"
echo "itail_ua = $&itail_ua"
echo "ief_ua = $&ief_ua"
echo "iserv_ua = $&iserv_ua"
echo "vb_v = $&vb_v"
echo "own_ua = $&own_ua"
.endc

.end
