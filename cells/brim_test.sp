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

* The PMOS mirror is thick oxide because the reference branch's drain rests
* at ground with the gate line at VCC in mission mode.
xm_pdiode     pgate     pgate     VCC  VCC  sg13_hv_pmos  w=40u  l=0.5u   ng=8
+             as=7.5p   ad=6p     ps=14.8u pd=2.4u                $ 200 uA
xm_pref       bias_ref  pgate     VCC  VCC  sg13_hv_pmos  w=40u  l=0.5u   ng=8
+             as=7.5p   ad=6p     ps=14.8u pd=2.4u                $ 200 uA into the bias diode
xm_psource    collector pgate     VCC  VCC  sg13_hv_pmos  w=300u l=0.5u   ng=60
+             as=46.5p  ad=45p    ps=28.6u pd=18u                 $ 1.3 mA, about half the stage current
xm_pull_up    pgate     enable    VCC  VCC  sg13_hv_pmos  w=2u   l=0.45u  ng=1
+             as=0.6p   ad=0.6p   ps=2.6u  pd=2.6u                  $ holds the mirror off in mission mode
xc_pgate      pgate     VCC            cap_cmim  w=25.8u  l=25.8u  $ 1 pF holds the source's gate against its drain swing
cw_pgate      pgate     GND   10f                                $ estimated wire load

* ----------------------------------------------------------------------------
* Gain stage bias
* ----------------------------------------------------------------------------
* The bias diode and its resistor copy the stage's emitter at about a
* twelfth of its current. The reference is large so that it charges the
* input capacitor quickly when the path wakes.

xq_bias       bias_ref  bias_ref  bias_e  GND  npn13G2  Nx=1
xr_bias_e     bias_e    GND       GND  rppd  w=1u    l=3.33u      $ about 0.9 kOhm
xr_base       bias_ref  base      GND  rppd  w=0.5u  l=5.7u       $ about 3 kOhm, off the signal at 1 GHz
cw_bias       bias_ref  GND   5f                                 $ estimated wire load

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* The tone's 0.11 V at the high-impedance pin, over RE plus re, sets the
* drive current. RT, the stage's load, is also the source resistance that
* RF_RET sees, so the stage is a Norton source whose open-circuit gain
* RT/(RE + re) is a resistor ratio. re is VT over a PTAT current, so it
* tracks RE over temperature and the res corner.

xc_in         base      TEST_IN        cap_cmim  w=31.6u  l=31.6u  $ 1.5 pF, 106 Ohm at 1 GHz against about 1.2 kOhm
xq_gain       collector base  emitter  GND  npn13G2  Nx=8        $ 2.4 mA at 27 C, 0.3 mA a unit
xr_emitter    emitter   GND       GND  rppd  w=6u    l=1.02u      $ RE about 56 Ohm
xr_load       VCC       collector GND  rppd  w=4u    l=5.89u      $ RT about 400 Ohm, carries about 1.1 mA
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
