* ============================================================================
* brim_test.sp       1 GHz test drive and switched collector filters
* ============================================================================

.subckt brim_test VCC GND TEST_IN TEST_EN ITEST RF_RET DET REF

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
* Two high-voltage inverters on VCC lift TEST_EN to a full VCC swing. The
* first PMOS is weak, so a 1.08 V input still pulls its output low.

xm_invert_p   enable_n  TEST_EN   VCC  VCC  sg13_hv_pmos  w=1u   l=0.45u  ng=1
+             as=0.3p   ad=0.3p   ps=1.6u  pd=1.6u                  $ weak pull-up
xm_invert_n   enable_n  TEST_EN   GND  GND  sg13_hv_nmos  w=2u   l=0.45u  ng=1
+             as=0.6p   ad=0.6p   ps=2.6u  pd=2.6u                  $ small load on TEST_EN
xm_drive_p    enable    enable_n  VCC  VCC  sg13_hv_pmos  w=4u   l=0.45u  ng=1
+             as=1.2p   ad=1.2p   ps=4.6u  pd=4.6u
xm_drive_n    enable    enable_n  GND  GND  sg13_hv_nmos  w=2u   l=0.45u  ng=1
+             as=0.6p   ad=0.6p   ps=2.6u  pd=2.6u
cw_enable_n   enable_n  GND   5f                                 $ estimated wire load
cw_enable     enable    GND   5f                                 $ estimated wire load

* ----------------------------------------------------------------------------
* Current references
* ----------------------------------------------------------------------------
* ITEST always flows into its diode, so the NMOS gate line is settled when
* the test path wakes. Only the copy's drain is switched, and with it open
* every other branch of the block carries no current.

xm_diode      ITEST     ITEST     GND  GND  sg13_hv_nmos  w=4u   l=0.5u   ng=1
+             as=1.2p   ad=1.2p   ps=4.6u  pd=4.6u                $ unit finger, 20 uA
xm_copy       copy      ITEST     GND  GND  sg13_hv_nmos  w=40u  l=0.5u   ng=10
+             as=7.2p   ad=6p     ps=13.6u pd=3u                  $ ten units, 200 uA
xm_wake       pgate     enable    copy GND  sg13_hv_nmos  w=24u  l=0.45u  ng=6
+             as=3.6p   ad=3.6p   ps=1.8u  pd=1.8u                $ in the drain, wide so the copy stays saturated when hot
cw_itest      ITEST     GND   10f                                $ estimated wire load

* PMOS mirror
* The mirror is thin oxide, whose VSG leaves the NMOS copy its headroom at
* slow_cold. In mission mode the gate line is held at VCC, and the thick-oxide
* switch opens the reference branch, whose drain would otherwise rest at
* ground under the gate line. The reference's drain is then held at VCC,
* because left floating it settles near ground, 1.58 V below its gate.
xm_pdiode     pgate     pgate     VCC  VCC  sg13_lv_pmos  w=40u  l=0.5u   ng=8
+             as=7.5p   ad=6p     ps=14.8u pd=2.4u                $ 200 uA, 5 um fingers
xm_pref       pref      pgate     VCC  VCC  sg13_lv_pmos  w=320u l=0.5u   ng=64
+             as=49.5p  ad=48p    ps=29.8u pd=19.2u               $ eight units, 1.6 mA into the reference
xm_pswitch    bias_ref  enable_n  pref VCC  sg13_hv_pmos  w=560u l=0.45u  ng=112
+             as=85.5p  ad=84p    ps=43.8u pd=33.6u               $ closed in test mode, wide for its weak VSG when cold
xm_psource    collector pgate     VCC  VCC  sg13_lv_pmos  w=960u l=0.5u   ng=192
+             as=147p   ad=144p   ps=67.6u pd=57.6u               $ 24 units, 4.8 mA, RT carries the other 1.2 mA; 0.5 um long for its output resistance
xm_pull_up    pgate     enable    VCC  VCC  sg13_hv_pmos  w=2u   l=0.45u  ng=1
+             as=0.6p   ad=0.6p   ps=2.6u  pd=2.6u                  $ holds the mirror off in mission mode
xm_pref_up    pref      enable    VCC  VCC  sg13_hv_pmos  w=2u   l=0.45u  ng=1
+             as=0.6p   ad=0.6p   ps=2.6u  pd=2.6u                  $ holds the reference's drain at VCC in mission mode
cw_pgate      pgate     GND   10f                                $ estimated wire load
cw_pref       pref      GND   5f                                 $ estimated wire load

