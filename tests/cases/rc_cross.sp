rc charge crossing 6.3 V, for the measurement tests (writes rc_cross.raw)
* 10 V step through 100k into 10p (tau 1 us) at the same edge as en, so
* vout crosses 6.3 V at tau ln(10 / 3.7) = 0.99425 us after en's rise

ven en 0 pulse(0 1.8 100n 1n 1n 10u 20u)
vstep src 0 pulse(0 10 100n 1n 1n 10u 20u)
r1 src vout 100k
c1 vout 0 10p

.control
set num_threads=1
tran 2n 1.5u 0 2n
write rc_cross.raw v(vout) v(en)
.endc
.end
