rc low-pass for the rawfile reader
v1 in 0 dc 0 ac 1 sin(0 0.1 50)
r1 in out 10k
c1 out 0 100n

.control
set num_threads=1
ac dec 20 1 100k
tran 0.1m 40m
noise v(out) v1 dec 20 1 100k
write rc_binary.raw ac1.all tran1.all noise1.all noise2.all
set filetype=ascii
write rc_ascii.raw ac1.all tran1.all noise1.all noise2.all
.endc
.end