* ----------------------------------------------------------------------------
* Gain stage bias
* ----------------------------------------------------------------------------
* The reference is a quarter of the stage at equal density, with four times
* its emitter resistance, so the copy is a resistor and area ratio. Its base
* feed is four times the stage's, so both base currents drop the same
* voltage and beta leaves only the reference's share of them.

xq_bias       bias_ref  bias_b    bias_e  GND  npn13G2  Nx=4      $ a quarter of the stage's 16 units, 1.6 mA
xr_bias_e_a   bias_e    GND       GND  rppd  w=2u    l=1.27u      $ two RDC units in parallel, four times RE
xr_bias_e_b   bias_e    GND       GND  rppd  w=2u    l=1.27u
xr_bias_b     bias_ref  bias_b    GND  rppd  w=2u    l=30.5u      $ about 4 kOhm, four times the stage's feed
xr_base       bias_ref  base      GND  rppd  w=2u    l=7.42u      $ about 1 kOhm, off the signal at 1 GHz and quick to charge xc_in
cw_bias       bias_ref  GND   5f                                 $ estimated wire load

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* The tone at the pin, over RE plus re, sets the drive current. RT, the
* stage's load, is also the source resistance that RF_RET sees, so the
* stage is a Norton source whose open-circuit gain RT/(RE + re) is a
* resistor ratio. RE and RT are series and parallel copies of the core's
* RDC unit, so their heads and corners track it.
*
* The pin is terminated in about 67 Ohm, so the tester's own 50 Ohm, which
* no resistor corner moves, takes 43 % of the tone. The drive current then
* falls only as about the 0.6 power of the rppd corner, and the junction
* swing rises at res wcs as the matched carrier's does, while the cell
* current falls.

xr_pin_a      TEST_IN   GND       GND  rppd  w=2u    l=1.27u      $ pin termination, three RDC units in parallel, about 67 Ohm
xr_pin_b      TEST_IN   GND       GND  rppd  w=2u    l=1.27u
xr_pin_c      TEST_IN   GND       GND  rppd  w=2u    l=1.27u
xc_in         base      TEST_IN        cap_cmim  w=31.6u  l=31.6u  $ 1.5 pF, 106 Ohm at 1 GHz against the 1 kOhm feed
xq_gain_a     collector base  emitter  GND  npn13G2  Nx=8        $ 6.4 mA in 16 units, peak drive near 40 % when cold
xq_gain_b     collector base  emitter  GND  npn13G2  Nx=8
xr_emitter_a  emitter   GND       GND  rppd  w=2u    l=1.27u      $ RE, eight RDC units in parallel, about 25 Ohm
xr_emitter_b  emitter   GND       GND  rppd  w=2u    l=1.27u
xr_emitter_c  emitter   GND       GND  rppd  w=2u    l=1.27u
xr_emitter_d  emitter   GND       GND  rppd  w=2u    l=1.27u
xr_emitter_e  emitter   GND       GND  rppd  w=2u    l=1.27u
xr_emitter_f  emitter   GND       GND  rppd  w=2u    l=1.27u
xr_emitter_g  emitter   GND       GND  rppd  w=2u    l=1.27u
xr_emitter_h  emitter   GND       GND  rppd  w=2u    l=1.27u
xr_load_a     VCC       load_mid  GND  rppd  w=2u    l=1.27u      $ RT, two RDC units in series, about 400 Ohm
xr_load_b     load_mid  collector GND  rppd  w=2u    l=1.27u
cw_in         TEST_IN   GND   10f                                $ estimated wire load
cp_in         base      GND   8f                                 $ estimated bottom-plate parasitic of xc_in
cw_base       base      GND   5f                                 $ estimated wire load
cw_collector  collector GND   15f                                $ estimated wire load
cw_emitter    emitter   GND   5f                                 $ estimated wire load

