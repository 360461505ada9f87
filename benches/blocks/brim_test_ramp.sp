test_ramp: thin-oxide switch voltages in the test block during a fast supply ramp
* ============================================================================
* brim_test_ramp.sp    thin-oxide voltages at a 10 ns supply ramp
* ============================================================================

.include cells/det_cell.sp
.include cells/ptat2_bias.sp
.include cells/brim_core.sp
.include cells/brim_test.sp
.include benches/input_network.sp

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply ramp, mission mode, no signal
* ----------------------------------------------------------------------------

vcc         VCC       0         pwl(0 0 10n {vdd})
i_ref       VCC       IREF      20u
r_ref       VCC       IREF      1meg
c_ref       VCC       IREF      0.5p
v_dig       VDIG      0         pwl(0 0 10n {vdig})
v_en_b      EN_B      0         pwl(0 0 10n {vdig})
x_en        TEST_EN   EN_B      VDIG  0  sg13g2_inv_1
r_rf        PORT      0         50
x_net       PORT      RF_E      RF_RET  input_network
r_tone      TEST_IN   0         50

* ----------------------------------------------------------------------------
* Core, test path and the subtractor's input dividers
* ----------------------------------------------------------------------------

x_core      VCC 0 RF_E RF_RET IREF DET REF ITAIL IEF ITEST ISERVO  brim_core
x_test      VCC 0 TEST_IN TEST_EN ITEST RF_RET DET REF              brim_test

xr_tail     ITAIL     0   0  rppd  w=1u  l=60u
xr_ef       IEF       0   0  rppd  w=1u  l=60u
xr_servo    ISERVO    0   0  rppd  w=1u  l=57.4u

xr_top_d    DET       PB_D  0  rppd     w=1u   l=33.6u
xr_bot_d    PB_D      0     0  rppd     w=1u   l=79.7u
xc_top_d    DET       PB_D     cap_cmim w=51u  l=51u
xc_bot_d    PB_D      0        cap_cmim w=33u  l=33u
xr_top_r    REF       PB_R  0  rppd     w=1u   l=33.6u
xr_bot_r    PB_R      0     0  rppd     w=1u   l=79.7u
xc_top_r    REF       PB_R     cap_cmim w=51u  l=51u
xc_bot_r    PB_R      0        cap_cmim w=33u  l=33u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Worst voltage across any two terminals of each thin-oxide device
* ----------------------------------------------------------------------------
* The bulk of each is ground. The run starts from zero and ends 200 ns
* after the ramp, so the steady state is read at its end.
save v(x_test.arm) v(x_test.arm_gate) v(RF_RET) v(x_test.det_plate) v(x_test.det_gate) v(x_test.ref_plate) v(x_test.ref_gate) v(TEST_EN) v(VCC) v(x_test.pgate) v(x_test.pref) v(x_test.collector)
tran 10p 210n 0 100p uic

let arm_d = v(x_test.arm)
let arm_g = v(x_test.arm_gate)
let arm_s = v(RF_RET)
let arm_worst = max(max(max(abs(arm_d), abs(arm_g)), abs(arm_s)), max(max(abs(arm_d - arm_s), abs(arm_g - arm_s)), abs(arm_g - arm_d)))
let det_d = v(x_test.det_plate)
let det_g = v(x_test.det_gate)
let det_worst = max(max(abs(det_d), abs(det_g)), abs(det_g - det_d))
let ref_d = v(x_test.ref_plate)
let ref_g = v(x_test.ref_gate)
let ref_worst = max(max(abs(ref_d), abs(ref_g)), abs(ref_g - ref_d))

meas tran arm_peak max arm_worst from=0 to=210n
meas tran det_peak max det_worst from=0 to=210n
meas tran ref_peak max ref_worst from=0 to=210n
meas tran arm_end max arm_worst from=200n to=210n
meas tran det_end max det_worst from=200n to=210n
meas tran ref_end max ref_worst from=200n to=210n
* The thin-oxide PMOS mirror's bulk and sources are on VCC.
let mirror_g = v(x_test.pgate)
let mirror_s = v(VCC)
let pref_d = v(x_test.pref)
let source_d = v(x_test.collector)
let mirror_worst = max(max(max(abs(mirror_s - mirror_g), abs(mirror_s - pref_d)), abs(mirror_g - pref_d)), max(abs(mirror_s - source_d), abs(mirror_g - source_d)))
meas tran mirror_peak max mirror_worst from=0 to=210n
meas tran mirror_end max mirror_worst from=200n to=210n

let lv_peak_v = max(max(max(arm_peak, det_peak), ref_peak), mirror_peak)
let lv_steady_v = max(max(max(arm_end, det_end), ref_end), mirror_end)
echo "lv_peak_v = $&lv_peak_v"
echo "lv_steady_v = $&lv_steady_v"
echo "arm_switch_peak_v = $&arm_peak"
echo "det_switch_peak_v = $&det_peak"
echo "ref_switch_peak_v = $&ref_peak"
echo "mirror_peak_v = $&mirror_peak"
echo "mirror_steady_v = $&mirror_end"
.endc

.end
