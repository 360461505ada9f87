* supply: output ripple for a 20 mV sine on VCC
* ============================================================================
* supply.sp          output ripple for a 20 mV sine on VCC
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

v_en_b     EN_B    0       {vdig}
v_tone     TONE    0       0

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The AC runs take 20 mV of VCC at zero input. The transient at -15 dBm
* adds 20 mV at 100 MHz and 20 mV at 500 MHz together, from the start, and
* the post script fits each tone from 10 to 30 ns, two periods of the
* lower one. Tones of 1 and 10 MHz under a 77 GHz carrier would need 1 ps steps
* over microseconds, so at -15 dBm only the two upper tones are run.
vcc        VCC     VCC_AC  dc 0 ac 0.02
v_tone_100 VCC_AC  VCC_500 sin(0 0.02 100meg 0)
v_tone_500 VCC_500 VCC_DC  sin(0 0.02 500meg 0)
v_vdd      VCC_DC  0       {vdd}

* -15 dBm (0.112468 V open circuit) from the operating point, 50 ps edge
v_env      ENV     0       pwl(0 0 0.05n 0.112468)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Zero input
* ----------------------------------------------------------------------------
* The AC source sits apart from the tones, which are silent at the
* operating point, so each run sees 20 mV of VCC alone.
foreach frequency 1meg 10meg 100meg 500meg
  ac lin 1 $frequency $frequency
  let ripple = abs(v(OUT))
  echo "ac_out_$frequency = $&ripple"
  destroy all
end

* ----------------------------------------------------------------------------
* -15 dBm
* ----------------------------------------------------------------------------
save v(OUT)
tran 1p 30n 0 1p
wrdata supply.dat v(OUT)
.endc

.end
