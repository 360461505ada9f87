* power: mission-mode supply current at zero input and -5 dBm
* ============================================================================
* power.sp           mission-mode supply power, test mode off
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
* Zero input at the operating point and for 4 ns, then -5 dBm (0.355656 V
* open circuit) with a 50 ps edge
v_env      ENV     0       pwl(0 0 4n 0 4.05n 0.355656 19n 0.355656)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
* Both currents come from the transient, because a failed operating point
* silently turns into a transient one. The VCC source also feeds the
* bench's 20 uA reference, which adds about 30 uW to the IP's own power.
save v(VCC) i(vcc)
tran 1p 19n 0 1p
meas tran supply_v avg v(VCC)  from=1n  to=4n
meas tran zero_a   avg i(vcc)  from=1n  to=4n
meas tran m5_a     avg i(vcc)  from=18n to=19n

let vdd_v          = supply_v
let isupply_zero_a = -zero_a
let isupply_m5_a   = -m5_a
echo "vdd_v = $&vdd_v"
echo "isupply_zero_a = $&isupply_zero_a"
echo "isupply_m5_a = $&isupply_m5_a"
.endc

.end
