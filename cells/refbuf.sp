.subckt refbuf ref_in ref ref_ck vdd vss

* INPUT STAGE
Nmp1 refb ref_in vdd vdd pmos_lvt l=20n nfin=6 $ sharpens the 40 ps input edge
Nmn1 refb ref_in vss vss nmos_lvt l=20n nfin=6 $ sharpens the 40 ps input edge

* DETECTOR AND PFD DRIVER
Nmp2 ref refb vdd vdd pmos_lvt l=20n nfin=12 $ 6 fF in about 10 ps
Nmn2 ref refb vss vss nmos_lvt l=20n nfin=12 $ 6 fF in about 10 ps

* LOGIC CLOCK DRIVER
Nmp3 ref_ck refb vdd vdd pmos_lvt l=20n nfin=3 $ logic clock pin and wire
Nmn3 ref_ck refb vss vss nmos_lvt l=20n nfin=3 $ logic clock pin and wire

* WIRE LOADS
Cw_refb refb vss {0.15f*wire*cscale}
.ends
