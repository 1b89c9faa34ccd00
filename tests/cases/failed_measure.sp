rc step whose output never reaches the measured level
vin in 0 pulse(0 1 0 1n 1n 1 2)
rin in out 1k
cout out 0 1n
.tran 1n 2u
.meas tran t_never when v(out)=2 rise=1
.end
