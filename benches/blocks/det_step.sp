det_step: carrier-free DET current step, OUT over 10 us
* ============================================================================
* det_step.sp        OUT after a rectified-current step into DET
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
* With no carrier the whole circuit runs on steps of nanoseconds, so 10 us
* cost seconds where 1 ps steps under 77 GHz would cost hours. 125 uA drawn
* from DET moves it by 44 mV at tt, the -15 dBm step of the det_law bench.
* The edge starts at 10 ns and lasts 100 ps.
*
* Each flat corner after the edge is a breakpoint, and ngspice restarts
* from a tenth of the next interval after one, so the corners from 0.4 ns
* to 3 us after the edge make the steps fine near it and coarse later. With
* steps of at most 5 ns the shares came within 0.05 % and the 1 % time
* within 2 ns of a run with 0.25 ns steps and reltol=1e-6 at slow_cold.
i_inj      x_dut.det 0     pwl(
+ 0         0         10.0n     0         10.1n     125u
+ 10.4n     125u      11n       125u      12n       125u
+ 13n       125u      15n       125u      20n       125u
+ 40n       125u      110n      125u      310n      125u
+ 1.01u     125u      3.01u     125u      10.01u    125u
+ )

* The 1 % band of a 90 mV step is 0.9 mV, so the tolerance is tightened
* to keep the integration error well inside it.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT) v(x_dut.det)
tran 10p 10.01u 0 5n

* ----------------------------------------------------------------------------
* Input step and output trace
* ----------------------------------------------------------------------------
meas tran det_zero  find v(x_dut.det) at=9n
meas tran det_end   find v(x_dut.det) at=10.01u
let det_step_mv = (det_zero - det_end)*1000
echo "det_step_mv = $&det_step_mv"
wrdata det_step.dat v(OUT)
.endc

.end
