* ============================================================================
* brim_sub.sp        subtracting pair, zero-level servo and output follower
* ============================================================================

.subckt brim_sub VCC GND DET REF ITAIL IEF ISERVO OUT

* ----------------------------------------------------------------------------
* Pair input dividers
* ----------------------------------------------------------------------------
* A compensated 0.70 divider drops the bases from near VCC to about 1.05 V,
* so the pair keeps its forward VBC low at 1.58 V and its tail headroom at
* 1.43 V. The capacitors hold the ratio flat to the envelope band, and their
* size sets the divider's kT/C noise.
xr_top_d   DET   PB_D  GND   rppd     w=1u    l=33.6u
xr_bot_d   PB_D  GND   GND   rppd     w=1u    l=79.7u
xc_top_d   DET   PB_D        cap_cmim w=51u   l=51u
xc_bot_d   PB_D  GND         cap_cmim w=33u   l=33u

xr_top_r   REF   PB_R  GND   rppd     w=1u    l=33.6u
xr_bot_r   PB_R  GND   GND   rppd     w=1u    l=79.7u
xc_top_r   REF   PB_R        cap_cmim w=51u   l=51u
xc_bot_r   PB_R  GND         cap_cmim w=33u   l=33u

* ----------------------------------------------------------------------------
* Subtracting pair
* ----------------------------------------------------------------------------
* Four Nx=1 instances a side average the kit's per-instance area spread.
* The npn13G2 Nx=1 table gives 55 GHz of fT at 50 uA and 27 C, near the
* 60 uA that each instance carries.
* 400 Ohm on each instance is 100 Ohm a side, near re at the 27 C tail.
xq_d1      PC    PB_D  ED1   GND  npn13G2 Nx=1
xq_d2      PC    PB_D  ED2   GND  npn13G2 Nx=1
xq_d3      PC    PB_D  ED3   GND  npn13G2 Nx=1
xq_d4      PC    PB_D  ED4   GND  npn13G2 Nx=1
xr_ed1     ED1   TAIL  GND   rppd     w=1u    l=1.27u
xr_ed2     ED2   TAIL  GND   rppd     w=1u    l=1.27u
xr_ed3     ED3   TAIL  GND   rppd     w=1u    l=1.27u
xr_ed4     ED4   TAIL  GND   rppd     w=1u    l=1.27u

* Reference side collectors go straight to VCC, so they cannot saturate
xq_r1      VCC   PB_R  ER1   GND  npn13G2 Nx=1
xq_r2      VCC   PB_R  ER2   GND  npn13G2 Nx=1
xq_r3      VCC   PB_R  ER3   GND  npn13G2 Nx=1
xq_r4      VCC   PB_R  ER4   GND  npn13G2 Nx=1
xr_er1     ER1   TAIL  GND   rppd     w=1u    l=1.27u
xr_er2     ER2   TAIL  GND   rppd     w=1u    l=1.27u
xr_er3     ER3   TAIL  GND   rppd     w=1u    l=1.27u
xr_er4     ER4   TAIL  GND   rppd     w=1u    l=1.27u

* Pair load
* 6.1 kOhm gives 0.78 V of standing drop from the slow_cold tail at -40 C
* before any bleed, above the 0.59 V that the zero level needs at 1.58 V
xr_load    VCC   PC    GND   rppd     w=1u    l=23.3u

* ----------------------------------------------------------------------------
* Tail and follower sinks
* ----------------------------------------------------------------------------
* Every mirror here is built of 4 um fingers, so the ratios are finger counts
* ITAIL arrives as 40 uA of IPTAT2, and the tail is 12 times that
xm_tail_in ITAIL ITAIL GND GND sg13_lv_nmos w=16u  l=2u ng=4
+ as=2.8p  ad=2.8p  ps=21u  pd=21u
* The single-ended output takes half of any tail noise, so the tail gates
* sit behind a 160 kHz low-pass that strips the squarer loop's noise.
xr_tail_f  ITAIL TAIL_G GND  rhigh    w=0.5u  l=73.5u
xc_tail_f  TAIL_G GND        cap_cmim w=57.7u l=57.7u
* 2 um length for matching between the tail and the replica's tail, whose
* difference moves the zero level by the whole standing drop
xm_tail    TAIL  TAIL_G GND GND sg13_lv_nmos w=192u l=2u ng=48
+ as=34p   ad=34p   ps=256u pd=256u
xm_tail_x  TAIL_X TAIL_G GND GND sg13_lv_nmos w=96u l=2u ng=24
+ as=17p   ad=17p   ps=128u pd=128u

