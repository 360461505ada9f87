* startup_fast: whole Brim from a 10 ns supply ramp, outside sign-off
* ============================================================================
* startup_fast.sp    start-up and thin-oxide stress at a fast ramp
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

* Supply ramp from 0 V in 10 ns, no RF, no tone, test mode off
vcc        VCC     0       pwl(0 0 10n {vdd})
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0
v_env      ENV     0       0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(VCC) v(OUT) v(x_dut.xcore.xbias_nemit) v(R1_COPY) v(x_dut.xcore.xbias_pgate)
+ v(x_dut.xcore.xbias_psq) v(x_dut.xsub.bleed_f)
tran 1n 12u

* Core current 10 us after the ramp
meas tran r1_v   find v(x_dut.xcore.xbias_nemit) at=10.01u
meas tran copy_v find v(R1_COPY)                at=10.01u
let core_ua = 20*r1_v/copy_v
echo "core_ua = $&core_ua"

* Largest gate drive on the bias block's and the bleeds' thin-oxide PMOS,
* whose gates sit near VCC in operation and near ground in the zero state
let vsg_core  = v(VCC) - v(x_dut.xcore.xbias_pgate)
let vsg_sq    = v(VCC) - v(x_dut.xcore.xbias_psq)
let vsg_bleed = v(VCC) - v(x_dut.xsub.bleed_f)
meas tran core_max  max vsg_core
meas tran sq_max    max vsg_sq
meas tran bleed_max max vsg_bleed
echo "vsg_core_max_v = $&core_max"
echo "vsg_square_max_v = $&sq_max"
echo "vsg_bleed_max_v = $&bleed_max"
.endc

.end
