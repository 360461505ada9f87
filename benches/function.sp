* function: whole Brim from a supply ramp, -15 dBm 77 GHz burst
* ============================================================================
* function.sp        whole Brim from a supply ramp
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

* Supply ramp, test mode off, no tone
vcc        VCC     0       pwl(0 0 1u {vdd})
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0

* Burst of -15 dBm (0.1125 V open circuit) with a 50 ps edge
v_env      ENV     0       pwl(0 0 15u 0 15.00005u 0.1125)

* A truncation-error tolerance of 1 resolves the carrier within 1 % of a run
* held to 1 ps steps, while the ramp still takes large steps
.options trtol=1

.control
set num_threads=1
save v(OUT) v(x_dut.xcore.xdet_base) v(x_dut.det) v(x_dut.xsub.pb_d) v(x_dut.xsub.pc)
tran 1p 15.025u 0 10n
meas tran zero_v  avg v(OUT) from=14.99u to=15u
meas tran burst_v avg v(OUT) from=15.02u to=15.025u
let response_mv = (burst_v - zero_v)*1000
echo "zero_level_v = $&zero_v"
echo "response_mv = $&response_mv"

* Forward VBC of the detector and of the pair's DET side, worst of no input
* and the burst
let vbc_detector = v(x_dut.xcore.xdet_base) - v(x_dut.det)
let vbc_pair = v(x_dut.xsub.pb_d) - v(x_dut.xsub.pc)
meas tran vbc_det_max  max vbc_detector from=14.99u to=15.025u
meas tran vbc_pair_max max vbc_pair     from=14.99u to=15.025u
let vbc_max_mv = vbc_det_max*1000
if vbc_pair_max > vbc_det_max
  let vbc_max_mv = vbc_pair_max*1000
end
echo "vbc_max_mv = $&vbc_max_mv"
.endc

.end
