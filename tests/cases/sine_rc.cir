sine and rc low-pass for the measurement package

* v(b) is 0.125 V plus 0.4 V peak at 1 MHz
v1 a 0 sin(0.25 0.8 1meg) ac 1
r1 a b 1k
r2 b 0 1k

* 1 MHz corner
r3 a c 1k
c3 c 0 159.1549431p

* pulse edges force short steps, so the time grid is not uniform
v2 p 0 pulse(0 1 0.3u 2n 2n 0.5u 1u)
r4 p q 1k
c4 q 0 20p

.control
set num_threads=1
save v(a) v(b) v(c)
tran 2n 5u 0 2n
ac dec 50 10k 100meg
set filetype=binary
write @BINARY@ tran1.all ac1.all
set filetype=ascii
write @ASCII@ tran1.all ac1.all
.endc

.end
