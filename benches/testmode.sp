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
* The 77 GHz run ends at 10 ns, before EN_B falls and the tone starts, so it
* sees mission mode only. The test-mode run holds ENV at zero.
*
*   event                 time      read
*   -15 dBm burst         1 ns      rf_on from 7 ns to 10 ns
*   TEST_EN rises         15 ns
*   1 GHz tone on         165 ns    zero before from 160 ns to 165 ns
*   1 GHz tone off        215 ns    test_on from 210 ns to 215 ns
*   end                   265 ns    zero after from 260 ns to 265 ns
*
* Switching the test follower on kicks RF_RET through its 20 pF arm and
* throws the output up by 0.3 to 0.4 V. Most of that returns with a time
* constant near 10 ns, but the kick also reaches the pair's low-passed
* bleed gate, which recovers over several hundred ns. The zero is therefore
* read 50 ns before and 50 ns after the tone window and averaged, which
* removes a linear drift. The tone's own steps settle with a time constant
* near 8 ns.

* -15 dBm burst (0.112468 V open circuit) with a 50 ps edge
v_env      ENV     0       pwl(0 0 1n 0 1.05n 0.112468)

* EN_B falls with a 100 ps edge, so TEST_EN rises from the kit inverter
v_en_b     EN_B    0       pwl(0 {vdig} 15n {vdig} 15.1n 0)

* -15 dBm available from the tester's 50 Ohm, 0.1125 V open circuit
* The second source starts exactly 50 periods later in antiphase, so the
* pair's sum is a 50 ns burst that begins and ends at a zero crossing.
v_tone_on  TONE_ON 0       sin(0 0.1125 1g 165n)
v_tone_off TONE    TONE_ON sin(0 -0.1125 1g 215n)

.control
set num_threads=1
save v(OUT)

* ----------------------------------------------------------------------------
* 77 GHz mode
* ----------------------------------------------------------------------------
tran 1p 10n 0 1p
meas tran rf_zero      avg v(OUT) from=0.2n to=1n
meas tran rf_on        avg v(OUT) from=7n   to=10n
echo "rf_zero_v = $&rf_zero"
echo "rf_on_v = $&rf_on"

* ----------------------------------------------------------------------------
* Test mode
* ----------------------------------------------------------------------------
* The run starts again from the operating point with the RF port terminated
* and silent. That is the state the 77 GHz run would reach once its thermal
* tail had died, without paying for 1 ps steps where no carrier is present.
alter @v_env[pwl] = [ 0 0 1u 0 ]
tran 10p 265n 0 10p
meas tran zero_before  avg v(OUT) from=160n to=165n
meas tran test_on      avg v(OUT) from=210n to=215n
meas tran test_pp      pp  v(OUT) from=210n to=215n
meas tran zero_after   avg v(OUT) from=260n to=265n
let test_zero = (zero_before + zero_after)/2
let test_ripple_mv = test_pp*1000
echo "test_zero_before_v = $&zero_before"
echo "test_zero_after_v = $&zero_after"
echo "test_zero_v = $&test_zero"
echo "test_on_v = $&test_on"
echo "test_ripple_mv = $&test_ripple_mv"
.endc

.end
