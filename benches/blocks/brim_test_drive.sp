brim_test_drive block bench
* ============================================================================
* brim_test_drive.sp     test path drive, source resistance and filters
* ============================================================================

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------

vsupply     vdd       0         {vdd}
vvcc_probe  vdd       vcc_dut   0                       $ probe of the block's supply current
vlogic      vdig      0         {vdig}

* The inverter turns the falling PWL edge at 50 ns into the rising TEST_EN.
vdrive      drive     0         dc {vdig}  pwl(0 {vdig} 50n {vdig} 50.1n 0)
xinverter   test_en   drive     vdig  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Tester tone and bias current
* ----------------------------------------------------------------------------
* The tone starts at 30 ns, so the idle current is read without it. ITEST
* follows PTAT from 20 uA at 27 C, as the bias block delivers it.

vtone       tone      0         dc 0  sin(0 0.1125 1g 30n)  ac 0
rtone       tone      test_in   50
bitest      0         itest     i = 20u*(temper+273.15)/300.15

* ----------------------------------------------------------------------------
* RF_RET neighbours
* ----------------------------------------------------------------------------

vret_probe  ret       ret_dut   0                       $ probe of the test arm current
vrdc_probe  ret       ret_rdc   0                       $ probe of the RDC current
xrdc        ret_rdc   0         0  rppd  w=2u  l=1.74u  $ RDC about 260 Ohm
cret        ret       0         0.7p                    $ CRET stand-in
vjunction   ret       junction  0                       $ probe of the junction stand-in
remitter    junction  0         65                      $ detector emitter behind the coil
iret_ac     0         ret       dc 0  ac 0

* ----------------------------------------------------------------------------
* Collector neighbours
* ----------------------------------------------------------------------------

xload_det   vdd       det       0  rppd  w=4u  l=1.3u   $ RL about 100 Ohm
idet_bias   det       0         0.4m
idet_tone   0         det       dc 0  sin(0 0.2m 1g)  ac 0
vdet_probe  det       det_dut   0

xload_ref   vdd       ref       0  rppd  w=4u  l=1.3u
iref_bias   ref       0         0.4m
iref_ac     0         ref       dc 0  ac 0
vref_probe  ref       ref_dut   0

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------

xdut  vcc_dut 0 test_in test_en itest ret_dut det_dut ref_dut  brim_test

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit

* off-state loading at 77 GHz and at 1 GHz
op
let logic_level = v(vdig)
set logic_level = "$&logic_level"
alter iret_ac acmag = 1
ac lin 1 77g 77g
let y_arm = i(vret_probe)/v(ret)
let c_arm_off_ff = imag(y_arm)/(2*pi*77e9)*1e15
let r_arm_off_ohm = 1/real(y_arm)
echo "arm_off_c_ff = $&c_arm_off_ff"
echo "arm_off_r_ohm = $&r_arm_off_ohm"
alter iret_ac acmag = 0

alter idet_tone acmag = 1
alter iref_ac acmag = 1
ac lin 1 1g 1g
let c_det_off_ff = imag(i(vdet_probe)/v(det))/(2*pi*1e9)*1e15
let c_ref_off_ff = imag(i(vref_probe)/v(ref))/(2*pi*1e9)*1e15
echo "det_off_c_ff = $&c_det_off_ff"
echo "ref_off_c_ff = $&c_ref_off_ff"
let z_det_off = mag(v(det))
set z_det_off = "$&z_det_off"
alter idet_tone acmag = 0
alter iref_ac acmag = 0

* test-mode source resistance and small-signal drive
alter vdrive dc = 0
op
alter iret_ac acmag = 1
ac lin 1 1g 1g
let y_source = (i(vret_probe) + i(vrdc_probe))/v(ret)
let z_source = 1/y_source
let r_source_ohm = real(z_source)
let x_source_ohm = imag(z_source)
let z_source_mag_ohm = mag(z_source)
echo "source_r_ohm = $&r_source_ohm"
echo "source_x_ohm = $&x_source_ohm"
echo "source_mag_ohm = $&z_source_mag_ohm"
alter iret_ac acmag = 0

alter idet_tone acmag = 1
ac lin 1 1g 1g
let z_det_on = mag(v(det))
let ripple_drop_ac_db = 20*log10($z_det_off/z_det_on)
echo "ripple_drop_ac_db = $&ripple_drop_ac_db"
alter idet_tone acmag = 0

alter vtone acmag = 1
ac lin 1 1g 1g
let drive_gain = mag(v(ret)/v(tone))
let base_gain = mag(v(xdut.base)/v(tone))
let emitter_gain = mag(v(xdut.emitter)/v(tone))
echo "drive_gain = $&drive_gain"
echo "base_gain = $&base_gain"
echo "emitter_gain = $&emitter_gain"
alter vtone acmag = 0

* transient with the tone from 30 ns and the enable edge at 50 ns
* the initial point of the transient takes the source's dc value
alter vdrive dc = $logic_level
tran 10p 130n 0 10p

