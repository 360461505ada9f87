* settle: settling of the 77 GHz and 1 GHz levels over 1 us
* ============================================================================
* settle.sp          settling of the 77 GHz and test levels over 1 us
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The 77 GHz run steps from zero input to -15 dBm (0.112468 V open circuit)
* with a 50 ps edge and holds it for 1 us. The test-mode run raises TEST_EN
* with the RF port terminated and the -15 dBm tone on, and holds both for
* 1 us. The post script reads each level at the end and times how long the
* output takes to stay within 1 % of its step from there.
v_env      ENV     0       pwl(0 0 0.05n 0.112468)
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       sin(0 0 1g 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let logic_level = v(VDIG)
set logic_level = "$&logic_level"

* 77 GHz mode
save v(OUT)
tran 1p 1u 0 1p
wrdata settle_rf.dat v(OUT)
destroy all

* Test mode
alter @v_env[pwl] = [ 0 0 1 0 ]
alter @v_tone[sin] = [ 0 0.1125 1g 0 ]
alter @v_en_b[pwl] = [ 0 $logic_level 0.1n 0 ]
save v(OUT)
tran 20p 1u 0 20p
wrdata settle_test.dat v(OUT)
.endc

.end
