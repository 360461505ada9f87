model records: the fitted model over the full range and temperature
* ============================================================================
* records.sp         fitted model, transfer and temperature sweeps
* ============================================================================
* Run by tools/model_records.py outside sign-off, with the corner's
* parameters and a model bench run's model_card.sp ahead of this text.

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
* The fine sweep is the 27 C calibration that every temperature reads
* against.
option temp=27
dc v_rf_dbm -45 5 0.05
wrdata records_transfer.dat v(OUT)
destroy all

* the same sweep at the ends, for the comparison with the transistors
option temp=-40
dc v_rf_dbm -45 5 0.05
wrdata records_transfer_m40.dat v(OUT)
destroy all
option temp=125
dc v_rf_dbm -45 5 0.05
wrdata records_transfer_125.dat v(OUT)
destroy all
option temp=27

* ----------------------------------------------------------------------------
* Levels over temperature, -40 to 125 C in 5 C steps
* ----------------------------------------------------------------------------
dc temp -40 125 5
wrdata records_zero.dat v(OUT)
destroy all
alter v_rf_dbm dc = -30
dc temp -40 125 5
wrdata records_m30.dat v(OUT)
destroy all
alter v_rf_dbm dc = -15
dc temp -40 125 5
wrdata records_m15.dat v(OUT)
destroy all
alter v_rf_dbm dc = -5
dc temp -40 125 5
wrdata records_m5.dat v(OUT)
destroy all

* ----------------------------------------------------------------------------
* Test mode over temperature, tone at -15 dBm
* ----------------------------------------------------------------------------
alter v_rf_dbm dc = -300
alter v_en dc = $&vdig_level
dc temp -40 125 5
wrdata records_test_zero.dat v(OUT)
destroy all
alter v_test_dbm dc = -15
dc temp -40 125 5
wrdata records_test_on.dat v(OUT)
.endc

.end
