* step: -25 to -10 dBm envelope step at 77 GHz
* ============================================================================
* step.sp            envelope step response for the rise time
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
* The carrier starts at -25 dBm (0.035566 V open circuit) from the operating
* point, where the sine is zero. The 12 ns lead-in lets the detector's
* self-heating settle before the 50 ps edge to -10 dBm (0.2 V).
v_env      ENV     0       pwl(0 0.035566 12n 0.035566 12.05n 0.2 38n 0.2)

* KLU solves this transient about 8 % faster with the same figures
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT)
tran 1p 38n 0 1p
wrdata step.dat v(OUT)
.endc

.end
