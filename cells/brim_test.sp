* ============================================================================
* brim_test.sp       1 GHz test injection and switched collector filters
* ============================================================================

.subckt brim_test VCC GND TEST_IN TEST_EN ITEST RF_RET DET REF

* ----------------------------------------------------------------------------
* Follower base bias
* ----------------------------------------------------------------------------
* The base sits near VCC, so the follower emitter keeps the most headroom
* for the sink at slow_cold and the collector-base junction stays within
* 0.12 V of zero under the tone.

xr_bias     VCC       bias      GND  rppd  w=0.5u  l=3.5u        $ about 2 kOhm, RC filter on VCC
xc_bias     bias      GND            cap_cmim  w=36u  l=36u      $ about 2 pF
xr_base     bias      base      GND  rppd  w=0.5u  l=7u          $ about 4 kOhm, keeps base-current drop and settling small
xc_in       base      TEST_IN        cap_cmim  w=32u  l=32u      $ about 1.5 pF, 106 Ohm at 1 GHz against the base
cw_in       TEST_IN   GND   10f                                  $ estimated wire load
cw_base     base      GND   5f                                   $ estimated wire load
cp_in       TEST_IN   GND   6f                                   $ estimated bottom-plate parasitic of xc_in

* ----------------------------------------------------------------------------
* Test follower
* ----------------------------------------------------------------------------

xq_follow   VCC  base  emitter  GND  npn13G2  Nx=4               $ about 1.8 mA at 27 C, Nx=4 for low emitter and base resistance
cw_emitter  emitter   GND   10f                                  $ estimated wire load

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
* Two high-voltage inverters on VCC lift TEST_EN to a full VCC gate drive
* for the sink switch and keep its large gate off the logic inverter. The
* first PMOS is weak, so a 1.08 V input still pulls its output low.

xm_invert_p   enable_n  TEST_EN   VCC  VCC  sg13_hv_pmos  w=1u   l=0.45u  ng=1
+             as=0.5p  ad=0.5p  ps=3u    pd=3u                    $ weak pull-up
xm_invert_n   enable_n  TEST_EN   GND  GND  sg13_hv_nmos  w=2u   l=0.45u  ng=1
+             as=1p    ad=1p    ps=5u    pd=5u                    $ small load on TEST_EN
xm_drive_p    enable    enable_n  VCC  VCC  sg13_hv_pmos  w=10u  l=0.45u  ng=2
+             as=5p    ad=3p    ps=12u   pd=1.2u                  $ sized for the 0.4 pF switch gate
xm_drive_n    enable    enable_n  GND  GND  sg13_hv_nmos  w=4u   l=0.45u  ng=1
+             as=2p    ad=2p    ps=9u    pd=9u
cw_enable_n   enable_n  GND   5f                                 $ estimated wire load
cw_enable_g   enable    GND   10f                                $ estimated wire load

* ----------------------------------------------------------------------------
* Sink mirror
* ----------------------------------------------------------------------------
* ITEST always flows into its diode. The sink gate stays biased in mission
* mode and the enable switch below the sink opens its source, so the path
* wakes up without recharging a gate line. The mirror and the switch are
* high-voltage devices because the idle emitter floats to within 0.2 V of
* VCC when cold, and low-voltage drain junctions leak several uA at
* fast_hot.

xm_diode    ITEST  ITEST  GND   GND  sg13_hv_nmos  w=4u    l=0.5u   ng=1
+           as=2p      ad=2p      ps=9u      pd=9u                $ unit finger
xm_sink     emitter  ITEST  tail  GND  sg13_hv_nmos  w=440u  l=0.5u   ng=110
+           as=133.6p  ad=132p    ps=74.8u   pd=66u               $ 110 unit fingers, class A with margin when cold
xm_enable   tail   enable   GND  GND  sg13_hv_nmos  w=400u  l=0.45u  ng=40
+           as=124p    ad=120p    ps=44.8u   pd=24u               $ about 9 Ohm with VCC on the gate
xc_gate     ITEST     GND            cap_cmim  w=36u  l=36u      $ about 2 pF, holds the gate when the sink source is pulled down
cw_gate     ITEST     GND   10f                                  $ estimated wire load
cw_tail     tail      GND   5f                                   $ estimated wire load

* ----------------------------------------------------------------------------
* Output arm into RF_RET
* ----------------------------------------------------------------------------
* RT plus the follower's own output resistance of about 22 Ohm makes
* 370 Ohm, which in parallel with the 200 Ohm RDC is the detector's re of
* 130 Ohm at 0.2 mA.

xc_out1     arm       emitter        cap_cmim  w=80u  l=84u      $ two 10 pF plates, 8 Ohm at 1 GHz, bottom plates on the driven side
xc_out2     arm       emitter        cap_cmim  w=80u  l=84u
xr_arm      RF_RET    arm       GND  rppd  w=4u   l=5.08u        $ RT about 348 Ohm
cp_out      emitter   GND   80f                                  $ estimated bottom-plate parasitic of xc_out
cw_arm      arm       GND   5f                                   $ estimated wire load
cw_ret      RF_RET    GND   20f                                  $ estimated wire load, run to the core pin

* ----------------------------------------------------------------------------
* Switched collector filters
* ----------------------------------------------------------------------------
* The bottom plates are held at GND by 20 kOhm bleeds, so each switch never
* sees the collector's DC and can be a low-voltage device. DET and REF get
* identical copies.

xc_det1     DET       det_plate      cap_cmim  w=70u  l=70u      $ two 7.35 pF plates, 10.8 Ohm at 1 GHz
xc_det2     DET       det_plate      cap_cmim  w=70u  l=70u
xm_det      det_plate  TEST_EN  GND  GND  sg13_lv_nmos  w=100u  l=0.13u  ng=20
+           as=25p     ad=24p     ps=20u     pd=9.6u              $ about 5 Ohm at 1.08 V gate drive
xr_det      det_plate  GND      GND  rppd  w=0.5u  l=38u         $ about 20 kOhm bleed
cp_det      det_plate  GND   60f                                 $ estimated bottom-plate parasitic
cw_det      DET        GND   10f                                 $ estimated wire load

xc_ref1     REF       ref_plate      cap_cmim  w=70u  l=70u
xc_ref2     REF       ref_plate      cap_cmim  w=70u  l=70u
xm_ref      ref_plate  TEST_EN  GND  GND  sg13_lv_nmos  w=100u  l=0.13u  ng=20
+           as=25p     ad=24p     ps=20u     pd=9.6u
xr_ref      ref_plate  GND      GND  rppd  w=0.5u  l=38u
cp_ref      ref_plate  GND   60f                                 $ estimated bottom-plate parasitic
cw_ref      REF        GND   10f                                 $ estimated wire load

cw_enable   TEST_EN    GND   20f                                 $ estimated wire load

.ends brim_test
