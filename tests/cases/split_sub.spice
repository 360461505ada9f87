* small subtractor with two loops, for the stability bench's netlist surgery
.subckt brim_sub VCC GND OUT
xm_amp     AMP_O IN    GND GND sg13_lv_nmos w=1u l=1u
+ as=0.2p  ad=0.2p  ps=2u  pd=2u
xm_ctl     OUT   AMP_O GND GND sg13_lv_nmos w=2u l=1u
+ as=0.4p  ad=0.4p  ps=4u  pd=4u
xc_amp     AMP_O GND         cap_cmim w=10u l=10u
xm_vbc     VBC_O IN    GND GND sg13_lv_nmos w=1u l=1u
xm_bot     VBOT  VBC_O GND GND sg13_lv_nmos w=4u l=1u
xr_bot     VBOT  VBC_O GND   rppd     w=1u  l=4u
.ends brim_sub
