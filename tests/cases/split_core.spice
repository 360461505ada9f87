* small core with one loop, for the stability bench's netlist surgery
.subckt brim_core VCC GND OUT
X0 drv in GND GND sg13_lv_nmos w=1u l=1u
X1 OUT drv VCC VCC sg13_lv_pmos w=2u l=1u
X2 ref drv VCC VCC sg13_lv_pmos w=2u l=1u
X3 drv nul cap_cmim l=10u w=10u
X4 nul OUT GND rppd w=1u l=4u
X5 drv GND cap_cmim l=5u w=5u
.ends brim_core
