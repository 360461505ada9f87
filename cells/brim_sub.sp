* ============================================================================
* brim_sub.sp        subtracting pair, zero-level servo and output follower
* ============================================================================

.subckt brim_sub VCC GND DET REF ITAIL IEF ISERVO OUT

* ----------------------------------------------------------------------------
* Pair input dividers
* ----------------------------------------------------------------------------
* 9.1 kOhm over 30.3 kOhm is a ratio of 0.77 at 27 C. The bottom leg is
* 80 % rhigh, whose negative TC raises the ratio to 0.81 at -40 C, where the
* tail needs headroom, and lowers it to 0.70 at 125 C, where the pair's
* forward VBC binds. The legs are 4 um wide so that their ratio spreads by
* well under the pair's own offset.
xr_top_d   DET   PB_D  GND   rppd     w=4u    l=140u
xr_bp_d    PB_D  RB_D  GND   rppd     w=4u    l=92u
xr_bh_d    RB_D  GND   GND   rhigh    w=4u    l=70u
* 0.95 and 0.14 pF, with the pair's 0.14 pF at the base, match the legs
* at 27 C. rhigh's TC detunes them by about +10 % at 125 C and -5 % at
* -40 C, so they are kept small: the detuning then settles in 8 ns, and
* the kT/C noise rises to about 60 uV.
xc_top_d   DET   PB_D        cap_cmim w=25.4u l=25.4u
xc_bot_d   PB_D  GND         cap_cmim w=9.6u  l=9.6u

xr_top_r   REF   PB_R  GND   rppd     w=4u    l=140u
xr_bp_r    PB_R  RB_R  GND   rppd     w=4u    l=92u
xr_bh_r    RB_R  GND   GND   rhigh    w=4u    l=70u
xc_top_r   REF   PB_R        cap_cmim w=25.4u l=25.4u
xc_bot_r   PB_R  GND         cap_cmim w=9.6u  l=9.6u

* ----------------------------------------------------------------------------
* Subtracting pair
* ----------------------------------------------------------------------------
* Eight Nx=1 instances a side average eight area draws, for a VBE offset of
* 1.3 mV sigma. Each carries 50 uA at 27 C, near the 55 GHz fT of the
* npn13G2 Nx=1 table.
xq_d1      PC    PB_D  ED    GND  npn13G2 Nx=1
xq_d2      PC    PB_D  ED    GND  npn13G2 Nx=1
xq_d3      PC    PB_D  ED    GND  npn13G2 Nx=1
xq_d4      PC    PB_D  ED    GND  npn13G2 Nx=1
xq_d5      PC    PB_D  ED    GND  npn13G2 Nx=1
xq_d6      PC    PB_D  ED    GND  npn13G2 Nx=1
xq_d7      PC    PB_D  ED    GND  npn13G2 Nx=1
xq_d8      PC    PB_D  ED    GND  npn13G2 Nx=1

* Degeneration of 336 Ohm a side, 88 % rhigh. rhigh's process spread raises
* the gain at fast_hot and lowers it at slow_cold, where the -30 dBm slope
* and the -5 dBm swing bind. Its negative TC costs +0.5 dB of equivalent
* input at 125 C in the drift row, which the tail's law keeps that small.
xr_ep_d    ED    EM_D  GND   rppd     w=8u    l=1u
xr_eh_d    EM_D  TAIL  GND   rhigh    w=16u   l=3u

xq_r1      PC_R  PB_R  ER    GND  npn13G2 Nx=1
xq_r2      PC_R  PB_R  ER    GND  npn13G2 Nx=1
xq_r3      PC_R  PB_R  ER    GND  npn13G2 Nx=1
xq_r4      PC_R  PB_R  ER    GND  npn13G2 Nx=1
xq_r5      PC_R  PB_R  ER    GND  npn13G2 Nx=1
xq_r6      PC_R  PB_R  ER    GND  npn13G2 Nx=1
xq_r7      PC_R  PB_R  ER    GND  npn13G2 Nx=1
xq_r8      PC_R  PB_R  ER    GND  npn13G2 Nx=1
xr_ep_r    ER    EM_R  GND   rppd     w=8u    l=1u
xr_eh_r    EM_R  TAIL  GND   rhigh    w=16u   l=3u

