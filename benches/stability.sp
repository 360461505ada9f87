* stability: loop gain of every feedback loop in Brim, Tian probes
* ============================================================================
* stability.sp       loop gain of every feedback loop
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}
v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0
v_env      ENV     0       0

* ----------------------------------------------------------------------------
* Probe convention
* ----------------------------------------------------------------------------
* Each loop is broken by a zero-volt source with its positive terminal on
* the loop's input b and its negative terminal on the driving node x, and a
* zero-amp source that injects into x. Run 1 sets the voltage source to 1 V
* AC, run 2 the current source to 1 A AC. Each loop NAME writes NAME.tian
* with frequency, v(x) and the probe current of run 1, then of run 2, as
* real and imaginary columns.
*
* The squarer, zero-TC and VB replica loops lie wholly inside the drawn core,
* whose extracted netlist joins each loop's cut into one net. The command
* tools/stability_bench.py breaks them in a copy of that netlist, adds their
* probe runs ahead of .endc and runs this deck; only the servo's probe is
* written here.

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

* ----------------------------------------------------------------------------
* Zero-level servo
* ----------------------------------------------------------------------------
alter @v.x_dut.xsub.v_servo_probe[acmag] = 1
ac dec 20 1k 100G
set run1 = $curplot
let v1 = v(x_dut.xsub.amp_o)
let i1 = i(v.x_dut.xsub.v_servo_probe)
alter @v.x_dut.xsub.v_servo_probe[acmag] = 0
alter @i.x_dut.xsub.i_servo_inject[acmag] = 1
ac dec 20 1k 100G
let v2 = v(x_dut.xsub.amp_o)
let i2 = i(v.x_dut.xsub.v_servo_probe)
let v1 = {$run1}.v1
let i1 = {$run1}.i1
wrdata servo.tian real(v1) imag(v1) real(i1) imag(i1) real(v2) imag(v2) real(i2) imag(i2)
alter @i.x_dut.xsub.i_servo_inject[acmag] = 0
.endc

.end
