drift_sweep: -15 dBm output from -40 to 125 C against one 27 C calibration
* ============================================================================
* drift_sweep.sp     drift at four temperatures, outside sign-off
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
* Zero input at the operating point, then -15, -16 and -14 dBm with 50 ps
* edges. Each level's open-circuit amplitude is 0.6325*10^(P/20) V for P dBm
* available.
*
*   level      start    end      read from   amplitude
*   zero       0        0        0           0
*   -15 dBm    0        3.5 ns   3 ns        0.112468 V
*   -16 dBm    3.5 ns   6 ns     5.5 ns      0.100237 V
*   -14 dBm    6 ns     8.5 ns   8 ns        0.126191 V
*
* Every temperature reads -15 dBm at the same time after the same edge, so
* the self-heating tail at that time is common to the calibration and the
* drift readings. The pair divider's compensation is exact only at 27 C, and
* its remainder at the reading time is part of the drift that is judged.

v_env      ENV     0       pwl(
+ 0         0         0.050n    0.112468  3.500n    0.112468
+ 3.550n    0.100237  6.000n    0.100237
+ 6.050n    0.126191  8.500n    0.126191
+ )

.control
set num_threads=1
save v(OUT) v(x_dut.xcore.xbias_nemit) v(R1_COPY)

* ----------------------------------------------------------------------------
* Calibration at 27 C
* ----------------------------------------------------------------------------
* Every run sets its own temperature here, which overrides the corner's,
* and prints the PTAT core current to show that the change took. 1 ps steps
* run throughout, because the carrier is on for all but the first
* nanosecond.
option temp=27
tran 1p 8.5n 0 1p
meas tran zero_27  find v(OUT) at=0
meas tran m15_27    avg v(OUT) from=3n    to=3.5n
meas tran m16_27    avg v(OUT) from=5.5n  to=6n
meas tran m14_27    avg v(OUT) from=8n    to=8.5n
meas tran r1_27     find v(x_dut.xcore.xbias_nemit) at=0
meas tran copy_27   find v(R1_COPY)                at=0
let core_27_ua = 20*r1_27/copy_27
echo "cal_zero_v = $&zero_27"
echo "cal_m15_v = $&m15_27"
echo "cal_m16_v = $&m16_27"
echo "cal_m14_v = $&m14_27"
echo "core_t_27_ua = $&core_27_ua"

* ----------------------------------------------------------------------------
* -15 dBm at four temperatures
* ----------------------------------------------------------------------------
* The drift bench reads only the two ends; this record adds 0 and 85 C.
option temp=-40
tran 1p 3.5n 0 1p
meas tran zero_m40  find v(OUT) at=0
meas tran m15_m40   avg v(OUT) from=3n    to=3.5n
meas tran r1_m40     find v(x_dut.xcore.xbias_nemit) at=0
meas tran copy_m40   find v(R1_COPY)                at=0
let core_m40_ua = 20*r1_m40/copy_m40
echo "zero_t_m40_v = $&zero_m40"
echo "drift_t_m40_v = $&m15_m40"
echo "core_t_m40_ua = $&core_m40_ua"

option temp=0
tran 1p 3.5n 0 1p
meas tran zero_0  find v(OUT) at=0
meas tran m15_0   avg v(OUT) from=3n    to=3.5n
meas tran r1_0     find v(x_dut.xcore.xbias_nemit) at=0
meas tran copy_0   find v(R1_COPY)                at=0
let core_0_ua = 20*r1_0/copy_0
echo "zero_t_0_v = $&zero_0"
echo "drift_t_0_v = $&m15_0"
echo "core_t_0_ua = $&core_0_ua"

option temp=85
tran 1p 3.5n 0 1p
meas tran zero_85  find v(OUT) at=0
meas tran m15_85   avg v(OUT) from=3n    to=3.5n
meas tran r1_85     find v(x_dut.xcore.xbias_nemit) at=0
meas tran copy_85   find v(R1_COPY)                at=0
let core_85_ua = 20*r1_85/copy_85
echo "zero_t_85_v = $&zero_85"
echo "drift_t_85_v = $&m15_85"
echo "core_t_85_ua = $&core_85_ua"

option temp=125
tran 1p 3.5n 0 1p
meas tran zero_125  find v(OUT) at=0
meas tran m15_125   avg v(OUT) from=3n    to=3.5n
meas tran r1_125     find v(x_dut.xcore.xbias_nemit) at=0
meas tran copy_125   find v(R1_COPY)                at=0
let core_125_ua = 20*r1_125/copy_125
echo "zero_t_125_v = $&zero_125"
echo "drift_t_125_v = $&m15_125"
echo "core_t_125_ua = $&core_125_ua"
.endc

.end
