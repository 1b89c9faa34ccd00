Charge pump: output capacitance of each control line
.options method=trap

* SUPPLY AND BIAS STAND-INS
vsupply vdd 0 {vdd}
vcm_source vcm 0 {vdd/2}
iib vdd ib_cp 50u
ven en 0 {vdd}
vc0 icp0 0 0
vc1 icp1 0 0
vc2 icp2 0 {vdd}

* DETECTOR IDLE
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* LINES HELD AT VCM FOR DC ONLY
vhold_p hold_p 0 {vdd/2}
vhold_n hold_n 0 {vdd/2}
lhold_p hold_p vctp 1m
lhold_n hold_n vctn 1m
iprobe 0 vctp dc 0 ac 1

xdut vdd 0 en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp

.control
set num_threads=1
ac lin 1 100e6 100e6
let omega = 2 * pi * 100e6
let admittance = 1 / v(vctp)
let cap_ff = (imag(admittance) + 1 / (omega * 1e-3)) / omega * 1e15
let c = real(cap_ff)
if c < 1
  echo "no capacitance measured"
  quit 1
end
echo "cp_line_cap_ff = $&c"
quit 0
.endc
.end
