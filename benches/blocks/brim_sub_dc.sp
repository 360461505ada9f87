sub_dc: subtractor transfer, headroom and noise by current injection
* ============================================================================
* brim_sub_dc.sp     subtractor transfer and noise from DET current
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0
v_env      ENV     0       0

* ----------------------------------------------------------------------------
* Rectified current stand-in
* ----------------------------------------------------------------------------
* A current drawn from DET stands in for the detector's rectified step, so
* the subtractor's transfer and noise come from DC, AC and noise analyses.
i_inj      x_dut.det 0     dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point at zero input
* ----------------------------------------------------------------------------
op
let vbc_pair_mv = (v(x_dut.xsub.pb_d) - v(x_dut.xsub.pc))*1000
let tail_v      = v(x_dut.xsub.tail)
let base_v      = v(x_dut.xsub.pb_d)
let bleed_v     = v(vcc) - v(x_dut.xsub.bleed_f)
echo "zero_v = $&v(OUT)"
echo "replica_v = $&v(x_dut.xsub.out_x)"
echo "reference_v = $&v(x_dut.iservo)"
echo "base_v = $&base_v"
echo "det_v = $&v(x_dut.det)"
echo "collector_v = $&v(x_dut.xsub.pc)"
echo "tail_v = $&tail_v"
echo "vbc_pair_mv = $&vbc_pair_mv"
echo "bleed_vsg_v = $&bleed_v"
echo "supply_ma = $&@vcc[i]"

* ----------------------------------------------------------------------------
* Transfer against rectified current
* ----------------------------------------------------------------------------
dc i_inj 0 800u 5u
let out_mv  = (v(OUT) - v(OUT)[0])*1000
let det_mv  = (v(x_dut.ref) - v(x_dut.det) - (v(x_dut.ref)[0] - v(x_dut.det)[0]))*1000
let tail_dc = v(x_dut.xsub.tail)
meas dc out_100u find out_mv at=100u
meas dc out_300u find out_mv at=300u
meas dc out_600u find out_mv at=600u
meas dc det_100u find det_mv at=100u
meas dc det_600u find det_mv at=600u
meas dc tail_min min tail_dc
let gain_small = out_100u/det_100u
let gain_large = (out_600u - out_300u)/(det_600u*0.5)
echo "gain_small = $&gain_small"
echo "out_300u_mv = $&out_300u"
echo "out_600u_mv = $&out_600u"
echo "det_100u_mv = $&det_100u"
echo "tail_min_v = $&tail_min"
set wr_singlescale
set wr_vecnames
wrdata sub_dc.dat out_mv det_mv

* ----------------------------------------------------------------------------
* Output noise at zero input
* ----------------------------------------------------------------------------
noise v(OUT) i_inj dec 20 1k 500meg
setplot noise1
let noise_uv = sqrt(mean(onoise_spectrum^2))*0
setplot noise2
let out_noise_uv = onoise_total*1e6
let in_noise_pa = inoise_total*1e12
echo "out_noise_uv = $&out_noise_uv"
echo "in_noise_na_rms = $&inoise_total"
.endc

.end