* Pair loads
* 2.17 kOhm gives a pair gain of 2.8 and 0.87 V of standing drop from the
* 27 C tail before any bleed. The reference side's 0.93 kOhm brings its VCE
* toward the detector side's and keeps its forward VBC below 0.3 V at
* -5 dBm.
xr_load    VCC   PC    GND   rppd     w=4u    l=33.0u
* A sink under the load adds standing drop without gain where the servo
* needs it, at -40 C and 1.58 V, and fades towards 125 C, where the bleed's
* headroom binds the top of the swing (sink reference below). A thick-oxide
* cascode with its gate on VCC keeps the sink's drain below 1.1 V while the
* load's node swings to VCC.
xm_sink    PC_S  SNK_G GND GND sg13_lv_nmos w=10u l=2u ng=1
+ as=1.7p  ad=1.7p  ps=12u  pd=12u
xm_sink_c  PC    VCC   PC_S GND sg13_hv_nmos w=4u l=0.5u ng=1
+ as=1.4p  ad=1.4p  ps=11u  pd=11u
xr_load_r  VCC   PC_R  GND   rppd     w=4u    l=14u

* ----------------------------------------------------------------------------
* Tail and follower sinks
* ----------------------------------------------------------------------------
* IEF arrives as 40 uA of IPTAT and ITAIL as 40 uA of IPTAT2. One sixth of
* the IPTAT2 is taken out of the IEF diode, which then carries 33 uA that
* moves as 0.81 at -40 C and 1.24 at 125 C of its 27 C value. Every mirror
* here is built of 10 um by 2 um fingers, so the ratios are finger counts.
xm_ef_in   IEF   IEF   GND GND sg13_lv_nmos w=20u  l=2u ng=2
+ as=3.4p  ad=3.4p  ps=24u  pd=24u
xm_sq_in   ITAIL ITAIL GND GND sg13_lv_nmos w=60u  l=2u ng=6
+ as=10.2p ad=10.2p ps=72u  pd=72u
xm_sq_sub  IEF   ITAIL GND GND sg13_lv_nmos w=10u  l=2u ng=1
+ as=1.7p  ad=1.7p  ps=12u  pd=12u

* The single-ended output takes half of any tail noise, so the tail gates
* sit behind a low-pass near 80 kHz, the mirror gates' capacitance included.
xr_tail_f  IEF   TAIL_G GND  rhigh    w=0.5u  l=40u
xc_tail_f  TAIL_G GND        cap_cmim w=50u   l=50u
* TAIL follows the signal and kicks the gate through the tail's Cgd. PC
* moves the other way, six times as far, so a sixth of that Cgd from PC
* cancels the kick.
xc_tail_n  PC    TAIL_G      cap_cmim w=5.7u  l=5.7u

* 0.8 mA tail, and a 0.4 mA replica tail of half its 960 um2. The tail's
* law keeps the standing drop at -40 C and 1.58 V near the zero level's need
* without a large bleed at 125 C.
xm_tail    TAIL  TAIL_G GND GND sg13_lv_nmos w=480u l=2u ng=48
+ as=81.6p ad=81.6p ps=576u pd=576u
xm_tail_x  TAIL_X TAIL_G GND GND sg13_lv_nmos w=240u l=2u ng=24
+ as=40.8p ad=40.8p ps=288u pd=288u

* Sink reference
* Five fingers of the tail's reference (83 uA) less nine of IPTAT2 (60 uA)
* leave 23 uA at 27 C, 31 uA at -40 C and nothing from about 110 C up, where
* the difference turns negative and the diode shuts off. SNK_N then rests
* near ground, so a thick-oxide cascode with its gate on ground holds the
* thin-oxide mirror's drain about one VGS up.
xm_snk_b   SNK_P IEF   GND GND sg13_lv_nmos w=50u  l=2u ng=5
+ as=8.5p  ad=8.5p  ps=60u  pd=60u
xm_snk_pd  SNK_P SNK_P VCC VCC sg13_lv_pmos w=40u  l=2u ng=4
+ as=6.8p  ad=6.8p  ps=48u  pd=48u
xm_snk_pm  SNK_C SNK_P VCC VCC sg13_lv_pmos w=40u  l=2u ng=4
+ as=6.8p  ad=6.8p  ps=48u  pd=48u
xm_snk_pc  SNK_N GND   SNK_C VCC sg13_hv_pmos w=20u  l=0.5u ng=2
+ as=3.4p  ad=3.4p  ps=24u  pd=24u
xm_snk_q   SNK_N ITAIL GND GND sg13_lv_nmos w=90u  l=2u ng=9
+ as=15.3p ad=15.3p ps=108u pd=108u
xm_snk_d   SNK_N SNK_N GND GND sg13_lv_nmos w=10u  l=2u ng=1
+ as=1.7p  ad=1.7p  ps=12u  pd=12u
xr_snk_f   SNK_N SNK_G GND   rhigh    w=0.5u  l=40u
xc_snk_f   SNK_G GND         cap_cmim w=30u   l=30u

