* 5 GHz tank with Q = 320, kicked as the quiet bench kicks a drain
.option method=gear reltol=1e-4

* f0 = 5.000 GHz, Q = R sqrt(C/L) = 320, decay 1/(2RC) = 49.09 us^-1
ltank drain 0 1.01321n
ctank drain 0 1p
rtank drain 0 10186

ikick 0 drain pulse(0 100u 25n 20p 20p 100p 1)

.control
set num_threads=1
tran 2p 163.9344n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=8
let drain = v(drain)
wrdata tank.dat drain
.endc

.end
