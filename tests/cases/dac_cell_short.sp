.subckt idac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 pref vring vdd vss
Nref nref pref vdd vdd pmos_lvt l=40n nfin=2 $ one feed unit
Nu0_0 s0 nref vss vss nmos_lvt l=10u nfin=768 $ one unary element only
Nsp0r s0 r0 vring vdd pmos_slvt l=20n nfin=8 $ path to vring
Nb0_0 sb0 nref vss vss nmos_lvt l=10u nfin=12 $ one binary element only
Nsb0v sb0 dac0 vring vdd pmos_slvt l=20n nfin=1 $ path to vring
.ends
