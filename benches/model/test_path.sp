model test path: 1 GHz junction swing against the tester's tone
* ============================================================================
* test_path.sp       test drive alone, junction swing at 1 GHz
* ============================================================================
* Run by tools/model_bench.py, which puts the corner's models and the listed
* cells ahead of this text. The subtractor is absent.

.include benches/input_network.sp
.include benches/model/sub_load.sp

vcc        VCC     0       {vdd}
v_en       TEST_EN 0       {vdig}

* ----------------------------------------------------------------------------
* Reference current, terminated RF port, tester tone
* ----------------------------------------------------------------------------
i_ref      VCC     IREF    20u
r_ref      VCC     IREF    1meg
c_ref      VCC     IREF    0.5p

r_port     PORT    0       50
x_net      PORT    RF_E    RF_RET  input_network

* -15 dBm available from 50 Ohm, 0.112468 V open circuit, from time zero
v_tone     TONE    0       sin(0 0.112468 1g 0)
r_tone     TONE    TEST_IN 50

x_core     VCC 0 RF_E RF_RET IREF DET REF ITAIL IEF ITEST ISERVO brim_core
x_test     VCC 0 TEST_IN TEST_EN ITEST RF_RET DET REF brim_test

* ----------------------------------------------------------------------------
* Subtractor's input load and bias pins
* ----------------------------------------------------------------------------
* As in the core bench, the subtractor's dividers on the collectors, and the
* bias outputs into sources at their pins' typical levels.
x_load     DET     REF     sub_load

v_itail    ITAIL   0       0.268
v_ief      IEF     0       0.332
v_iservo   ISERVO  0       0.100

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* One run at each temperature
* ----------------------------------------------------------------------------
* The path is enabled at the operating point and the tone starts at zero,
* so the swing is read from 15 ns to 20 ns, five periods after the input
* coupling's 4.5 ns time constant has passed three times.
save v(RF_E) v(x_core.xdet_base)
option temp=27
tran 20p 20n 0 20p
wrdata test_27.dat v(RF_E) v(x_core.xdet_base)
destroy all

option temp=-40
tran 20p 20n 0 20p
wrdata test_m40.dat v(RF_E) v(x_core.xdet_base)
destroy all

option temp=125
tran 20p 20n 0 20p
wrdata test_125.dat v(RF_E) v(x_core.xdet_base)
.endc

.end
