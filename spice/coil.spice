.subckt coil a b vss istart=0
.param lcoil=2n
.param rcoil={2*3.14159265*3.2e9*lcoil/coil_q}
lseries a mid {lcoil} ic={istart}
rseries mid b {rcoil}
cshunt_a a vss 25f
cshunt_b b vss 25f
.ends coil
