.subckt phbuf in out vdd vss
Nmp1 mid in vdd vdd pmos_lvt l=20n nfin=3 $ p/n ratio for equal rise and fall
Nmn1 mid in vss vss nmos_lvt l=20n nfin=2 $ light load on the pi output
Nmp2 out mid vdd vdd pmos_lvt l=20n nfin=9 $ p/n ratio for equal rise and fall
Nmn2 out mid vss vss nmos_lvt l=20n nfin=6 $ drives serializer, detector and wire
Cw_mid mid vss {0.15f*wire*cscale}
.ends
