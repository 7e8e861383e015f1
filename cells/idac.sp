.subckt idac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 pbias vring vdd vss

* SINK BIAS
Nref nref pbias vdd vdd pmos_lvt l=40n nfin=2 $ one bias unit, 10 uA
Ndiode nref nref vss vss nmos_lvt l=40n nfin=29 $ one fin of sink carries Iu/29, the LSB, about 79 feed units of span at tt

* BINARY SINKS
* A cleared bit connects its sink to vring, so the current left in vring rises with the code.
* The switches carry at most 16 LSB a fin. At 32 LSB a fin the low bits, whose switches drop less,
* read 1.3 LSB heavy against the MSB at the main carry (tt operating points).
Nsink0 sink0 nref vss vss nmos_lvt l=40n nfin=1 $ LSB weight
Nswitch0 sink0 dac0 vring vdd pmos_slvt l=20n nfin=2 $ on while dac0 is low, slvt for drive at vring
Nsink1 sink1 nref vss vss nmos_lvt l=40n nfin=2 $ 2 LSB
Nswitch1 sink1 dac1 vring vdd pmos_slvt l=20n nfin=2 $ on while dac1 is low, slvt for drive at vring
Nsink2 sink2 nref vss vss nmos_lvt l=40n nfin=4 $ 4 LSB
Nswitch2 sink2 dac2 vring vdd pmos_slvt l=20n nfin=2 $ on while dac2 is low, slvt for drive at vring
Nsink3 sink3 nref vss vss nmos_lvt l=40n nfin=4 m=2 $ 8 LSB
Nswitch3 sink3 dac3 vring vdd pmos_slvt l=20n nfin=2 $ on while dac3 is low, slvt for drive at vring
Nsink4 sink4 nref vss vss nmos_lvt l=40n nfin=4 m=4 $ 16 LSB
Nswitch4 sink4 dac4 vring vdd pmos_slvt l=20n nfin=2 $ on while dac4 is low, slvt for drive at vring
Nsink5 sink5 nref vss vss nmos_lvt l=40n nfin=4 m=8 $ 32 LSB
Nswitch5 sink5 dac5 vring vdd pmos_slvt l=20n nfin=2 $ on while dac5 is low, slvt for drive at vring
Nsink6 sink6 nref vss vss nmos_lvt l=40n nfin=4 m=16 $ 64 LSB
Nswitch6 sink6 dac6 vring vdd pmos_slvt l=20n nfin=4 $ on while dac6 is low, slvt for drive at vring
Nsink7 sink7 nref vss vss nmos_lvt l=40n nfin=4 m=32 $ 128 LSB
Nswitch7 sink7 dac7 vring vdd pmos_slvt l=20n nfin=8 $ on while dac7 is low, slvt for drive at vring
Nsink8 sink8 nref vss vss nmos_lvt l=40n nfin=4 m=64 $ 256 LSB
Nswitch8 sink8 dac8 vring vdd pmos_slvt l=20n nfin=16 $ on while dac8 is low, slvt for drive at vring
Nsink9 sink9 nref vss vss nmos_lvt l=40n nfin=4 m=128 $ 512 LSB
Nswitch9 sink9 dac9 vring vdd pmos_slvt l=20n nfin=32 $ on while dac9 is low, slvt for drive at vring
Nsink10 sink10 nref vss vss nmos_lvt l=40n nfin=4 m=256 $ 1024 LSB
Nswitch10 sink10 dac10 vring vdd pmos_slvt l=20n nfin=64 $ on while dac10 is low, slvt for drive at vring

* WIRE LOADS
Cw_nref nref vss {0.15f*wire*cscale}
Cw_sink0 sink0 vss {0.15f*wire*cscale}
Cw_sink1 sink1 vss {0.15f*wire*cscale}
Cw_sink2 sink2 vss {0.15f*wire*cscale}
Cw_sink3 sink3 vss {0.15f*wire*cscale}
Cw_sink4 sink4 vss {0.15f*wire*cscale}
Cw_sink5 sink5 vss {0.15f*wire*cscale}
Cw_sink6 sink6 vss {0.15f*wire*cscale}
Cw_sink7 sink7 vss {0.15f*wire*cscale}
Cw_sink8 sink8 vss {0.15f*wire*cscale}
Cw_sink9 sink9 vss {0.15f*wire*cscale}
Cw_sink10 sink10 vss {0.15f*wire*cscale}
.ends
