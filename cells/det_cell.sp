* ============================================================================
* det_cell.sp        common-base 77 GHz detector cell
* ============================================================================

.subckt det_cell C E B VCC GND

* Common-base transistor
* Four Nx=1 instances in parallel draw four independent areas, which halves
* the VBE spread between the detector and the reference cell. Each carries
* 50 uA, the current density of an Nx=4 device at 0.2 mA, so the self-heating
* tail and fT (56 GHz at 27 C) stay those of the Nx=4 table.
xq1       C    base E    GND  npn13G2 Nx=1
xq2       C    base E    GND  npn13G2 Nx=1
xq3       C    base E    GND  npn13G2 Nx=1
xq4       C    base E    GND  npn13G2 Nx=1

* Base bias and RF ground
* 1 kOhm isolates each cell's base from the shared VB line
xr_base   B    base GND       rppd    w=1u    l=3.58u
* 1 pF is 2 Ohm at 77 GHz, so the base is an RF ground
xc_base   base GND            cap_cmim w=25.4u l=25.4u

* Collector load
* 360 Ohm puts 24 mV between the pair's bases at -15 dBm after the 0.70
* divider. The silicided 80 % (+3100 ppm/K) raises the gain by half from
* -40 to 125 C, against the detector's square-law responsivity, which falls
* as 1/T.
xr_load_s VCC  C_MID GND      rsil    w=1u    l=40.5u
xr_load_p C_MID C   GND       rppd    w=4u    l=0.84u

* Envelope filter
* 0.2 pF with the load is a 2.2 GHz pole, which strips the carrier ahead of
* the pair's dividers and adds about 0.15 ns to the envelope rise
xc_filter C    GND            cap_cmim w=11.4u l=11.4u

.ends det_cell
