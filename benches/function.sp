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

* The burst is read 8 to 10 ns after its edge, well past the 1.3 ns rise.

* A truncation-error tolerance of 1 resolves the carrier within 1 % of a run
* held to 1 ps steps, while the ramp still takes large steps
.options trtol=1

* KLU solves this transient about 8 % faster with the same figures
.options klu


.control
set num_threads=1
save v(OUT) v(x_dut.xcore.xdet_base) v(x_dut.det) v(x_dut.xsub.pb_d) v(x_dut.xsub.pc)
save v(x_dut.xcore.xref_base) v(x_dut.ref) v(x_dut.xsub.pb_r) v(x_dut.xsub.pc_r)
tran 1p 15.01u 0 10n
meas tran zero_v  avg v(OUT) from=14.99u to=15u
meas tran burst_v avg v(OUT) from=15.008u to=15.01u
let response_mv = (burst_v - zero_v)*1000
echo "zero_level_v = $&zero_v"
echo "response_mv = $&response_mv"

* Forward VBC of both cells and both sides of the pair, worst of no input
* and the burst
let vbc_detector  = v(x_dut.xcore.xdet_base) - v(x_dut.det)
let vbc_reference = v(x_dut.xcore.xref_base) - v(x_dut.ref)
let vbc_pair_d    = v(x_dut.xsub.pb_d) - v(x_dut.xsub.pc)
let vbc_pair_r    = v(x_dut.xsub.pb_r) - v(x_dut.xsub.pc_r)
meas tran vbc_det_max  max vbc_detector  from=14.99u to=15.01u
meas tran vbc_ref_max  max vbc_reference from=14.99u to=15.01u
meas tran vbc_pd_max   max vbc_pair_d    from=14.99u to=15.01u
meas tran vbc_pr_max   max vbc_pair_r    from=14.99u to=15.01u
let vbc_max_mv = vbc_det_max*1000
foreach side vbc_ref_max vbc_pd_max vbc_pr_max
  if $side > vbc_max_mv/1000
    let vbc_max_mv = $side*1000
  end
end
echo "vbc_max_mv = $&vbc_max_mv"
.endc

.end
