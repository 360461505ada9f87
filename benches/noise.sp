* noise: output noise at zero input and the -35 dBm response
* ============================================================================
* noise.sp           output noise and square-law responsivity
* ============================================================================

.include cells/brim.sp
.include benches/input_network.sp
.include benches/fixture.sp

vcc        VCC     0       {vdd}
v_en_b     EN_B    0       {vdig}
* The tone source is the noise analysis's input and needs an AC value. With
* TEST_EN low it reaches OUT only through leakage.
v_tone     TONE    0       dc 0 ac 1

* ----------------------------------------------------------------------------
* Envelope
* ----------------------------------------------------------------------------
* Zero input at the operating point, then -35 dBm (0.011247 V open circuit)
* with a 50 ps edge, read 20 to 25 ns after it, where the settling record
* has every corner within 1 % of its level 1 us later
v_env      ENV     0       pwl(0 0 0.05n 0.011247 25n 0.011247)

* ----------------------------------------------------------------------------
* rppd noise check
* ----------------------------------------------------------------------------
* An isolated 1 kOhm rppd with no DC current shows that the kit's r3_cmc
* resistors make thermal noise in .noise. The 1 pF is a bench part.
xr_check   R_CHECK 0       0       rppd w=1u l=3.58u
c_check    R_CHECK 0       1p
i_check    0       R_CHECK dc 0 ac 1

* Circuit temperature in kelvin for sqrt(4kTR)
b_kelvin   KELVIN  0       v = temper + 273.15
r_kelvin   KELVIN  0       1k

.control
set num_threads=1
echo "note: mds is an estimate from .noise at zero input"

* ----------------------------------------------------------------------------
* Output noise at zero input
* ----------------------------------------------------------------------------
* The integral starts at 1 kHz, because rppd under DC current adds 1/f
* noise that grows without bound below it.
noise v(OUT) v_tone dec 20 1k 500meg
setplot noise2
let noise_rms_v = onoise_total
echo "noise_rms_v = $&noise_rms_v"

* ----------------------------------------------------------------------------
* rppd thermal noise against sqrt(4kTR)
* ----------------------------------------------------------------------------
op
let kelvin_k = v(KELVIN)
set kelvin = $&kelvin_k

ac lin 10 10meg 100meg
let resistance_ohm = mean(1/real(1/v(R_CHECK)))
set resistance = $&resistance_ohm

noise v(R_CHECK) i_check lin 10 10meg 100meg
setplot noise3
let rppd_noise_nv = mean(inoise_spectrum)*$resistance*1e9
let rppd_expected_nv = sqrt(4*boltz*$kelvin*$resistance)*1e9
echo "rppd_noise_nv = $&rppd_noise_nv"
echo "rppd_expected_nv = $&rppd_expected_nv"

* ----------------------------------------------------------------------------
* Square-law response at -35 dBm
* ----------------------------------------------------------------------------
save v(OUT)
tran 1p 25n 0 1p
meas tran zero_v find v(OUT) at=0
meas tran m35_v  avg v(OUT) from=20n to=25n
.endc

.end
