soa: device stress and overdrive recovery at the top of the supply
* ============================================================================
* soa.sp             device stress and overdrive recovery
* ============================================================================
* tools/soa_bench.py adds the control block, which saves every node of the
* kit's npn13G2 and thin-oxide devices and sets the envelope of each run.

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}
v_en_b     EN_B    0       {vdig}
v_env      ENV     0       0

* The tester's tone is silent until the test-mode run raises it
v_tone     TONE    0       sin(0 0 1g 0)

* The sparse solver is kept, because KLU lost this deck's operating point at
* fast_hot
