drift: -15 dBm output over temperature against one 27 C calibration
* ============================================================================
* drift.sp           temperature drift at -15 dBm, one mismatch draw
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
*   -15 dBm    0        3 ns     2.5 ns      0.112468 V
*   -16 dBm    3 ns     5 ns     4.5 ns      0.100237 V
*   -14 dBm    5 ns     7 ns     6.5 ns      0.126191 V
*
* Every temperature reads -15 dBm at the same time after the same edge, so
* the self-heating tail at that time is common to the calibration and the
* drift readings. The pair divider's compensation is exact only at 27 C, and
* its remainder at the reading time is part of the drift that is judged.

v_env      ENV     0       pwl(
+ 0         0         0.050n    0.112468  3.000n    0.112468
+ 3.050n    0.100237  5.000n    0.100237
+ 5.050n    0.126191  7.000n    0.126191
+ )

* The sparse solver is kept. KLU, about 8 % faster, lost the operating
* point of the testmode bench at fast_hot and 125 C once the squarer had
* six diode instances, and this bench's mismatch draws are the likeliest to
* meet that again.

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
tran 1p 7n 0 1p
meas tran zero_27  find v(OUT) at=0
meas tran m15_27    avg v(OUT) from=2.5n  to=3n
meas tran m16_27    avg v(OUT) from=4.5n  to=5n
meas tran m14_27    avg v(OUT) from=6.5n  to=7n
meas tran r1_27     find v(x_dut.xcore.xbias_nemit) at=0
meas tran copy_27   find v(R1_COPY)                at=0
let core_27_ua = 20*r1_27/copy_27
echo "cal_zero_v = $&zero_27"
echo "cal_m15_v = $&m15_27"
echo "cal_m16_v = $&m16_27"
echo "cal_m14_v = $&m14_27"
echo "core_t_27_ua = $&core_27_ua"

* ----------------------------------------------------------------------------
* -15 dBm at both temperature ends
* ----------------------------------------------------------------------------
* Each run covers the zero and -15 dBm part of the same envelope. The zero
* level is printed for the record only and is never subtracted, because
* the calibration stays the 27 C one. The sweep through 0 and 85 C is the
* drift_sweep bench, run by make outside sign-off.
option temp=-40
tran 1p 3n 0 1p
meas tran zero_m40  find v(OUT) at=0
meas tran m15_m40   avg v(OUT) from=2.5n  to=3n
meas tran r1_m40     find v(x_dut.xcore.xbias_nemit) at=0
meas tran copy_m40   find v(R1_COPY)                at=0
let core_m40_ua = 20*r1_m40/copy_m40
echo "zero_t_m40_v = $&zero_m40"
echo "drift_t_m40_v = $&m15_m40"
echo "core_t_m40_ua = $&core_m40_ua"

option temp=125
tran 1p 3n 0 1p
meas tran zero_125  find v(OUT) at=0
meas tran m15_125   avg v(OUT) from=2.5n  to=3n
meas tran r1_125     find v(x_dut.xcore.xbias_nemit) at=0
meas tran copy_125   find v(R1_COPY)                at=0
let core_125_ua = 20*r1_125/copy_125
echo "zero_t_125_v = $&zero_125"
echo "drift_t_125_v = $&m15_125"
echo "core_t_125_ua = $&core_125_ua"
.endc

.end
