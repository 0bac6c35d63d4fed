rc low-pass for the reader tests
v1 in 0 dc 0 ac 1 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.02n 4n 0 0.2n
wrdata spiceio_rc_tran.txt v(in) v(out) i(v1)
meas tran trise trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1
meas tran vavg avg v(out) from=2n to=4n
meas tran thalf when v(out)=0.5
meas tran vpeak max v(out)
ac dec 2 1e8 1e10
wrdata spiceio_rc_ac.txt v(out)
alter c1 1e-9
tran 0.02n 4n 0 0.2n
meas tran thalf when v(out)=0.5
.endc
.end
