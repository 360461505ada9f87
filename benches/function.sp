* function: whole Brim from a supply ramp, -15 dBm 77 GHz burst

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

* Supply ramp, test mode off, no tone
vcc        VCC     0       pwl(0 0 1u {vdd})
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0

* Burst of -15 dBm (0.1125 V open circuit) with a 50 ps edge
v_env      ENV     0       pwl(0 0 4u 0 4.00005u 0.1125)

* Step marks
* The pulse's edges put a time point every 1 ps from the burst on, so the
* carrier is resolved there while the ramp runs on large steps.
v_mark     MARK    0       pulse(0 1 3.998u 1p 1p 0 2p)
r_mark     MARK    0       1k

.control
set num_threads=1
save v(OUT)
tran 1p 4.025u 0 10n
meas tran zero_v  avg v(OUT) from=3.99u  to=4u
meas tran burst_v avg v(OUT) from=4.02u  to=4.025u
let response_mv = (burst_v - zero_v)*1000
echo "zero_level_v = $&zero_v"
echo "response_mv = $&response_mv"
.endc

.end
