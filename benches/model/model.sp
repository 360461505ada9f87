model run: the fitted Verilog-A model at its pins
* ============================================================================
* model.sp           fitted model, transfer and test ratio
* ============================================================================
* Run by tools/model_bench.py, which puts the corner's parameters and
* model_card.sp (the fitted parameters) ahead of this text.

vcc        VCC     0       {vdd}

* ----------------------------------------------------------------------------
* Envelope inputs
* ----------------------------------------------------------------------------
* Each power pin takes 1 V per mW, set here from a level in dBm. -300 dBm
* stands for no input.
v_rf_dbm   RF_DBM   0      -300
b_rf       RF_PWR   0      v = pow(10, v(RF_DBM)/10)
v_test_dbm TEST_DBM 0      -300
b_test     TEST_PWR 0      v = pow(10, v(TEST_DBM)/10)
v_en       TEST_EN  0      0
.csparam vdig_level = {vdig}

n_brim     VCC 0 RF_PWR TEST_PWR TEST_EN OUT brim_fit

* monitor ADC buffer's load
c_load     OUT     0       1p
r_load     OUT     0       20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Transfer at 27 C
* ----------------------------------------------------------------------------
option temp=27
op
echo "model_zero_v = $&v(OUT)"
dc v_rf_dbm -45 5 0.05
wrdata model_transfer.dat v(OUT)
destroy all

* ----------------------------------------------------------------------------
* Test ratio at 27 C, both at -15 dBm
* ----------------------------------------------------------------------------
alter v_rf_dbm dc = -15
op
echo "model_rf_on_v = $&v(OUT)"
alter v_rf_dbm dc = -300
alter v_en dc = $&vdig_level
op
echo "model_test_zero_v = $&v(OUT)"
alter v_test_dbm dc = -15
op
echo "model_test_on_v = $&v(OUT)"
.endc

.end
