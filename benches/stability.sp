ptat2_bias loop gains with Tian probes
* ============================================================================
* stability.sp       loop gain of every feedback loop, Tian probes
* ============================================================================
* Each loop NAME writes NAME.tian with the columns frequency, real(v1),
* imag(v1), real(i1), imag(i1), real(v2), imag(v2), real(i2), imag(i2).
* v1 and i1 are the break-node voltage and the probe-source current with the
* probe voltage source at 1 V AC, v2 and i2 the same with 1 A AC injected
* into the break node. The probe source has its positive terminal on the
* break node, and with that orientation the loop gain is
* T = (2 (i1 v2 - v1 i2) + v1 + i2) / (2 (v1 i2 - i1 v2) - v1 - i2 + 1).

.include cells/ptat2_bias.sp

* ----------------------------------------------------------------------------
* Supply, reference and loads
* ----------------------------------------------------------------------------

vsupply vcc 0 {vdd}
iref    vcc iref 20u
rref    vcc iref 1meg
cref    vcc iref 0.5p

xbias vcc 0 iref vb itail ief itest iservo ptat2_bias

xntail  itail  itail  0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnef    ief    ief    0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xntest  itest  itest  0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnservo iservo iservo 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* two detector cells on VB, each 1 kOhm to its base with 1 pF there
xqcell1  vcc ncellb1 ncelle1 0 npn13G2 Nx=4
xrcellb1 vb  ncellb1 0 rppd w=1u l=3.65u
xccellb1 ncellb1 0 cap_cmim w=25.8u l=25.8u
xrcelle1 ncelle1 ncoil1 0 rppd w=2u l=1.75u
rcoil1   ncoil1 0 5
xqcell2  vcc ncellb2 ncelle2 0 npn13G2 Nx=4
xrcellb2 vb  ncellb2 0 rppd w=1u l=3.65u
xccellb2 ncellb2 0 cap_cmim w=25.8u l=25.8u
xrcelle2 ncelle2 ncoil2 0 rppd w=2u l=1.75u
rcoil2   ncoil2 0 5

* VB load
xcvb vb 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The core has a zero state, so a run that lands there must not pass.

op
let core_ua = i(v.xbias.vcore_probe) * 1e6
echo "core_ua = $&core_ua"
if core_ua < 1
  echo "error: PTAT core is off at the operating point"
  quit 1
end

* ----------------------------------------------------------------------------
* Loop squarer
* ----------------------------------------------------------------------------

alter @v.xbias.vsq_probe[acmag] = 1
ac dec 20 1k 100G
set vplot = $curplot
let v1 = v(xbias.psq)
let i1 = i(v.xbias.vsq_probe)
alter @v.xbias.vsq_probe[acmag] = 0
alter @i.xbias.isq_inject[acmag] = 1
ac dec 20 1k 100G
let v2 = v(xbias.psq)
let i2 = i(v.xbias.vsq_probe)
let v1 = {$vplot}.v1
let i1 = {$vplot}.i1
wrdata squarer.tian real(v1) imag(v1) real(i1) imag(i1) real(v2) imag(v2) real(i2) imag(i2)
alter @i.xbias.isq_inject[acmag] = 0

* ----------------------------------------------------------------------------
* Loop ztat
* ----------------------------------------------------------------------------

alter @v.xbias.vzt_probe[acmag] = 1
ac dec 20 1k 100G
set vplot = $curplot
let v1 = v(xbias.pzt)
let i1 = i(v.xbias.vzt_probe)
alter @v.xbias.vzt_probe[acmag] = 0
alter @i.xbias.izt_inject[acmag] = 1
ac dec 20 1k 100G
let v2 = v(xbias.pzt)
let i2 = i(v.xbias.vzt_probe)
let v1 = {$vplot}.v1
let i1 = {$vplot}.i1
wrdata ztat.tian real(v1) imag(v1) real(i1) imag(i1) real(v2) imag(v2) real(i2) imag(i2)
alter @i.xbias.izt_inject[acmag] = 0

* ----------------------------------------------------------------------------
* Loop vb_replica
* ----------------------------------------------------------------------------

alter @v.xbias.vvb_probe[acmag] = 1
ac dec 20 1k 100G
set vplot = $curplot
let v1 = v(xbias.vcolg)
let i1 = i(v.xbias.vvb_probe)
alter @v.xbias.vvb_probe[acmag] = 0
alter @i.xbias.ivb_inject[acmag] = 1
ac dec 20 1k 100G
let v2 = v(xbias.vcolg)
let i2 = i(v.xbias.vvb_probe)
let v1 = {$vplot}.v1
let i1 = {$vplot}.i1
wrdata vb_replica.tian real(v1) imag(v1) real(i1) imag(i1) real(v2) imag(v2) real(i2) imag(i2)
alter @i.xbias.ivb_inject[acmag] = 0

.endc

.end
