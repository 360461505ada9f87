* transfer: 77 GHz staircase from -31 to -4 dBm in 1 dB steps
* ============================================================================
* transfer.sp        77 GHz staircase, -31 to -4 dBm
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0

* Staircase
* 2 ns at zero input, then 28 levels of 4 ns with 50 ps edges. Each level's
* open-circuit amplitude is 0.6325*10^(P/20) V for P dBm available.
v_env      ENV     0       pwl(
+ 0.000n 0.000000 2.000n 0.000000 2.050n 0.017826 6.000n 0.017826
+ 6.050n 0.020001 10.000n 0.020001 10.050n 0.022442 14.000n 0.022442
+ 14.050n 0.025180 18.000n 0.025180 18.050n 0.028253 22.000n 0.028253
+ 22.050n 0.031700 26.000n 0.031700 26.050n 0.035568 30.000n 0.035568
+ 30.050n 0.039908 34.000n 0.039908 34.050n 0.044778 38.000n 0.044778
+ 38.050n 0.050241 42.000n 0.050241 42.050n 0.056372 46.000n 0.056372
+ 46.050n 0.063250 50.000n 0.063250 50.050n 0.070968 54.000n 0.070968
+ 54.050n 0.079627 58.000n 0.079627 58.050n 0.089343 62.000n 0.089343
+ 62.050n 0.100244 66.000n 0.100244 66.050n 0.112476 70.000n 0.112476
+ 70.050n 0.126200 74.000n 0.126200 74.050n 0.141599 78.000n 0.141599
+ 78.050n 0.158877 82.000n 0.158877 82.050n 0.178263 86.000n 0.178263
+ 86.050n 0.200014 90.000n 0.200014 90.050n 0.224419 94.000n 0.224419
+ 94.050n 0.251803 98.000n 0.251803 98.050n 0.282527 102.000n 0.282527
+ 102.050n 0.317001 106.000n 0.317001 106.050n 0.355681 110.000n 0.355681
+ 110.050n 0.399081 114.000n 0.399081
+ )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT)
tran 1p 114n 0 1p
wrdata transfer.dat v(OUT)
.endc

.end