* ----------------------------------------------------------------------------
* Arm into RF_RET
* ----------------------------------------------------------------------------
* The series switch opens the arm in mission mode, so RT neither loads
* RF_RET nor adds its noise there. Its gate is fed through a resistor, so at
* 1 GHz the gate rides on the channel and its 0.25 pF does not load the arm.
* The arm node rests at ground, near RF_RET's level, and its clamp holds it
* below 1 V when a fast supply ramp lifts the collector.

xc_arm        collector arm            cap_cmim  w=44.7u  l=44.7u  $ 3 pF, bottom plate on the collector
xr_arm_gate   TEST_EN   arm_gate  GND  rppd  w=0.5u  l=38u        $ about 20 kOhm, lets the gate ride on the channel
xm_arm        arm       arm_gate  RF_RET  GND  sg13_lv_nmos  w=130u  l=0.13u  ng=26
+             as=21p    ad=19.5p  ps=18.4u pd=7.8u               $ about 6 Ohm at 1.08 V
xr_arm        arm       GND       GND  rhigh  w=0.5u  l=61u       $ about 200 kOhm bleed, draws nothing from RF_RET
xq_arm_clamp  arm       arm       GND  GND  npn13G2  Nx=1
cp_arm        collector GND   12f                                $ estimated bottom-plate parasitic of xc_arm
cw_arm        arm       GND   10f                                $ estimated wire load
cw_arm_gate   arm_gate  GND   5f                                 $ estimated wire load
cw_ret        RF_RET    GND   20f                                $ estimated wire load, run to the core pin

* ----------------------------------------------------------------------------
* Switched collector filters
* ----------------------------------------------------------------------------
* Bottom plates rest at ground through high-value bleeds, so each switch
* sees no collector DC and closes without a kick. A clamp holds the plate
* below 1 V when a fast supply ramp drags it up behind the collector, which
* keeps the thin-oxide switch within its rating. In mission mode the plate's
* own parasitic and the open switch load the collector through the large
* plate, so the switch gate is fed through a resistor and rides on the
* plate. DET and REF get identical copies.

xc_det1       DET       det_plate      cap_cmim  w=100u  l=100u  $ two 15 pF plates, 5.3 Ohm at 1 GHz
xc_det2       DET       det_plate      cap_cmim  w=100u  l=100u
xr_det_gate   TEST_EN   det_gate  GND  rppd  w=0.5u  l=38u        $ about 20 kOhm
xm_det        det_plate det_gate  GND  GND  sg13_lv_nmos  w=300u  l=0.13u  ng=60
+             as=46.5p  ad=45p    ps=28.6u pd=18u                $ about 2 Ohm at 1.08 V gate drive
xr_det        det_plate GND       GND  rhigh  w=0.5u  l=61u       $ about 200 kOhm bleed
xq_det_clamp  det_plate det_plate GND  GND  npn13G2  Nx=1
cp_det        det_plate GND   120f                               $ estimated bottom-plate parasitic
cw_det        DET       GND   10f                                $ estimated wire load

xc_ref1       REF       ref_plate      cap_cmim  w=100u  l=100u
xc_ref2       REF       ref_plate      cap_cmim  w=100u  l=100u
xr_ref_gate   TEST_EN   ref_gate  GND  rppd  w=0.5u  l=38u
xm_ref        ref_plate ref_gate  GND  GND  sg13_lv_nmos  w=300u  l=0.13u  ng=60
+             as=46.5p  ad=45p    ps=28.6u pd=18u
xr_ref        ref_plate GND       GND  rhigh  w=0.5u  l=61u
xq_ref_clamp  ref_plate ref_plate GND  GND  npn13G2  Nx=1
cp_ref        ref_plate GND   120f                               $ estimated bottom-plate parasitic
cw_ref        REF       GND   10f                                $ estimated wire load

cw_test_en    TEST_EN   GND   20f                                $ estimated wire load

.ends brim_test