* IEF arrives as 40 uA of IPTAT
xm_ef_in   IEF   IEF   GND GND sg13_lv_nmos w=8u   l=1u ng=2
+ as=1.4p  ad=1.4p  ps=10.7u pd=10.7u
xm_ef      OUT   IEF   GND GND sg13_lv_nmos w=40u  l=1u ng=10
+ as=7.1p  ad=7.1p  ps=53u  pd=53u
xm_ef_x    OUT_X IEF   GND GND sg13_lv_nmos w=20u  l=1u ng=5
+ as=3.6p  ad=3.6p  ps=27u  pd=27u
xm_amp_in  AMP_B IEF   GND GND sg13_lv_nmos w=4u   l=1u ng=1
+ as=1.4p  ad=1.4p  ps=8.7u pd=8.7u

* ----------------------------------------------------------------------------
* Output follower
* ----------------------------------------------------------------------------
* Nx=8 at 0.2 mA runs at the density of the Nx=4 table's 0.1 mA row, whose
* VBE of 0.823 V at -40 C leaves about 50 mV more swing than a unit device
xq_ef      VCC   PC    OUT   GND  npn13G2 Nx=8

* ----------------------------------------------------------------------------
* Zero-level replica
* ----------------------------------------------------------------------------
* A half-size pair, with half of the pair's load and of the follower on its
* DET side, at zero signal. Its REF side keeps the real pair's unequal VCE,
* whose Early effect would otherwise put 16 mV between the two outputs at
* fast_hot. Its own divider keeps its base current off the pair's REF divider,
* and an equal dummy divider on DET keeps the two collectors loaded alike.
xr_top_x   REF   PB_X  GND   rppd     w=1u    l=67.5u
xr_bot_x   PB_X  GND   GND   rppd     w=1u    l=159.7u
xr_top_y   DET   PB_Y  GND   rppd     w=1u    l=67.5u
xr_bot_y   PB_Y  GND   GND   rppd     w=1u    l=159.7u
xc_bot_x   PB_X  GND         cap_cmim w=20u   l=20u
xq_x1      PC_X  PB_X  EX1   GND  npn13G2 Nx=1
xq_x2      PC_X  PB_X  EX2   GND  npn13G2 Nx=1
xr_ex1     EX1   TAIL_X GND  rppd     w=1u    l=1.27u
xr_ex2     EX2   TAIL_X GND  rppd     w=1u    l=1.27u
xq_x3      VCC   PB_X  EX3   GND  npn13G2 Nx=1
xq_x4      VCC   PB_X  EX4   GND  npn13G2 Nx=1
xr_ex3     EX3   TAIL_X GND  rppd     w=1u    l=1.27u
xr_ex4     EX4   TAIL_X GND  rppd     w=1u    l=1.27u
xr_load_x  VCC   PC_X  GND   rppd     w=1u    l=46.9u
xq_ef_x    VCC   PC_X  OUT_X GND  npn13G2 Nx=4
* 40 kOhm copies half of the 20 kOhm output load
xr_out_x   OUT_X GND   GND   rppd     w=1u    l=153.6u

* ----------------------------------------------------------------------------
* Zero-level servo
* ----------------------------------------------------------------------------
* ISERVO is 10 uA with no temperature drift, into 15 kOhm for the 0.15 V level
xr_zero    ISERVO GND  GND   rppd     w=1u    l=57.4u
xc_zero    ISERVO GND        cap_cmim w=10u   l=10u

