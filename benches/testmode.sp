testmode: 1 GHz test response against the 77 GHz response, both at -15 dBm
* ============================================================================
* testmode.sp        1 GHz test response against the 77 GHz response
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The 77 GHz run holds TEST_EN low and ends at 25 ns. The settling record
* has the -15 dBm step within 1 % of its level 1 us later from 2.7 ns at
* tt, 15.1 ns at slow_cold and 8.4 ns at fast_hot, so the level is read
* from 20 to 25 ns.
* The test-mode run starts again from the operating point with the RF port
* terminated and silent, the state that the 77 GHz run would reach once its
* thermal tail had died, without paying for 1 ps steps where no carrier is
* present.
*
*   event                  time     read
*   -15 dBm burst          0        rf_on from 20 ns to 25 ns  (first run)
*   tone on, path off      0
*   TEST_EN rises          5 ns     level before the tone stops
*   tone stops             115 ns   test-mode zero before the tone restarts
*   tone restarts          205 ns   test level from 285 ns to 295 ns
*   end                    295 ns
*
* The post script reads each level in the 10 ns before the next event and
* times how long the output takes to stay within 1 % of the test step of
* it, which must happen before that window opens. The two tone sources add
* to a burst that stops and restarts at zero crossings.

* -15 dBm burst (0.112468 V open circuit) with a 50 ps edge
v_env      ENV     0       pwl(0 0 0.05n 0.112468)

* EN_B falls with a 100 ps edge, so TEST_EN rises from the kit inverter
v_en_b     EN_B    0       pwl(0 {vdig} 5n {vdig} 5.1n 0)

* -15 dBm available from the tester's 50 Ohm, 0.1125 V open circuit
v_tone_a   TONE    TONE_B  sin(0 0.1125 1g 0)
v_tone_b   TONE_B  TONE_C  sin(0 -0.1125 1g 115n)
v_tone_c   TONE_C  0       sin(0 0.1125 1g 205n)

* 20 ps steps put 50 points on each period of the 1 GHz tone. The sparse
* solver is kept, because KLU lost the operating point at fast_hot and
* 125 C.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let logic_level = v(VDIG)
set logic_level = "$&logic_level"

* ----------------------------------------------------------------------------
* 77 GHz mode
* ----------------------------------------------------------------------------
alter @v_en_b[pwl] = [ 0 $logic_level 1u $logic_level ]
save v(OUT)
tran 1p 25n 0 1p
meas tran rf_zero find v(OUT) at=0
meas tran rf_on   avg v(OUT) from=20n to=25n
echo "rf_zero_v = $&rf_zero"
echo "rf_on_v = $&rf_on"
destroy all

* ----------------------------------------------------------------------------
* Test mode
* ----------------------------------------------------------------------------
alter @v_env[pwl] = [ 0 0 1u 0 ]
alter @v_en_b[pwl] = [ 0 $logic_level 5n $logic_level 5.1n 0 ]
save v(OUT)
tran 20p 295n 0 20p
wrdata testmode.dat v(OUT)
.endc

.end
