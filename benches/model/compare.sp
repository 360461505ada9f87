model compare: whole circuit's 77 GHz transfer, for the comparison only
* ============================================================================
* compare.sp         whole-circuit staircase, -30 to -5 dBm
* ============================================================================
* Run by tools/model_bench.py after the fit, and by tools/model_records.py
* at the temperature ends. Its levels are compared with the model and never
* enter the fit. It spans the transfer rows' -30 to -5 dBm in 2.5 dB steps,
* with the transfer bench's level length and reading window.

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0

* ----------------------------------------------------------------------------
* Staircase
* ----------------------------------------------------------------------------
* 2 ns at zero input, then eleven levels of 4 ns from -30 to -5 dBm in
* 2.5 dB steps with 50 ps edges, each read over its last 1.5 ns. Each
* level's open-circuit amplitude is 0.632456*10^(P/20) V for P dBm
* available.
v_env      ENV     0       pwl(
+   0.000n 0.000000   2.000n 0.000000   2.050n 0.020000   6.000n 0.020000
+   6.050n 0.026670  10.000n 0.026670  10.050n 0.035566  14.000n 0.035566
+  14.050n 0.047428  18.000n 0.047428  18.050n 0.063246  22.000n 0.063246
+  22.050n 0.084339  26.000n 0.084339  26.050n 0.112468  30.000n 0.112468
+  30.050n 0.149979  34.000n 0.149979  34.050n 0.200000  38.000n 0.200000
+  38.050n 0.266704  42.000n 0.266704  42.050n 0.355656  46.000n 0.355656
+ )

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT)
tran 1p 46n 0 1p
wrdata compare.dat v(OUT)
.endc

.end
