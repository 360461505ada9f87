model sub: subtractor alone from DC inputs and the core's bias currents
* ============================================================================
* sub.sp             subtractor alone, transfer, zero level and poles
* ============================================================================
* Run by tools/model_bench.py, which puts the corner's models, the listed
* cells and sub_bias.sp ahead of this text. That file holds, for each
* temperature, the core bench's bias currents, the Thevenin sources of its
* collectors, and the steps that its fitted law gives from -40 to 0 dBm in
* 2.5 dB steps.

vcc        VCC     0       {vdd}

* ----------------------------------------------------------------------------
* Bias from the core bench
* ----------------------------------------------------------------------------
* The currents come from ground, so that the supply current is the
* subtractor's own.
i_tail     0       ITAIL   dc 0
i_ef       0       IEF     dc 0
i_servo    0       ISERVO  dc 0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Each collector is driven as the core drives it, from its open-circuit
* level behind the core's output resistance, so that the pair's base
* currents shift the inputs as they do in the whole circuit. v_sig lowers
* DET's source and stands in for the rectified step.
v_ref_q    REF_Q   0       dc 0
r_ref_src  REF_Q   REF     1
v_det_q    DET_Q   0       dc 0
v_sig      DET_Q   DET_S   dc 0 ac 0 pwl(0 0)
r_det_src  DET_S   DET     1

x_sub      VCC 0 DET REF ITAIL IEF ISERVO OUT brim_sub

* monitor ADC buffer's load, and a probe for the output's resistance
c_load     OUT     0       1p
r_load     OUT     0       20k
i_out      0       OUT     dc 0 ac 0

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Transfer at each temperature
* ----------------------------------------------------------------------------
* The steps follow the transfer bench's timing, 2 ns at zero input and then
* levels of 4 ns with 50 ps edges, because the pair and follower heat up
* over hundreds of ns and add 3 % to their step by then. The model gives
* the response at the time the transfer rows read it.
option temp=-40
let value = tail_m40
alter i_tail dc = $&value
let value = ef_m40
alter i_ef dc = $&value
let value = servo_m40
alter i_servo dc = $&value
let value = ref_m40
alter v_ref_q dc = $&value
let value = det_m40
alter v_det_q dc = $&value
let value = source_m40
alter r_det_src = $&value
alter r_ref_src = $&value
compose stair_m40 values 0 0 2n 0 2.05n step_m40_1 6n step_m40_1 6.05n
+ step_m40_2 10n step_m40_2 10.05n step_m40_3 14n step_m40_3 14.05n
+ step_m40_4 18n step_m40_4 18.05n step_m40_5 22n step_m40_5 22.05n
+ step_m40_6 26n step_m40_6 26.05n step_m40_7 30n step_m40_7 30.05n
+ step_m40_8 34n step_m40_8 34.05n step_m40_9 38n step_m40_9 38.05n
+ step_m40_10 42n step_m40_10 42.05n step_m40_11 46n step_m40_11 46.05n
+ step_m40_12 50n step_m40_12 50.05n step_m40_13 54n step_m40_13 54.05n
+ step_m40_14 58n step_m40_14 58.05n step_m40_15 62n step_m40_15 62.05n
+ step_m40_16 66n step_m40_16 66.05n step_m40_17 70n step_m40_17
alter @v_sig[pwl] = stair_m40
save v(OUT) v(REF) v(DET) i(vcc)
tran 10p 70n 0 10p
wrdata sub_steps_m40.dat v(OUT) v(REF) v(DET)
destroy all

option temp=125
let value = tail_125
alter i_tail dc = $&value
let value = ef_125
alter i_ef dc = $&value
let value = servo_125
alter i_servo dc = $&value
let value = ref_125
alter v_ref_q dc = $&value
let value = det_125
alter v_det_q dc = $&value
let value = source_125
alter r_det_src = $&value
alter r_ref_src = $&value
compose stair_125 values 0 0 2n 0 2.05n step_125_1 6n step_125_1 6.05n
+ step_125_2 10n step_125_2 10.05n step_125_3 14n step_125_3 14.05n
+ step_125_4 18n step_125_4 18.05n step_125_5 22n step_125_5 22.05n
+ step_125_6 26n step_125_6 26.05n step_125_7 30n step_125_7 30.05n
+ step_125_8 34n step_125_8 34.05n step_125_9 38n step_125_9 38.05n
+ step_125_10 42n step_125_10 42.05n step_125_11 46n step_125_11 46.05n
+ step_125_12 50n step_125_12 50.05n step_125_13 54n step_125_13 54.05n
+ step_125_14 58n step_125_14 58.05n step_125_15 62n step_125_15 62.05n
+ step_125_16 66n step_125_16 66.05n step_125_17 70n step_125_17
alter @v_sig[pwl] = stair_125
save v(OUT) v(REF) v(DET) i(vcc)
tran 10p 70n 0 10p
wrdata sub_steps_125.dat v(OUT) v(REF) v(DET)
destroy all

option temp=27
let value = tail_27
alter i_tail dc = $&value
let value = ef_27
alter i_ef dc = $&value
let value = servo_27
alter i_servo dc = $&value
let value = ref_27
alter v_ref_q dc = $&value
let value = det_27
alter v_det_q dc = $&value
let value = source_27
alter r_det_src = $&value
alter r_ref_src = $&value
compose stair_27 values 0 0 2n 0 2.05n step_27_1 6n step_27_1 6.05n
+ step_27_2 10n step_27_2 10.05n step_27_3 14n step_27_3 14.05n step_27_4
+ 18n step_27_4 18.05n step_27_5 22n step_27_5 22.05n step_27_6 26n
+ step_27_6 26.05n step_27_7 30n step_27_7 30.05n step_27_8 34n step_27_8
+ 34.05n step_27_9 38n step_27_9 38.05n step_27_10 42n step_27_10 42.05n
+ step_27_11 46n step_27_11 46.05n step_27_12 50n step_27_12 50.05n
+ step_27_13 54n step_27_13 54.05n step_27_14 58n step_27_14 58.05n
+ step_27_15 62n step_27_15 62.05n step_27_16 66n step_27_16 66.05n
+ step_27_17 70n step_27_17
alter @v_sig[pwl] = stair_27
save v(OUT) v(REF) v(DET) i(vcc)
tran 10p 70n 0 10p
wrdata sub_steps_27.dat v(OUT) v(REF) v(DET)
destroy all

* ----------------------------------------------------------------------------
* Pole and output resistance at 27 C
* ----------------------------------------------------------------------------
* The last temperature set was 27 C, and its bias still stands.
alter @v_sig[pwl] = [ 0 0 1 0 ]
op
let supply = -i(vcc)
echo "supply_27 = $&supply"
alter @v_sig[acmag] = 1
ac dec 20 1meg 50g
wrdata sub_ac.dat real(v(OUT)) imag(v(OUT))
alter @v_sig[acmag] = 0
destroy all
alter @i_out[acmag] = 1
ac dec 10 1meg 10meg
wrdata sub_out.dat real(v(OUT)) imag(v(OUT))
.endc

.end
