* s11: port impedance of Brim behind its input network, 76 to 81 GHz
* ============================================================================
* s11.sp             input match at the RF port, test buffer off
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0
v_env      ENV     0       0

* ----------------------------------------------------------------------------
* Port probe
* ----------------------------------------------------------------------------
* With ENV at zero the fixture's 50 Ohm source resistor ties PORT to ground,
* so 1 A into PORT reads the port impedance in parallel with 50 Ohm.
i_ac       0       PORT    dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let core_ua = 20*v(x_dut.xcore.xbias_nemit)/v(R1_COPY)
echo "core_ua = $&core_ua"
if core_ua < 1
  echo "error: PTAT core is off at the operating point"
  quit 1
end

save v(PORT)
ac lin 26 76e9 81e9
let z_port = v(PORT)
wrdata s11.dat real(z_port) imag(z_port)
.endc

.end
