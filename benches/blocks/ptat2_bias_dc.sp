ptat2_bias outputs over temperature
* ============================================================================
* ptat2_bias_dc.sp   bias generator outputs over temperature
* ============================================================================

.include cells/ptat2_bias.sp

* ----------------------------------------------------------------------------
* Supply, reference and loads
* ----------------------------------------------------------------------------

vsupply vcc 0 {vdd}
iref    vcc iref 20u
rref    vcc iref 1meg
cref    vcc iref 0.5p

xbias vcc 0 iref vb itail ief itest iservo ptat2_bias

vmtail  itail  ntail  0
vmef    ief    nef    0
vmtest  itest  ntest  0
vmservo iservo nservo 0
xntail  ntail  ntail  0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnef    nef    nef    0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xntest  ntest  ntest  0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnservo nservo nservo 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcvb    vb 0 cap_cmim w=36.5u l=36.5u

* one detector cell on VB, 1 kOhm base and 260 Ohm plus 5 Ohm coil emitter
vmcell  vcc    ncell  0
xqcell  ncell  ncellb ncelle 0 npn13G2 Nx=4
xrcellb vb     ncellb 0 rppd w=1u l=3.65u
xccellb ncellb 0 cap_cmim w=25.8u l=25.8u
xrcelle ncelle ncoil  0 rppd w=2u l=1.75u
rcoil   ncoil  0 5

* 15 kOhm rppd of the zero-level servo, read at 0.15 V
vzero   nzero 0 0.15
xrzero  nzero 0 0 rppd w=1u l=58.1u

* Sweeping down from the start-up run keeps the DC sweep on the biased branch.
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc temp -40 125 5
let iptat_ua  = i(v.xbias.vcore_probe) * 1e6
let iptat2_ua = i(vmtail) * 0.5e6
let itest_ua  = i(vmtest) * 1e6
let ief_ua    = i(vmef) * 1e6
let iserv_ua  = i(vmservo) * 1e6
let zero_mv   = i(vmservo) * 0.15 / (-i(vzero)) * 1e3
let vb_v      = v(vb)
let vcol_v    = v(xbias.vcol)
let kick_v    = v(xbias.kick)
let cell_ratio = i(vmcell) / i(v.xbias.vcore_probe)
let supply_ua = -i(vsupply) * 1e6
wrdata ptat2_bias_dc.txt iptat_ua iptat2_ua itest_ua ief_ua iserv_ua zero_mv vb_v vcol_v kick_v supply_ua cell_ratio
.endc

.end
