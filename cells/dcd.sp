.subckt dcd ck0 ck180 chop vdp vdn vdd vss

* FILTERS
R1a ck0 a0 {16k*rscale}
C1a a0 vss {62.5f*cscale}
R2a a0 f0 {50k*rscale}
C2a f0 vss {20f*cscale}
R1b ck180 a180 {16k*rscale}
C1b a180 vss {62.5f*cscale}
R2b a180 f180 {50k*rscale}
C2b f180 vss {20f*cscale}

* CHOP
Ncip chopb chop vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ncin chopb chop vss vss nmos_lvt l=20n nfin=1 $ static control
Nsan f0 chopb vdp vss nmos_lvt l=20n nfin=1 $ carries no DC current
Nsap f0 chop vdp vdd pmos_lvt l=20n nfin=1 $ carries no DC current
Nsbn f180 chopb vdn vss nmos_lvt l=20n nfin=1 $ carries no DC current
Nsbp f180 chop vdn vdd pmos_lvt l=20n nfin=1 $ carries no DC current
Nscn f0 chop vdn vss nmos_lvt l=20n nfin=1 $ carries no DC current
Nscp f0 chopb vdn vdd pmos_lvt l=20n nfin=1 $ carries no DC current
Nsdn f180 chop vdp vss nmos_lvt l=20n nfin=1 $ carries no DC current
Nsdp f180 chopb vdp vdd pmos_lvt l=20n nfin=1 $ carries no DC current

* WIRE LOADS
Cw_a0 a0 vss {0.15f*wire*cscale}
Cw_a180 a180 vss {0.15f*wire*cscale}
Cw_f0 f0 vss {0.15f*wire*cscale}
Cw_f180 f180 vss {0.15f*wire*cscale}
Cw_chopb chopb vss {0.15f*wire*cscale}
.ends
