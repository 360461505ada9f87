* ============================================================================
* fixture.sp         sources and load around Brim, shared by benches
* ============================================================================
* The including deck drives VCC, ENV (77 GHz envelope, volts of open-circuit
* amplitude), EN_B (inverter input, TEST_EN is its complement) and TONE (the
* tester's open-circuit voltage behind 50 Ohm).

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* IREF from a bandgap-derived PMOS mirror, 1 MOhm and 0.5 pF at its output
i_ref      VCC     IREF    20u
r_ref      VCC     IREF    1meg
c_ref      VCC     IREF    0.5p

* ----------------------------------------------------------------------------
* Test enable from a kit inverter on the logic supply
* ----------------------------------------------------------------------------
v_dig      VDIG    0       {vdig}
x_en       TEST_EN EN_B    VDIG    0     sg13g2_inv_1

* ----------------------------------------------------------------------------
* Tester tone and 77 GHz port, both 50 Ohm
* ----------------------------------------------------------------------------
r_tone     TONE    TEST_IN 50
b_rf       RF_SRC  0       v = v(ENV)*sin(2*3.14159265358979*77e9*time)
r_rf       RF_SRC  PORT    50
x_net      PORT    RF_E    RF_RET  input_network

* ----------------------------------------------------------------------------
* PTAT core current
* ----------------------------------------------------------------------------
* A copy of the core's R1 at the same corner and temperature carries 20 uA,
* and the core current is read as 20 uA times the voltage on R1 over the
* copy's, because the drawn core has no probe source in the PTAT branch.
* R1's node is named as in the extracted core (xbias_nemit), because the
* sign-off command renames inner nets only where a deck instantiates the
* core itself, not through brim.
i_r1_copy  0       R1_COPY 20u
xr_r1_copy R1_COPY 0       0      rppd w=1u l=10.55u

* ----------------------------------------------------------------------------
* Device under test and the monitor ADC buffer's load
* ----------------------------------------------------------------------------
x_dut      VCC     0       RF_E    RF_RET IREF TEST_IN TEST_EN OUT brim
c_load     OUT     0       1p
r_load     OUT     0       20k
