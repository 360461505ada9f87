* ============================================================================
* brim_core.sp       detector and reference cells with their bias
* ============================================================================

.subckt brim_core VCC GND RF_E RF_RET IREF DET REF ITAIL IEF ITEST ISERVO

* ----------------------------------------------------------------------------
* Detector and reference cells
* ----------------------------------------------------------------------------
xdet       DET   RF_E  VB    VCC  GND  det_cell
xref       REF   E_REF VB    VCC  GND  det_cell

* ----------------------------------------------------------------------------
* DC returns
* ----------------------------------------------------------------------------
* RDC of 200 Ohm with the test arm's RT of 370 Ohm presents re (130 Ohm at
* 0.2 mA) to the emitter at the test frequency
xr_dc      RF_RET GND  GND   rppd     w=2u    l=1.27u
* 0.7 pF grounds the coil's cold end at 77 GHz and stays above 200 Ohm at 1 GHz
xc_ret     RF_RET GND        cap_cmim w=21.5u l=21.5u

* Reference path copies the coil's 3.6 Ohm of DC loss and RDC
xr_coil_r  E_REF E_REF2 GND  rppd     w=56u   l=0.5u
xr_dc_r    E_REF2 GND  GND   rppd     w=2u    l=1.27u

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias      VCC   GND   IREF  VB    ITAIL IEF ITEST ISERVO ptat2_bias

.ends brim_core
