det_top: detector and reference difference around -10 and -5 dBm
* ============================================================================
* det_top.sp         detector steps for the top slope ratio
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0

* ----------------------------------------------------------------------------
* Envelope
* ----------------------------------------------------------------------------
* 1 ns at zero input, then -11, -9, -6 and -4 dBm for 4 ns each with 50 ps
* edges, read over the last nanosecond of each level
v_env      ENV     0       pwl(
+ 0        0
+ 1.000n 0  1.050n 0.178263  5.000n 0.178263
+ 5.050n 0.224419  9.000n 0.224419
+ 9.050n 0.317001  13.000n 0.317001
+ 13.050n 0.399081  17.000n 0.399081
+ )

.control
set num_threads=1
save v(x_dut.det) v(x_dut.ref)
tran 1p 17n 0 1p
let diff = v(x_dut.ref) - v(x_dut.det)
meas tran d0  avg diff from=0.2n to=1n
meas tran d11 avg diff from=4n   to=5n
meas tran d9  avg diff from=8n   to=9n
meas tran d6  avg diff from=12n  to=13n
meas tran d4  avg diff from=16n  to=17n
let top_ratio = (d4 - d6)/(d9 - d11)
let step_m11_mv = (d11 - d0)*1000
let step_m9_mv  = (d9 - d0)*1000
let step_m6_mv  = (d6 - d0)*1000
let step_m4_mv  = (d4 - d0)*1000
echo "det_top_ratio = $&top_ratio"
echo "det_step_m11_mv = $&step_m11_mv"
echo "det_step_m9_mv = $&step_m9_mv"
echo "det_step_m6_mv = $&step_m6_mv"
echo "det_step_m4_mv = $&step_m4_mv"
.endc
.end
