* ============================================================================
* ptat2_bias.sp      PTAT and PTAT-squared bias generator
* ============================================================================

.subckt ptat2_bias VCC GND IREF VB ITAIL IEF ITEST ISERVO

* ----------------------------------------------------------------------------
* PTAT core
* ----------------------------------------------------------------------------
* IPTAT = VT ln(8) / R1. Every lv PMOS of the 20 uA unit (w=8u l=2u) hangs
* on the core gate bus pgate.

* mirror, 20 uA each
xmcore1  nbase  pgate VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmcore2  pgate  pgate VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* unit and eight-fold npn
xqcore1  nbase nbase GND   GND npn13G2 Nx=1
xqcore2a pgate nbase nemit GND npn13G2 Nx=1
xqcore2b pgate nbase nemit GND npn13G2 Nx=1
xqcore2c pgate nbase nemit GND npn13G2 Nx=1
xqcore2d pgate nbase nemit GND npn13G2 Nx=1
xqcore2e pgate nbase nemit GND npn13G2 Nx=1
xqcore2f pgate nbase nemit GND npn13G2 Nx=1
xqcore2g pgate nbase nemit GND npn13G2 Nx=1
xqcore2h pgate nbase nemit GND npn13G2 Nx=1

* R1 sets IPTAT
xrcore   nemit GND GND rppd w=1u l=10.55u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The weak pull-up keeps kick high while the core is off, and the sense
* device pulls it low once nbase carries a VBE. All three see the full supply
* in the zero state, so they are hv devices.

xmkick   pgate kick   GND GND sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u
xmsense  kick  nbase  GND GND sg13_hv_nmos w=10u  l=0.5u ng=1 as=3p    ad=3p    ps=20.6u pd=20.6u
xmweak   kick  GND    VCC VCC sg13_hv_pmos w=0.3u l=20u  ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u

* ----------------------------------------------------------------------------
* Amplifier bias
* ----------------------------------------------------------------------------

* 4 uA into the tail diode
xmbiasp  nbias pgate VCC VCC sg13_lv_pmos w=1.6u l=2u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xmbiasn  nbias nbias GND GND sg13_lv_nmos w=2u   l=2u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u

* ----------------------------------------------------------------------------
* Translinear squarer
* ----------------------------------------------------------------------------
* The loop holds VBE(IPTAT) - VBE(IREF) = VBE(IPTAT2) - VBE(IPTAT). Each
* difference has its own pair and tail, so the tanh of each pair cancels
* and the balance stays exact for the 10 mV that the legs differ by at 125 C.

* matched diodes
* The kit draws each instance's area with a 10 % sigma whatever its Nx, so
* each diode is six instances in common centroid: the squarer's share of the
* IPTAT2 sigma falls from 24.5 to 10 %. Every diode's density falls alike,
* so the balance holds.
xqrefa    IREF  IREF  GND GND npn13G2 Nx=1
xqrefb    IREF  IREF  GND GND npn13G2 Nx=1
xqrefc    IREF  IREF  GND GND npn13G2 Nx=1
xqrefd    IREF  IREF  GND GND npn13G2 Nx=1
xqrefe    IREF  IREF  GND GND npn13G2 Nx=1
xqreff    IREF  IREF  GND GND npn13G2 Nx=1

xqptata   vptat vptat GND GND npn13G2 Nx=1
xqptatb   vptat vptat GND GND npn13G2 Nx=1
xqptatc   vptat vptat GND GND npn13G2 Nx=1
xqptatd   vptat vptat GND GND npn13G2 Nx=1
xqptate   vptat vptat GND GND npn13G2 Nx=1
xqptatf   vptat vptat GND GND npn13G2 Nx=1

xqsquarea vsq   vsq   GND GND npn13G2 Nx=1
xqsquareb vsq   vsq   GND GND npn13G2 Nx=1
xqsquarec vsq   vsq   GND GND npn13G2 Nx=1
xqsquared vsq   vsq   GND GND npn13G2 Nx=1
xqsquaree vsq   vsq   GND GND npn13G2 Nx=1
xqsquaref vsq   vsq   GND GND npn13G2 Nx=1

* IPTAT and IPTAT2 feeds
xmptat   vptat pgate  VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmsquare vsq   psq    VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* pair 1, IPTAT against IREF
xmsqa1   sqdio vptat sqtail1 GND sg13_lv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xmsqa2   sqone IREF  sqtail1 GND sg13_lv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xmsqt1   sqtail1 nbias GND GND  sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* pair 2, IPTAT2 against IPTAT
xmsqb1   sqone vsq   sqtail2 GND sg13_lv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xmsqb2   sqdio vptat sqtail2 GND sg13_lv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xmsqt2   sqtail2 nbias GND GND  sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* mirror load
xmsql1   sqdio sqdio VCC VCC sg13_lv_pmos w=1.6u l=2u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xmsql2   sqone sqdio VCC VCC sg13_lv_pmos w=1.6u l=2u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u

