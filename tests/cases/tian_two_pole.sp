* ============================================================================
* tian_two_pole.sp   ideal two-pole loop behind a Tian probe
* ============================================================================
* DC loop gain 500 (1000 halved by rout into rin), poles at 1 kHz and 1 MHz.

* loop input and first pole
rin     b    0    10k
g1      0    n1   b    0    1m
r1      n1   0    100k
c1      n1   0    1.5915494n

* second pole
g2      0    n2   n1   0    1m
r2      n2   0    10k
c2      n2   0    15.915494p

* inverting output with source resistance
e1      e    0    n2   0    -1
rout    e    x    10k

* probe
vprobe  b    x    dc 0 ac 1
iprobe  0    x    dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 100meg
wrdata two_pole.tian real(ac1.v(x)) imag(ac1.v(x)) real(ac1.i(vprobe)) imag(ac1.i(vprobe)) real(ac2.v(x)) imag(ac2.v(x)) real(ac2.i(vprobe)) imag(ac2.i(vprobe))
quit
.endc
.end
