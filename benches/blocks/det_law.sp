det_law: detector and reference difference at -30, -15 and -5 dBm
* ============================================================================
* det_law.sp         rectified collector step against input power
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
* 1 ns at zero input, then -30, -15 and -5 dBm for 4 ns each with 50 ps
* edges, read over the last nanosecond of each level
v_env      ENV     0       pwl(
+ 0        0
+ 1.000n   0         1.050n   0.020000  5.000n   0.020000
+ 5.050n   0.112468  9.000n   0.112468
+ 9.050n   0.355656  13.000n  0.355656
+ )

.control
set num_threads=1
save v(x_dut.det) v(x_dut.ref) v(OUT)
tran 1p 13n 0 1p
let diff = v(x_dut.det) - v(x_dut.ref)
meas tran d_zero  avg diff   from=0.2n to=1n
meas tran d_m30   avg diff   from=4n   to=5n
meas tran d_m15   avg diff   from=8n   to=9n
meas tran d_m5    avg diff   from=12n  to=13n
meas tran o_zero  avg v(OUT) from=0.2n to=1n
meas tran o_m30   avg v(OUT) from=4n   to=5n
meas tran o_m15   avg v(OUT) from=8n   to=9n
meas tran o_m5    avg v(OUT) from=12n  to=13n
let step_m30_mv = (d_zero - d_m30)*1000
let step_m15_mv = (d_zero - d_m15)*1000
let step_m5_mv  = (d_zero - d_m5)*1000
let out_m30_mv  = (o_m30 - o_zero)*1000
let out_m15_mv  = (o_m15 - o_zero)*1000
let out_m5_mv   = (o_m5 - o_zero)*1000
echo "det_step_m30_mv = $&step_m30_mv"
echo "det_step_m15_mv = $&step_m15_mv"
echo "det_step_m5_mv = $&step_m5_mv"
echo "out_zero_v = $&o_zero"
echo "out_m30_mv = $&out_m30_mv"
echo "out_m15_mv = $&out_m15_mv"
echo "out_m5_mv = $&out_m5_mv"
.endc

.end
