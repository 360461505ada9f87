* ============================================================================
* sub_load.sp        subtractor's DC input load on DET and REF
* ============================================================================
* DET and REF each carry two of the subtractor's 30 kOhm dividers (the
* pair's and the replica's or its dummy), which take 2.4 % of the load's
* current, so block benches without the subtractor hang copies of them on
* the collectors. The capacitors are left out, because those benches read
* settled levels.

.subckt sub_load DET REF

xr_d1_top  DET     D1_MID  0     rppd     w=4u    l=140u
xr_d1_mid  D1_MID  D1_BOT  0     rppd     w=4u    l=92u
xr_d1_bot  D1_BOT  0       0     rhigh    w=4u    l=70u
xr_d2_top  DET     D2_MID  0     rppd     w=4u    l=140u
xr_d2_mid  D2_MID  D2_BOT  0     rppd     w=4u    l=92u
xr_d2_bot  D2_BOT  0       0     rhigh    w=4u    l=70u

xr_r1_top  REF     R1_MID  0     rppd     w=4u    l=140u
xr_r1_mid  R1_MID  R1_BOT  0     rppd     w=4u    l=92u
xr_r1_bot  R1_BOT  0       0     rhigh    w=4u    l=70u
xr_r2_top  REF     R2_MID  0     rppd     w=4u    l=140u
xr_r2_mid  R2_MID  R2_BOT  0     rppd     w=4u    l=92u
xr_r2_bot  R2_BOT  0       0     rhigh    w=4u    l=70u

.ends sub_load
