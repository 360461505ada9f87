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
* 2 ns at zero input, then 28 levels of 5 ns with 50 ps edges. Each level's
* open-circuit amplitude is 0.6325*10^(P/20) V for P dBm available.
v_env      ENV     0       pwl(
+ 0.000n 0.000000 2.000n 0.000000 2.050n 0.017825 7.000n 0.017825
+ 7.050n 0.020000 12.000n 0.020000 12.050n 0.022440 17.000n 0.022440
+ 17.050n 0.025179 22.000n 0.025179 22.050n 0.028251 27.000n 0.028251
+ 27.050n 0.031698 32.000n 0.031698 32.050n 0.035566 37.000n 0.035566
+ 37.050n 0.039905 42.000n 0.039905 42.050n 0.044774 47.000n 0.044774
+ 47.050n 0.050238 52.000n 0.050238 52.050n 0.056368 57.000n 0.056368
+ 57.050n 0.063246 62.000n 0.063246 62.050n 0.070963 67.000n 0.070963
+ 67.050n 0.079621 72.000n 0.079621 72.050n 0.089337 77.000n 0.089337
+ 77.050n 0.100237 82.000n 0.100237 82.050n 0.112468 87.000n 0.112468
+ 87.050n 0.126191 92.000n 0.126191 92.050n 0.141589 97.000n 0.141589
+ 97.050n 0.158866 102.000n 0.158866 102.050n 0.178250 107.000n 0.178250
+ 107.050n 0.200000 112.000n 0.200000 112.050n 0.224404 117.000n 0.224404
+ 117.050n 0.251785 122.000n 0.251785 122.050n 0.282507 127.000n 0.282507
+ 127.050n 0.316979 132.000n 0.316979 132.050n 0.355656 137.000n 0.355656
+ 137.050n 0.399052 142.000n 0.399052
+ )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT)
tran 1p 142n 0 1p
wrdata transfer.dat v(OUT)
.endc

.end