* Amplifier tail, from IEF through a PMOS mirror
xm_amp_b   AMP_B AMP_B VCC VCC sg13_hv_pmos w=4u l=1u ng=1
+ as=1.4p  ad=1.4p  ps=8.7u pd=8.7u
xm_amp_t   AMP_S AMP_B VCC VCC sg13_hv_pmos w=4u l=1u ng=1
+ as=1.4p  ad=1.4p  ps=8.7u pd=8.7u

* PMOS input pair, since both inputs sit at 0.15 V
* Thin oxide holds here because the common source never rises more than one
* VSG above the higher input.
xm_amp_z   AMP_D ISERVO AMP_S AMP_S sg13_lv_pmos w=8u l=2u ng=2
+ as=1.4p  ad=1.4p  ps=10.7u pd=10.7u
xm_amp_x   AMP_O OUT_X AMP_S AMP_S sg13_lv_pmos w=8u l=2u ng=2
+ as=1.4p  ad=1.4p  ps=10.7u pd=10.7u
xm_amp_md  AMP_D AMP_D GND GND sg13_lv_nmos w=4u l=2u ng=1
+ as=1.4p  ad=1.4p  ps=8.7u pd=8.7u
xm_amp_mo  AMP_O AMP_D GND GND sg13_lv_nmos w=4u l=2u ng=1
+ as=1.4p  ad=1.4p  ps=8.7u pd=8.7u
* Dominant pole of the servo loop, 10 pF for a crossover near 4 MHz
xc_amp     AMP_O GND         cap_cmim w=81.6u l=81.6u

* labelled probe, loop break for the stability bench
v_servo_probe  CTL_G AMP_O 0
i_servo_inject GND   AMP_O 0

* Bleed control
* The amplifier's output cannot reach the bleed gates' range near VCC, so
* it steers a current that a PMOS diode mirrors into the bleeds. The control
* device runs at the mirror's current density, which keeps the amplifier's
* systematic offset small, and a thick-oxide cascode with its gate on VCC
* keeps its drain below 1 V.
xm_ctl     CTL   CTL_G GND GND sg13_lv_nmos w=16u l=2u ng=4
+ as=2.8p  ad=2.8p  ps=22u  pd=22u
xm_ctl_c   BLEED VCC   CTL GND sg13_hv_nmos w=16u l=0.5u ng=4
+ as=2.8p  ad=2.8p  ps=22u  pd=22u
xm_ctl_d   BLEED BLEED VCC VCC sg13_lv_pmos w=22.5u l=0.5u ng=3
+ as=2.6p  ad=2.6p  ps=19u  pd=19u
xc_bleed   BLEED VCC         cap_cmim w=20u   l=20u

* Bleeds, real and replica at eight and four times the control diode
* At 0.1 mA the real bleed's 360 squares run near an inversion coefficient
* of 1 (the sg13_lv_pmos table's Ispec is about 0.23 uA a square).
* Thin oxide holds because a bleed's drain cannot fall below the saturated
* pair's collector, about 0.3 V. Weak inversion keeps the real bleed in
* saturation up to 0.2 V of VSD at full output swing. The real bleed lies
* outside the loop, so its gate is low-passed at 2 MHz to keep the control
* diode's and the servo's noise off the output.
xr_bleed_f BLEED BLEED_F VCC rhigh    w=0.5u  l=7.35u
xc_bleed_f BLEED_F VCC       cap_cmim w=51.6u l=51.6u
xm_bleed   PC    BLEED_F VCC VCC sg13_lv_pmos w=180u l=0.5u ng=24
+ as=20.4p ad=20.4p ps=136u pd=136u
xm_bleed_x PC_X  BLEED VCC VCC sg13_lv_pmos w=90u  l=0.5u ng=12
+ as=10.2p ad=10.2p ps=68u  pd=68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
c_wire_pc  PC    GND  15f
c_wire_out OUT   GND  20f
c_wire_pbd PB_D  GND  10f
c_wire_pbr PB_R  GND  10f
c_wire_t   TAIL  GND  10f

.ends brim_sub
