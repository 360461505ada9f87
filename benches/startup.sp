* startup: whole Brim from a 1 us supply ramp, PTAT core 10 us later
* ============================================================================
* startup.sp         PTAT core and zero level after power-up
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

* Supply ramp from 0 V, no RF, no tone, test mode off
vcc        VCC     0       pwl(0 0 1u {vdd})
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0
v_env      ENV     0       0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(OUT) i(v.x_dut.xcore.xbias.vcore_probe) v(x_dut.xcore.vb)
tran 10n 31u

* Core current 10 us after the ramp, output level once the servo and the
* filtered tail gates have settled
meas tran core   find i(v.x_dut.xcore.xbias.vcore_probe) at=11u
meas tran zero   find v(OUT)                              at=31u
meas tran bias   find v(x_dut.xcore.vb)                   at=31u
let core_ua = core*1e6
echo "core_ua = $&core_ua"
echo "zero_level_v = $&zero"
echo "vb_v = $&bias"
.endc

.end
