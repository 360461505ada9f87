* ============================================================================
* det_cell.sp        common-base 77 GHz detector cell
* ============================================================================

.subckt det_cell C E B VCC GND

* Common-base transistor
* Nx=4 keeps the self-heating tail of a power step below 3 %. At 0.2 mA the
* npn13G2 Nx=4 table gives fT of 56 GHz and VBE of 0.770 V at 27 C.
xq1       C    base E    GND  npn13G2 Nx=4

* Base bias and RF ground
* 1 kOhm isolates each cell's base from the shared VB line
xr_base   B    base GND       rppd    w=1u    l=3.58u
* 1 pF is 2 Ohm at 77 GHz, so the base is an RF ground
xc_base   base GND            cap_cmim w=25.4u l=25.4u

* Collector load
* 100 Ohm puts the -5 dBm rectified step near 70 mV at C. The silicided
* 80 % (+3100 ppm/K) raises the gain by half from -40 to 125 C, against the
* detector's square-law responsivity, which falls as 1/T.
xr_load_s VCC  C_MID GND      rsil    w=2u    l=21.6u
xr_load_p C_MID C   GND       rppd    w=8u    l=0.35u

* Envelope filter
* 0.3 pF with the load is a 5 GHz pole, which strips the carrier
* and keeps the envelope rise below 0.1 ns
xc_filter C    GND            cap_cmim w=14u  l=14u

* Estimated wire loads
c_wire_c  C    GND  8f
c_wire_e  E    GND  6f

.ends det_cell