let en_low = 0.1*v(vdig)[0]
let en_half = 0.5*v(vdig)[0]
let en_high = 0.9*v(vdig)[0]
meas tran t_enable when v(test_en)=$&en_half rise=1
meas tran en_rise trig v(test_en) val=$&en_low rise=1 targ v(test_en) val=$&en_high rise=1
let en_rise_ns = en_rise*1e9
meas tran i_off_avg avg i(vvcc_probe) from=10n to=30n
meas tran i_on_avg avg i(vvcc_probe) from=110n to=130n
let supply_off_ua = i_off_avg*1e6
let supply_on_ma = i_on_avg*1e3
meas tran i_on_min min i(vvcc_probe) from=110n to=130n
let supply_min_on_ma = i_on_min*1e3

let omega = 2*pi*1e9
let ret_sin = v(ret)*sin(omega*time)
let ret_cos = v(ret)*cos(omega*time)
let jun_sin = i(vjunction)*65*sin(omega*time)
let jun_cos = i(vjunction)*65*cos(omega*time)
let det_sin = v(det)*sin(omega*time)
let det_cos = v(det)*cos(omega*time)

meas tran ret_s_on integ ret_sin from=110n to=130n
meas tran ret_c_on integ ret_cos from=110n to=130n
meas tran ret_s_off integ ret_sin from=40n to=50n
meas tran ret_c_off integ ret_cos from=40n to=50n
meas tran jun_s_on integ jun_sin from=110n to=130n
meas tran jun_c_on integ jun_cos from=110n to=130n
meas tran det_s_on integ det_sin from=110n to=130n
meas tran det_c_on integ det_cos from=110n to=130n
meas tran det_s_off integ det_sin from=10n to=30n
meas tran det_c_off integ det_cos from=10n to=30n

let ret_tone_mv = 2/20e-9*sqrt(ret_s_on^2 + ret_c_on^2)*1e3
let ret_leak_mv = 2/10e-9*sqrt(ret_s_off^2 + ret_c_off^2)*1e3
let junction_tone_mv = 2/20e-9*sqrt(jun_s_on^2 + jun_c_on^2)*1e3
let det_ripple_on_mv = 2/20e-9*sqrt(det_s_on^2 + det_c_on^2)*1e3
let det_ripple_off_mv = 2/20e-9*sqrt(det_s_off^2 + det_c_off^2)*1e3
let ripple_drop_db = 20*log10(det_ripple_off_mv/det_ripple_on_mv)

meas tran det_dc_off avg v(det) from=10n to=30n
meas tran det_dc_on avg v(det) from=110n to=130n
meas tran ref_dc_off avg v(ref) from=10n to=30n
meas tran ref_dc_on avg v(ref) from=110n to=130n
meas tran emitter_min min v(xdut.emitter) from=110n to=130n
meas tran emitter_max_off max v(xdut.emitter) from=0n to=50n
meas tran enable_start find v(test_en) at=1n

echo "supply_off_ua = $&supply_off_ua"
echo "supply_on_ma = $&supply_on_ma"
echo "supply_min_on_ma = $&supply_min_on_ma"
echo "ret_tone_mv = $&ret_tone_mv"
echo "junction_tone_mv = $&junction_tone_mv"
echo "ret_leak_off_mv = $&ret_leak_mv"
echo "det_ripple_off_mv = $&det_ripple_off_mv"
echo "det_ripple_on_mv = $&det_ripple_on_mv"
echo "ripple_drop_db = $&ripple_drop_db"
let det_shift_mv = (det_dc_on - det_dc_off)*1e3
let ref_shift_mv = (ref_dc_on - ref_dc_off)*1e3
echo "det_shift_mv = $&det_shift_mv"
echo "ref_shift_mv = $&ref_shift_mv"
echo "emitter_min_on_v = $&emitter_min"
echo "emitter_max_off_v = $&emitter_max_off"
echo "enable_start_v = $&enable_start"
echo "enable_rise_ns = $&en_rise_ns"

* settling: last 1 ns cycle whose RF_RET amplitude or mean is off the
* final value by more than 2 % of the final amplitude
meas tran ret_mean_final avg v(ret) from=110n to=130n
set enable_time = "$&t_enable"
set final_amplitude = "$&ret_tone_mv"
set final_mean = "$&ret_mean_final"
linearize v(ret)
let omega = 2*pi*1e9
let cycle_sin = v(ret)*sin(omega*time)
let cycle_cos = v(ret)*cos(omega*time)
let step = time[1] - time[0]
let per_cycle = floor(1e-9/step + 0.5)
let first = floor(($enable_time - time[0])/step + 0.5)
let settle_limit = 0.02*$final_amplitude*1e-3
let cycle = 0
let last_bad = -1
while cycle < 60
  let lo = first + cycle*per_cycle
  let hi = lo + per_cycle - 1
  let cycle_amp = 2*sqrt(mean(cycle_sin[$&lo,$&hi])^2 + mean(cycle_cos[$&lo,$&hi])^2)
  let cycle_mean = mean(v(ret)[$&lo,$&hi])
  if abs(cycle_amp - $final_amplitude*1e-3) > settle_limit
    let last_bad = cycle
  end
  if abs(cycle_mean - $final_mean) > settle_limit
    let last_bad = cycle
  end
  let cycle = cycle + 1
end
let settle_ns = last_bad + 1
echo "settle_ns = $&settle_ns"
.endc

.end
