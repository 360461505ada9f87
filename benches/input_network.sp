* ============================================================================
* input_network.sp   lumped 77 GHz input coil, series capacitor and pad
* ============================================================================
* The coil and its matching sit outside the IP, so this model uses ideal
* elements. The coil's series loss gives Q = 15 at 77 GHz.

.subckt input_network PORT RF_E RF_RET

.param l_coil = 95p
.param c_series = 64f
.param c_pad = 25f
.param r_coil = {2*3.14159265*77e9*l_coil/15}

c_pad      PORT  0       {c_pad}
c_series   PORT  RF_E    {c_series}
l_coil     RF_E  COIL    {l_coil}
r_coil     COIL  RF_RET  {r_coil}

.ends input_network