* 0.2 mA sinks for the output follower and its replica
* Their gates hang on a diode of their own, fed from the servo's PMOS
* mirror, since OUT's swing through the sinks' Cgd otherwise moves IEF and
* with it every mirror of the block.
xm_ef_p    EF_G  AMP_B VCC VCC sg13_hv_pmos w=4u l=1u ng=1
+ as=1.4p  ad=1.4p  ps=8.7u pd=8.7u
xm_ef_d    EF_G  EF_G  GND GND sg13_lv_nmos w=5u   l=1u ng=1
+ as=0.9p  ad=0.9p  ps=7u   pd=7u
xm_ef_c    GND   EF_G  GND GND sg13_lv_nmos w=50u  l=4u ng=5
+ as=8.5p  ad=8.5p  ps=60u  pd=60u
* OUT moves with PC and PC_R the other way, so a capacitor from PC_R
* cancels the kick of the real sink's Cgd.
xc_ef_n    PC_R  EF_G        cap_cmim w=7.6u  l=7.6u
xm_ef      OUT   EF_G  GND GND sg13_lv_nmos w=60u  l=1u ng=12
+ as=10.2p ad=10.2p ps=84u  pd=84u
xm_ef_x    OUT_X EF_G  GND GND sg13_lv_nmos w=60u  l=1u ng=12
+ as=10.2p ad=10.2p ps=84u  pd=84u
xm_amp_in  AMP_B IEF   GND GND sg13_lv_nmos w=10u  l=2u ng=1
+ as=1.7p  ad=1.7p  ps=12u  pd=12u

* ----------------------------------------------------------------------------
* Output follower
* ----------------------------------------------------------------------------
* Six Nx=1 instances at 0.2 mA. A larger follower would give more swing
* under VCC but less VBC margin to the pair at 125 C and 1.58 V.
xq_ef1     VCC   PC    OUT   GND  npn13G2 Nx=1
xq_ef2     VCC   PC    OUT   GND  npn13G2 Nx=1
xq_ef3     VCC   PC    OUT   GND  npn13G2 Nx=1
xq_ef4     VCC   PC    OUT   GND  npn13G2 Nx=1
xq_ef5     VCC   PC    OUT   GND  npn13G2 Nx=1
xq_ef6     VCC   PC    OUT   GND  npn13G2 Nx=1

* ----------------------------------------------------------------------------
* Zero-level replica
* ----------------------------------------------------------------------------
* A copy of the pair's detector side at zero signal: eight instances on the
* same degeneration, half the tail, the same load, a bleed equal to the real
* one and a follower equal to the output follower. Its collector current is
* set by its tail, so no VBE offset of its own reaches the zero level.
* Its base divider hangs on REF and an equal dummy on DET keeps the two
* collectors loaded alike.
xr_top_x   REF   PB_X  GND   rppd     w=4u    l=140u
xr_bp_x    PB_X  RB_X  GND   rppd     w=4u    l=92u
xr_bh_x    RB_X  GND   GND   rhigh    w=4u    l=70u
xc_bot_x   PB_X  GND         cap_cmim w=20u   l=20u
xr_top_y   DET   PB_Y  GND   rppd     w=4u    l=140u
xr_bp_y    PB_Y  RB_Y  GND   rppd     w=4u    l=92u
xr_bh_y    RB_Y  GND   GND   rhigh    w=4u    l=70u

xq_x1      PC_X  PB_X  EX    GND  npn13G2 Nx=1
xq_x2      PC_X  PB_X  EX    GND  npn13G2 Nx=1
xq_x3      PC_X  PB_X  EX    GND  npn13G2 Nx=1
xq_x4      PC_X  PB_X  EX    GND  npn13G2 Nx=1
xq_x5      PC_X  PB_X  EX    GND  npn13G2 Nx=1
xq_x6      PC_X  PB_X  EX    GND  npn13G2 Nx=1
xq_x7      PC_X  PB_X  EX    GND  npn13G2 Nx=1
xq_x8      PC_X  PB_X  EX    GND  npn13G2 Nx=1
xr_ep_x    EX    EM_X  GND   rppd     w=8u    l=1u
xr_eh_x    EM_X  TAIL_X GND  rhigh    w=16u   l=3u

xr_load_x  VCC   PC_X  GND   rppd     w=4u    l=33.0u
* the replica's copy of the sink
xm_sink_x  PX_S  SNK_G GND GND sg13_lv_nmos w=10u l=2u ng=1
+ as=1.7p  ad=1.7p  ps=12u  pd=12u
xm_sink_xc PC_X  VCC   PX_S GND sg13_hv_nmos w=4u l=0.5u ng=1
+ as=1.4p  ad=1.4p  ps=11u  pd=11u
xq_efx1    VCC   PC_X  OUT_X GND  npn13G2 Nx=1
xq_efx2    VCC   PC_X  OUT_X GND  npn13G2 Nx=1
xq_efx3    VCC   PC_X  OUT_X GND  npn13G2 Nx=1
xq_efx4    VCC   PC_X  OUT_X GND  npn13G2 Nx=1
xq_efx5    VCC   PC_X  OUT_X GND  npn13G2 Nx=1
xq_efx6    VCC   PC_X  OUT_X GND  npn13G2 Nx=1
* 20 kOhm copies the monitor ADC buffer's load
xr_out_x   OUT_X GND   GND   rppd     w=1u    l=76.8u

