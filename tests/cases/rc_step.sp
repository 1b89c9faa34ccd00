rc step response with a 1 us time constant
vin in 0 pulse(0 1 0 1n 1n 1 2)
rin in out 1k
cout out 0 1n
.options method=trap
.tran 1n 5u 0 2n
.meas tran t_half when v(out)=0.5 rise=1
.control
run
wrdata rc_step.txt v(out) v(in)
.endc
.end