* The pairs' lv NMOS reach a gm/gds of only 30 at 0.3 V, so a second stage
* adds the gain. Its PMOS runs at the load's current density, which holds
* sqone at the level of sqdio and leaves no systematic offset.
xmsqy    psq   sqone VCC VCC sg13_lv_pmos w=1.6u l=2u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xmsqc    psq   vptat sqcas GND sg13_lv_nmos w=20u l=2u ng=1 as=6p    ad=6p    ps=40.6u pd=40.6u
xmsqz    sqcas nbias GND GND sg13_lv_nmos w=2u   l=2u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u

* The sink's cascode sits on vptat like the input pairs, so the sink sees the
* tails' VDS and matches their current despite the low gds.

* Miller compensation
xcsq     sqone psq   cap_cmim w=18u l=18u

* ----------------------------------------------------------------------------
* Zero-TC servo current
* ----------------------------------------------------------------------------
* ISERVO = 0.18 IPTAT + VBE(IPTAT) / R2. Both terms scale as 1/R of rppd.
* The PTAT share is set a little under zero TC so that ISERVO times the
* servo's rppd, whose TC is positive, stays centred on 0.15 V. R2 and xmztp
* are set for vptat on six diode instances and for the cascoded drains, which
* keep ISERVO within 0.4 % of its earlier value and law.

* VBE to current
xmzt1    pzt   vptat zttail GND sg13_lv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xmzt2    ztmir vres  zttail GND sg13_lv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xmztt    zttail nbias GND GND   sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmztl1   ztmir ztmir VCC VCC    sg13_lv_pmos w=0.86u l=2u ng=1 as=0.26p ad=0.26p ps=2.3u pd=2.3u
xmztl2   pzt   ztmir VCC VCC    sg13_lv_pmos w=0.86u l=2u ng=1 as=0.26p ad=0.26p ps=2.3u pd=2.3u

* R2 current source and its output copy
xmztf    vres   pzt VCC VCC sg13_lv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmztc    servoc pzt VCC VCC sg13_lv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xrzt     vres GND GND rppd w=0.5u l=204.3u

* Miller compensation with a nulling resistor
* xmztf runs at only 7 uA, so without the resistor the Miller zero falls at
* 16 MHz in the right half plane and leaves no phase margin.
xczt     pzt   nztc cap_cmim w=34u l=34u
xrztc    nztc  vres GND rppd w=1u l=76u

* PTAT share of ISERVO
xmztp    servoc pgate VCC VCC sg13_lv_pmos w=1.25u l=2u ng=1 as=0.38p ad=0.38p ps=3.1u pd=3.1u

* ISERVO rests at 0.10 V, so a thick-oxide cascode with its gate on ground
* holds both thin-oxide drains one VSG above ground, within 1.32 V of VCC.
xmztka   ISERVO GND servoc VCC sg13_hv_pmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmztkb   ISERVO GND servoc VCC sg13_hv_pmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* ----------------------------------------------------------------------------
* VB replica loop
* ----------------------------------------------------------------------------
* Quarter-scale copy of a detector cell. The cell current is 4 x the replica
* current, set by the xmrep units (2.5 x IPTAT, 0.2 mA cells).

* 2.5 x IPTAT feed
xmrep1   vcol pgate VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmrep2   vcol pgate VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmrep3   vcol pgate VCC VCC sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* replica, Nx=1 matches Nx=4 at 4x current
xqrep    vcol vrepb vrepe GND npn13G2 Nx=1
xrrepb   VB    vrepb GND rppd w=1u l=15.3u
* 814 Ohm is four times the cell's 200 Ohm RDC and 3.6 Ohm of coil
xrrepe   vrepe GND   GND rppd w=1u l=2.862u

* The hv sense device holds vcol near VB so the replica keeps its VCE.
xmvsense vdrv  vcol  GND GND sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmvdiode vdrv  vdrv  VCC VCC sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmvdrive VB    vdrv  VCC VCC sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmvsink  VB    nbias GND GND sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u

* Miller compensation
xcvb     vcol VB cap_cmim w=28u l=28u

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------

* ITAIL, 2 x IPTAT2
* The receiving diode sits one NMOS VGS up, 0.24 V at fast_hot, so a
* thick-oxide cascode with its gate on ground keeps the pair within 1.32 V.
* The pair is 2.5 % wider than xmsquare because its drain now sits 0.3 V
* lower than xmsquare's, where before it sat 0.3 V higher; ITAIL keeps its
* value. Four cascode units keep the pair's VSD above 0.41 V at slow_cold.
xmtail1  tailc psq   VCC VCC sg13_lv_pmos w=8.2u l=2u ng=1 as=2.46p ad=2.46p ps=17u pd=17u
xmtail2  tailc psq   VCC VCC sg13_lv_pmos w=8.2u l=2u ng=1 as=2.46p ad=2.46p ps=17u pd=17u
xmtailka  ITAIL GND  tailc VCC sg13_hv_pmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmtailkb  ITAIL GND  tailc VCC sg13_hv_pmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmtailkc  ITAIL GND  tailc VCC sg13_hv_pmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmtailkd  ITAIL GND  tailc VCC sg13_hv_pmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* IEF, 2 x IPTAT
xmef1    IEF   pgate VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmef2    IEF   pgate VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* ITEST, IPTAT
xmtest   ITEST pgate VCC VCC sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

.ends ptat2_bias