* ----------------------------------------------------------------------------
* Zero-level servo
* ----------------------------------------------------------------------------
* ISERVO is 10 uA with no temperature drift, into 10 kOhm for the 0.10 V
* level, which leaves 50 mV more swing than 0.15 V did
xr_zero    ISERVO GND  GND   rppd     w=1u    l=38.2u
xc_zero    ISERVO GND        cap_cmim w=10u   l=10u

* Amplifier tail, from IEF through a PMOS mirror
xm_amp_b   AMP_B AMP_B VCC VCC sg13_hv_pmos w=4u l=1u ng=1
+ as=1.4p  ad=1.4p  ps=8.7u pd=8.7u
xm_amp_t   AMP_S AMP_B VCC VCC sg13_hv_pmos w=4u l=1u ng=1
+ as=1.4p  ad=1.4p  ps=8.7u pd=8.7u

* PMOS input pair, since both inputs sit at 0.10 V. 128 um2 a side holds
* its offset near 0.5 mV. Thin oxide holds here because the common source
* never rises more than one VSG above the higher input.
xm_amp_z   AMP_D ISERVO AMP_S AMP_S sg13_lv_pmos w=32u l=4u ng=4
+ as=5.6p  ad=5.6p  ps=44u  pd=44u
xm_amp_x   AMP_O OUT_X AMP_S AMP_S sg13_lv_pmos w=32u l=4u ng=4
+ as=5.6p  ad=5.6p  ps=44u  pd=44u
xm_amp_md  AMP_D AMP_D GND GND sg13_lv_nmos w=32u l=4u ng=4
+ as=5.6p  ad=5.6p  ps=44u  pd=44u
xm_amp_mo  AMP_O AMP_D GND GND sg13_lv_nmos w=32u l=4u ng=4
+ as=5.6p  ad=5.6p  ps=44u  pd=44u
* Dominant pole of the servo loop
xc_amp     AMP_O GND         cap_cmim w=81.6u l=81.6u

* Bleed control
* The control device is a copy of the amplifier's mirror diode and carries
* about the same 8 uA at the typical bleed current, so the amplifier's
* output sits near its diode's level. Both are 32 um by 4 um, which keeps the
* amplifier's PMOS inputs saturated at 0.10 V and its systematic offset
* within 3 mV. A thick-oxide cascode with its gate on VCC keeps its drain
* below 1 V.
xm_ctl     CTL   AMP_O GND GND sg13_lv_nmos w=32u l=4u ng=4
+ as=5.6p  ad=5.6p  ps=44u  pd=44u
xm_ctl_c   BLEED VCC   CTL GND sg13_hv_nmos w=16u l=0.5u ng=4
+ as=2.8p  ad=2.8p  ps=22u  pd=22u
xm_ctl_d   BLEED BLEED VCC VCC sg13_lv_pmos w=22.5u l=0.5u ng=3
+ as=2.6p  ad=2.6p  ps=19u  pd=19u
xc_bleed   BLEED VCC         cap_cmim w=20u   l=20u

* Bleeds, real and replica at eight times the control diode
* At 0.1 mA the bleed's 360 squares run near an inversion coefficient of 1
* and stay saturated down to 0.1 V of VSD at full output swing. Thin oxide
* holds because a bleed's drain cannot fall below the pair's collector,
* about 0.8 V. The real bleed lies outside the loop, so its gate is
* low-passed at 2 MHz to keep the control diode's and the servo's noise off
* the output.
xr_bleed_f BLEED BLEED_F VCC rhigh    w=0.5u  l=7.35u
xc_bleed_f BLEED_F VCC       cap_cmim w=51.6u l=51.6u
xm_bleed   PC    BLEED_F VCC VCC sg13_lv_pmos w=180u l=0.5u ng=24
+ as=20.4p ad=20.4p ps=136u pd=136u
* PC's swing kicks the filtered gate through the bleed's Cgd. PC_R moves
* the other way by the ratio of the two loads, so 2.3 times that Cgd from
* PC_R cancels the kick.
xc_bleed_n PC_R  BLEED_F     cap_cmim w=10.8u l=10.8u
xm_bleed_x PC_X  BLEED VCC VCC sg13_lv_pmos w=180u l=0.5u ng=24
+ as=20.4p ad=20.4p ps=136u pd=136u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
c_wire_pc  PC    GND  20f
c_wire_out OUT   GND  20f
c_wire_pbd PB_D  GND  10f
c_wire_pbr PB_R  GND  10f
c_wire_t   TAIL  GND  15f

.ends brim_sub
