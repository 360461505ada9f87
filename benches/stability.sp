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
* The squarer, zero-TC and VB replica loops lie inside the drawn core, and
* the zero-level servo inside the subtractor. A netlist joins each loop's
* cut into one net, so tools/stability_bench.py breaks every loop in a copy
* of its cell's netlist, whether drawn or schematic, adds the probe runs at
* the end of the control block and runs this deck.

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

.endc

.end
