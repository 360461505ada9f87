ptat2_bias_dc: bias generator outputs and headroom over temperature
* ============================================================================
* ptat2_bias_dc.sp   bias generator outputs over temperature
* ============================================================================

.include cells/ptat2_bias.sp

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

vsupply vcc 0 {vdd}
iref    vcc iref 20u
rref    vcc iref 1meg
cref    vcc iref 0.5p

xbias vcc 0 iref vb itail ief itest iservo ptat2_bias

* ----------------------------------------------------------------------------
* Loads as in the subtractor and the test path
* ----------------------------------------------------------------------------
* Each output sees its real receiving device, so the cascodes' headroom is
* read at the load voltages of the whole circuit.

vmtail  itail  ntail  0
vmef    ief    nef    0
vmtest  itest  ntest  0
vmservo iservo nservo 0
xntail  ntail  ntail  0 0 sg13_lv_nmos w=60u l=2u ng=6 as=10.2p ad=10.2p ps=72u pd=72u
xnef    nef    nef    0 0 sg13_lv_nmos w=20u l=2u ng=2 as=3.4p  ad=3.4p  ps=24u pd=24u
xntest  ntest  ntest  0 0 sg13_hv_nmos w=4u  l=0.5u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
xnservo nservo 0 0 rppd w=1u l=38.2u

* one detector cell on VB, 1 kOhm base and 200 Ohm plus 3.6 Ohm emitter
vmcell  vcc    ncell  0
xqcell  ncell  ncellb ncelle 0 npn13G2 Nx=4
xrcellb vb     ncellb 0 rppd w=1u l=3.58u
xccellb ncellb 0 cap_cmim w=25.4u l=25.4u
xrcelle ncelle ncoil  0 rppd w=2u l=1.27u
rcoil   ncoil  0 3.6
xcvb    vb 0 cap_cmim w=36.5u l=36.5u

* copy of R1 at 20 uA, for the PTAT core current
ir1copy 0 r1copy 20u
xr1copy r1copy 0 0 rppd w=1u l=10.55u

.options reltol=1e-4

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Outputs at 125 and -40 C
* ----------------------------------------------------------------------------
* Sweeping down from the start-up run keeps the DC sweep on the biased branch.
dc temp 125 -40 -165
let iptat             = 20 * v(xbias.nemit) / v(r1copy)
let itail             = i(vmtail) * 1e6
let ief               = i(vmef) * 1e6
let itest             = i(vmtest) * 1e6
let iservo            = i(vmservo) * 1e6
let icell             = i(vmcell) * 1e6
let tail_mirror_vsd   = v(vcc) - v(xbias.tailc)
let servo_mirror_vsd  = v(vcc) - v(xbias.servoc)
let iptat_hot = iptat[0]
let iptat_cold = iptat[1]
let itail_hot = itail[0]
let itail_cold = itail[1]
let ief_hot = ief[0]
let ief_cold = ief[1]
let itest_hot = itest[0]
let itest_cold = itest[1]
let iservo_hot = iservo[0]
let iservo_cold = iservo[1]
let icell_hot = icell[0]
let icell_cold = icell[1]
let tail_mirror_vsd_hot = tail_mirror_vsd[0]
let tail_mirror_vsd_cold = tail_mirror_vsd[1]
let servo_mirror_vsd_hot = servo_mirror_vsd[0]
let servo_mirror_vsd_cold = servo_mirror_vsd[1]
echo "iptat_hot_ua = $&iptat_hot"
echo "iptat_cold_ua = $&iptat_cold"
echo "itail_hot_ua = $&itail_hot"
echo "itail_cold_ua = $&itail_cold"
echo "ief_hot_ua = $&ief_hot"
echo "ief_cold_ua = $&ief_cold"
echo "itest_hot_ua = $&itest_hot"
echo "itest_cold_ua = $&itest_cold"
echo "iservo_hot_ua = $&iservo_hot"
echo "iservo_cold_ua = $&iservo_cold"
echo "icell_hot_ua = $&icell_hot"
echo "icell_cold_ua = $&icell_cold"
echo "tail_mirror_vsd_hot_v = $&tail_mirror_vsd_hot"
echo "tail_mirror_vsd_cold_v = $&tail_mirror_vsd_cold"
echo "servo_mirror_vsd_hot_v = $&servo_mirror_vsd_hot"
echo "servo_mirror_vsd_cold_v = $&servo_mirror_vsd_cold"

* ----------------------------------------------------------------------------
* Outputs at 27 C
* ----------------------------------------------------------------------------
dc temp 27 27 1
let iptat             = 20 * v(xbias.nemit) / v(r1copy)
let itail             = i(vmtail) * 1e6
let ief               = i(vmef) * 1e6
let itest             = i(vmtest) * 1e6
let iservo            = i(vmservo) * 1e6
let icell             = i(vmcell) * 1e6
let tail_mirror_vsd   = v(vcc) - v(xbias.tailc)
let servo_mirror_vsd  = v(vcc) - v(xbias.servoc)
echo "iptat_ua = $&iptat"
echo "itail_ua = $&itail"
echo "ief_ua = $&ief"
echo "itest_ua = $&itest"
echo "iservo_ua = $&iservo"
echo "icell_ua = $&icell"
echo "tail_mirror_vsd_v = $&tail_mirror_vsd"
echo "servo_mirror_vsd_v = $&servo_mirror_vsd"
let vb = v(vb)
echo "vb_v = $&vb"
.endc

.end
