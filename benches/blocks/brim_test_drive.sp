test_drive: core and test path, steps and swings at DET and REF
* ============================================================================
* brim_test_drive.sp   test drive on the core, read between DET and REF
* ============================================================================

.include cells/det_cell.sp
.include cells/ptat2_bias.sp
.include cells/brim_core.sp
.include cells/brim_test.sp
.include benches/input_network.sp

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, reference current and enable
* ----------------------------------------------------------------------------
* The test block has its own supply probe, so its idle current is read
* apart from the core's.

vcc         VCC       0         {vdd}
vtest_vcc   VCC       vcc_test  0
i_ref       VCC       IREF      20u
r_ref       VCC       IREF      1meg
c_ref       VCC       IREF      0.5p
v_dig       VDIG      0         {vdig}
x_en        TEST_EN   EN_B      VDIG  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* 77 GHz port and tester tone, both 50 Ohm
* ----------------------------------------------------------------------------

b_rf        RF_SRC    0         v = v(ENV)*sin(2*3.14159265358979*77e9*time)
r_rf        RF_SRC    PORT      50
x_net       PORT      RF_E      RF_COIL input_network
v_coil      RF_COIL   RF_RET    0
r_tone      TONE      TEST_IN   50

* ----------------------------------------------------------------------------
* Core, test path and the subtractor's input dividers
* ----------------------------------------------------------------------------
* The probe between the blocks reads the test arm's current. The bias
* outputs that feed the subtractor end in resistors at their usual levels.

x_core      VCC 0 RF_E RF_RET IREF DET REF ITAIL IEF ITEST ISERVO  brim_core
v_arm       RF_RET    RET_TEST  0
x_test      vcc_test 0 TEST_IN TEST_EN ITEST RET_TEST DET REF       brim_test
i_ret_ac    0         RF_RET    dc 0 ac 0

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

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
*   event                  time     read
*   -15 dBm burst          1 ns     rf_on from 7 ns to 10 ns   (first run)
*   tone on, path off      0
*   TEST_EN rises          5 ns     level before the tone stops
*   tone stops             155 ns   test-mode zero before the tone restarts
*   tone restarts          255 ns   test level from 345 ns to 355 ns
*   end                    355 ns
* The two tone sources add to a burst that stops and restarts at zero
* crossings, so no half cycle is rectified at either edge.

