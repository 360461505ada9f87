* ============================================================================
* brim.sp            Brim transmit-power monitor, top level
* ============================================================================

.subckt brim VCC GND RF_E RF_RET IREF TEST_IN TEST_EN OUT

xcore      VCC GND RF_E RF_RET IREF DET REF ITAIL IEF ITEST ISERVO brim_core
xsub       VCC GND DET REF ITAIL IEF ISERVO OUT brim_sub
xtest      VCC GND TEST_IN TEST_EN ITEST RF_RET DET REF brim_test

.ends brim
