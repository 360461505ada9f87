model core: detector and reference cells alone against power and temperature
* ============================================================================
* core.sp            core alone, rectified step and bias outputs
* ============================================================================
* Run by tools/model_bench.py, which puts the corner's models and the listed
* cells ahead of this text. No subtractor or test block is present.

.include benches/input_network.sp
.include benches/model/sub_load.sp

vcc        VCC     0       {vdd}

* ----------------------------------------------------------------------------
* Reference current and 77 GHz port
* ----------------------------------------------------------------------------
i_ref      VCC     IREF    20u
r_ref      VCC     IREF    1meg
c_ref      VCC     IREF    0.5p

b_rf       RF_SRC  0       v = v(ENV)*sin(2*3.14159265358979*77e9*time)
r_rf       RF_SRC  PORT    50
x_net      PORT    RF_E    RF_RET  input_network

x_core     VCC 0 RF_E RF_RET IREF DET REF ITAIL IEF ITEST ISERVO brim_core

* ----------------------------------------------------------------------------
* Subtractor's input load
* ----------------------------------------------------------------------------
* Zero-volt sources read the current that the dividers draw, for the
* collectors' Thevenin sources.
v_det_load DET     D_LOAD  0
v_ref_load REF     R_LOAD  0
x_load     D_LOAD  R_LOAD  sub_load

* ----------------------------------------------------------------------------
* Bias outputs
* ----------------------------------------------------------------------------
* Each output current flows into a source at the level of its pin in the
* whole circuit's typical operating point, and the source reads it.
v_itail    ITAIL   0       0.268
v_ief      IEF     0       0.332
v_iservo   ISERVO  0       0.100
v_itest    ITEST   0       0.811

* Detector pole probe
i_probe    0       DET     dc 0 ac 0

* ----------------------------------------------------------------------------
* Envelope
* ----------------------------------------------------------------------------
* 1 ns at zero input, then levels of 2 ns with 50 ps edges, each read over
* its last 0.75 ns, where it lies within 0.3 % of its value 3 ns later. Each
* level's open-circuit amplitude is 0.632456*10^(P/20) V for P dBm
* available. 27 C runs -40 to 0 dBm in 2.5 dB steps, and -40 C and 125 C
* run -35 to 0 dBm in 5 dB steps.
v_env      ENV     0       pwl(
+   0.000n 0.000000   1.000n 0.000000   1.050n 0.006325   3.000n 0.006325
+   3.050n 0.008434   5.000n 0.008434   5.050n 0.011247   7.000n 0.011247
+   7.050n 0.014998   9.000n 0.014998   9.050n 0.020000  11.000n 0.020000
+  11.050n 0.026670  13.000n 0.026670  13.050n 0.035566  15.000n 0.035566
+  15.050n 0.047428  17.000n 0.047428  17.050n 0.063246  19.000n 0.063246
+  19.050n 0.084339  21.000n 0.084339  21.050n 0.112468  23.000n 0.112468
+  23.050n 0.149979  25.000n 0.149979  25.050n 0.200000  27.000n 0.200000
+  27.050n 0.266704  29.000n 0.266704  29.050n 0.355656  31.000n 0.355656
+  31.050n 0.474275  33.000n 0.474275  33.050n 0.632456  35.000n 0.632456
+ )

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Bias outputs and collector levels at zero input
* ----------------------------------------------------------------------------
* Each temperature prints its bias currents, collector levels and the
* dividers' currents, and writes the impedance at DET from a current
* injected there, which gives the collector's Thevenin source for the
* subtractor bench and the collector pole. The operating points run ahead
* of every transient, because a save list also limits what they keep.
option temp=-40
op
echo "bias_m40 = $&i(v_itail) $&i(v_ief) $&i(v_iservo) $&i(v_itest) $&v(DET) $&v(REF) $&i(v_det_load) $&i(v_ref_load)"
alter @i_probe[acmag] = 1
ac dec 20 10meg 100g
wrdata core_pole_m40.dat real(v(DET)) imag(v(DET))
alter @i_probe[acmag] = 0
destroy all
option temp=125
op
echo "bias_125 = $&i(v_itail) $&i(v_ief) $&i(v_iservo) $&i(v_itest) $&v(DET) $&v(REF) $&i(v_det_load) $&i(v_ref_load)"
alter @i_probe[acmag] = 1
ac dec 20 10meg 100g
wrdata core_pole_125.dat real(v(DET)) imag(v(DET))
alter @i_probe[acmag] = 0
destroy all
option temp=27
op
echo "bias_27 = $&i(v_itail) $&i(v_ief) $&i(v_iservo) $&i(v_itest) $&v(DET) $&v(REF) $&i(v_det_load) $&i(v_ref_load)"
let supply = -i(vcc)
echo "supply_27 = $&supply"
alter @i_probe[acmag] = 1
ac dec 20 10meg 100g
wrdata core_pole_27.dat real(v(DET)) imag(v(DET))
alter @i_probe[acmag] = 0
destroy all

* ----------------------------------------------------------------------------
* Rectified step at 27 C
* ----------------------------------------------------------------------------
* The -15 dBm level also gives the carrier's junction swing, which the test
* path's swing is compared with.
save v(DET) v(REF) v(RF_E) v(x_core.xdet_base)
tran 1p 35n 0 1p
wrdata core_27.dat v(DET) v(REF) v(RF_E) v(x_core.xdet_base)
destroy all

* ----------------------------------------------------------------------------
* Temperature ends
* ----------------------------------------------------------------------------
* The save list of 27 C still stands.
alter @v_env[pwl] = [ 0 0 1n 0
+ 1.05n 0.011247  3n 0.011247  3.05n 0.020000  5n 0.020000
+ 5.05n 0.035566  7n 0.035566  7.05n 0.063246  9n 0.063246
+ 9.05n 0.112468 11n 0.112468 11.05n 0.200000 13n 0.200000
+ 13.05n 0.355656 15n 0.355656 15.05n 0.632456 17n 0.632456 ]

option temp=-40
tran 1p 17n 0 1p
wrdata core_m40.dat v(DET) v(REF) v(RF_E) v(x_core.xdet_base)
destroy all

option temp=125
tran 1p 17n 0 1p
wrdata core_125.dat v(DET) v(REF) v(RF_E) v(x_core.xdet_base)
.endc

.end