v_env       ENV       0         pwl(0 0 1n 0 1.05n 0.112468)
v_en_b      EN_B      0         pwl(0 {vdig} 5n {vdig} 5.1n 0)
v_tone_a    TONE      TONE_B    sin(0 0.1125 1g 0)
v_tone_b    TONE_B    TONE_C    sin(0 -0.1125 1g 155n)
v_tone_c    TONE_C    0         sin(0 0.1125 1g 255n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Mission mode: idle current, arm loading, junction swing at 77 GHz
* ----------------------------------------------------------------------------
op
let logic_level = v(VDIG)
set logic_level = "$&logic_level"
let test_idle_ua = i(vtest_vcc)*1e6
echo "test_idle_ua = $&test_idle_ua"

alter i_ret_ac acmag = 1
ac lin 1 77g 77g
let arm_off = i(v_arm)/v(RF_RET)
let arm_off_c_ff = imag(arm_off)/(2*pi*77e9)*1e15
echo "arm_off_c_ff = $&arm_off_c_ff"
alter i_ret_ac acmag = 0

alter @v_en_b[pwl] = [ 0 $logic_level 1u $logic_level ]
save v(DET) v(REF) v(RF_E) v(x_core.xdet.base)
tran 1p 10n 0 1p
let rf_diff = v(REF) - v(DET)
meas tran rf_zero avg rf_diff from=0.2n to=1n
meas tran rf_on   avg rf_diff from=7n   to=10n
let junction = v(RF_E) - v(x_core.xdet.base)
let omega = 2*pi*77e9
let junction_s = junction*sin(omega*time)
let junction_c = junction*cos(omega*time)
meas tran rf_js integ junction_s from=9n to=10n
meas tran rf_jc integ junction_c from=9n to=10n
let junction_77g_mv = 2/1e-9*sqrt(rf_js^2 + rf_jc^2)*1e3
echo "rf_zero_v = $&rf_zero"
echo "rf_on_v = $&rf_on"
echo "junction_77g_mv = $&junction_77g_mv"
set junction_77g = "$&junction_77g_mv"
destroy all

* ----------------------------------------------------------------------------
* Test mode: operating point and source impedance at 1 GHz
* ----------------------------------------------------------------------------
alter @v_env[pwl] = [ 0 0 1u 0 ]
alter v_en_b dc = 0
save all
op
let test_on_ma = i(vtest_vcc)*1e3
let stage_vbc_mv = (v(x_test.base) - v(x_test.collector))*1e3
let collector_drop_mv = (v(vcc_test) - v(x_test.collector))*1e3
echo "test_on_ma = $&test_on_ma"
echo "stage_vbc_mv = $&stage_vbc_mv"
echo "collector_drop_mv = $&collector_drop_mv"

* Stage current and mirror headroom
let emitter_mv = v(x_test.emitter)*1e3
let mirror_vsg_mv = (v(vcc_test) - v(x_test.pgate))*1e3
let copy_vds_mv = v(x_test.copy)*1e3
let reference_vsd_mv = (v(vcc_test) - v(x_test.bias_ref))*1e3
echo "emitter_mv = $&emitter_mv"
echo "mirror_vsg_mv = $&mirror_vsg_mv"
echo "copy_vds_mv = $&copy_vds_mv"
echo "reference_vsd_mv = $&reference_vsd_mv"

alter i_ret_ac acmag = 1
ac lin 1 1g 1g
let source = v(RF_RET)/(1 + i(v_coil))
let source_r_ohm = real(source)
let source_mag_ohm = mag(source)
let arm = v(RF_RET)/i(v_arm)
let arm_mag_ohm = mag(arm)
echo "source_r_ohm = $&source_r_ohm"
echo "source_mag_ohm = $&source_mag_ohm"
echo "arm_mag_ohm = $&arm_mag_ohm"
alter i_ret_ac acmag = 0
destroy all

* ----------------------------------------------------------------------------
* Test mode: enable and tone sequence
* ----------------------------------------------------------------------------
* The transient's initial point takes the enable source's dc value.
alter v_en_b dc = $logic_level
alter @v_en_b[pwl] = [ 0 $logic_level 5n $logic_level 5.1n 0 ]
save v(DET) v(REF) v(RF_E) v(x_core.xdet.base) v(TEST_IN) v(x_test.base) v(RF_RET) v(x_test.emitter)
tran 10p 355n 0 10p
let test_diff = v(REF) - v(DET)
wrdata drive.dat test_diff
let junction = v(RF_E) - v(x_core.xdet.base)
let omega = 2*pi*1e9
let junction_s = junction*sin(omega*time)
let junction_c = junction*cos(omega*time)
meas tran test_js integ junction_s from=345n to=355n
meas tran test_jc integ junction_c from=345n to=355n
let junction_1g_mv = 2/10e-9*sqrt(test_js^2 + test_jc^2)*1e3
let junction_ratio_db = 20*log10(junction_1g_mv/$junction_77g)
echo "junction_1g_mv = $&junction_1g_mv"

* Tone along the path, for the split of the ratio
let pin_s = v(TEST_IN)*sin(omega*time)
let pin_c = v(TEST_IN)*cos(omega*time)
meas tran pin_js integ pin_s from=345n to=355n
meas tran pin_jc integ pin_c from=345n to=355n
let pin_1g_mv = 2/10e-9*sqrt(pin_js^2 + pin_jc^2)*1e3
let base_s = v(x_test.base)*sin(omega*time)
let base_c = v(x_test.base)*cos(omega*time)
meas tran base_js integ base_s from=345n to=355n
meas tran base_jc integ base_c from=345n to=355n
let base_1g_mv = 2/10e-9*sqrt(base_js^2 + base_jc^2)*1e3
let ret_s = v(RF_RET)*sin(omega*time)
let ret_c = v(RF_RET)*cos(omega*time)
meas tran ret_js integ ret_s from=345n to=355n
meas tran ret_jc integ ret_c from=345n to=355n
let ret_1g_mv = 2/10e-9*sqrt(ret_js^2 + ret_jc^2)*1e3
echo "pin_1g_mv = $&pin_1g_mv"
echo "base_1g_mv = $&base_1g_mv"
echo "ret_1g_mv = $&ret_1g_mv"

* Peak drive over the stage's standing current
let emitter_s = v(x_test.emitter)*sin(omega*time)
let emitter_c = v(x_test.emitter)*cos(omega*time)
meas tran emitter_js integ emitter_s from=345n to=355n
meas tran emitter_jc integ emitter_c from=345n to=355n
meas tran emitter_dc avg v(x_test.emitter) from=345n to=355n
let drive_share_pct = 2/10e-9*sqrt(emitter_js^2 + emitter_jc^2)/emitter_dc*100
echo "drive_share_pct = $&drive_share_pct"
echo "junction_ratio_db = $&junction_ratio_db"
destroy all

* ----------------------------------------------------------------------------
* Long tail after TEST_EN rises, without the tone
* ----------------------------------------------------------------------------
* A slow pole anywhere in the wake-up would leave the zero drifting after
* the 100 ns that the tone runs read. With no tone a 5 us run is cheap, so
* it shows the zero's drift from 100 ns to 5 us.
alter @v_tone_a[sin] = [ 0 0 1g 0 ]
alter @v_tone_b[sin] = [ 0 0 1g 0 ]
alter @v_tone_c[sin] = [ 0 0 1g 0 ]
save v(DET) v(REF)
tran 1n 5u 0 2n
let tail_diff = v(REF) - v(DET)
meas tran zero_early avg tail_diff from=90n to=100n
meas tran zero_late  avg tail_diff from=4.99u to=5u
let enable_tail_mv = (zero_late - zero_early)*1e3
echo "enable_tail_mv = $&enable_tail_mv"
.endc

.end
