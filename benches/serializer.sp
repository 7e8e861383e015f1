.subckt serializer ck0 ck90 ck180 ck270 d0 d1 d2 d3 dout vdds vss

* BIT SELECTION
* Bit k is passed while ck(k) and ck(k+90) are both high, one quarter of the clock period.
Nmps0a s0 ck0 vdds vdds pmos_lvt l=20n nfin=12 $ about 3 fF on each clock
Nmps0b s0 ck90 vdds vdds pmos_lvt l=20n nfin=12 $ about 3 fF on each clock
Nmps0c s0 d0 vdds vdds pmos_lvt l=20n nfin=4 $ data pull-up
Nmns0a s0 ck0 n0a vss nmos_lvt l=20n nfin=18 $ three-high stack
Nmns0b n0a ck90 n0b vss nmos_lvt l=20n nfin=18 $ three-high stack
Nmns0c n0b d0 vss vss nmos_lvt l=20n nfin=18 $ data at the bottom, settled early

Nmps1a s1 ck90 vdds vdds pmos_lvt l=20n nfin=12 $ about 3 fF on each clock
Nmps1b s1 ck180 vdds vdds pmos_lvt l=20n nfin=12 $ about 3 fF on each clock
Nmps1c s1 d1 vdds vdds pmos_lvt l=20n nfin=4 $ data pull-up
Nmns1a s1 ck90 n1a vss nmos_lvt l=20n nfin=18 $ three-high stack
Nmns1b n1a ck180 n1b vss nmos_lvt l=20n nfin=18 $ three-high stack
Nmns1c n1b d1 vss vss nmos_lvt l=20n nfin=18 $ data at the bottom, settled early

Nmps2a s2 ck180 vdds vdds pmos_lvt l=20n nfin=12 $ about 3 fF on each clock
Nmps2b s2 ck270 vdds vdds pmos_lvt l=20n nfin=12 $ about 3 fF on each clock
Nmps2c s2 d2 vdds vdds pmos_lvt l=20n nfin=4 $ data pull-up
Nmns2a s2 ck180 n2a vss nmos_lvt l=20n nfin=18 $ three-high stack
Nmns2b n2a ck270 n2b vss nmos_lvt l=20n nfin=18 $ three-high stack
Nmns2c n2b d2 vss vss nmos_lvt l=20n nfin=18 $ data at the bottom, settled early

Nmps3a s3 ck270 vdds vdds pmos_lvt l=20n nfin=12 $ about 3 fF on each clock
Nmps3b s3 ck0 vdds vdds pmos_lvt l=20n nfin=12 $ about 3 fF on each clock
Nmps3c s3 d3 vdds vdds pmos_lvt l=20n nfin=4 $ data pull-up
Nmns3a s3 ck270 n3a vss nmos_lvt l=20n nfin=18 $ three-high stack
Nmns3b n3a ck0 n3b vss nmos_lvt l=20n nfin=18 $ three-high stack
Nmns3c n3b d3 vss vss nmos_lvt l=20n nfin=18 $ data at the bottom, settled early

* MERGE
Nmpm0 m s0 vdds vdds pmos_lvt l=20n nfin=4 $ one input low at a time
Nmpm1 m s1 vdds vdds pmos_lvt l=20n nfin=4 $ one input low at a time
Nmpm2 m s2 vdds vdds pmos_lvt l=20n nfin=4 $ one input low at a time
Nmpm3 m s3 vdds vdds pmos_lvt l=20n nfin=4 $ one input low at a time
Nmnm0 m s0 nm0 vss nmos_lvt l=20n nfin=8 $ four-high stack
Nmnm1 nm0 s1 nm1 vss nmos_lvt l=20n nfin=8 $ four-high stack
Nmnm2 nm1 s2 nm2 vss nmos_lvt l=20n nfin=8 $ four-high stack
Nmnm3 nm2 s3 vss vss nmos_lvt l=20n nfin=8 $ four-high stack

* OUTPUT DRIVER
Nmpo1 mb m vdds vdds pmos_lvt l=20n nfin=3 $ first of two
Nmno1 mb m vss vss nmos_lvt l=20n nfin=2 $ first of two
Nmpo2 dout mb vdds vdds pmos_lvt l=20n nfin=9 $ drives the line driver input
Nmno2 dout mb vss vss nmos_lvt l=20n nfin=6 $ drives the line driver input

* WIRE LOADS
Cw_s0 s0 vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_s2 s2 vss {0.15f*wire*cscale}
Cw_s3 s3 vss {0.15f*wire*cscale}
Cw_n0a n0a vss {0.15f*wire*cscale}
Cw_n0b n0b vss {0.15f*wire*cscale}
Cw_n1a n1a vss {0.15f*wire*cscale}
Cw_n1b n1b vss {0.15f*wire*cscale}
Cw_n2a n2a vss {0.15f*wire*cscale}
Cw_n2b n2b vss {0.15f*wire*cscale}
Cw_n3a n3a vss {0.15f*wire*cscale}
Cw_n3b n3b vss {0.15f*wire*cscale}
Cw_m m vss {0.15f*wire*cscale}
Cw_nm0 nm0 vss {0.15f*wire*cscale}
Cw_nm1 nm1 vss {0.15f*wire*cscale}
Cw_nm2 nm2 vss {0.15f*wire*cscale}
Cw_mb mb vss {0.15f*wire*cscale}
.ends
