rc delay
vin in 0 pulse(0 1 1n 10p 10p 1u 2u)
r1 in out 1k
c1 out 0 1p
