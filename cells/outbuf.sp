.subckt outbuf ckp ckn ck vdd vss

* INPUT COUPLING
* The ring swings only to vring, so each input is AC coupled into a self-biased inverter.
Ccouplep ckp inp {40f*cscale}
Ccouplen ckn inn {40f*cscale}
Rfeedp midp inp {100k*rscale}
Rfeedn midn inn {100k*rscale}

* FIRST STAGE
Np1p midp inp vdd vdd pmos_lvt l=20n nfin=4 $ biased at its own trip point
Nn1p midp inp vss vss nmos_lvt l=20n nfin=4 $ biased at its own trip point
Np1n midn inn vdd vdd pmos_lvt l=20n nfin=4 $ dummy for the ckn load
Nn1n midn inn vss vss nmos_lvt l=20n nfin=4 $ dummy for the ckn load

* SECOND STAGE
Np2p drvp midp vdd vdd pmos_lvt l=20n nfin=6 $ squares the edges
Nn2p drvp midp vss vss nmos_lvt l=20n nfin=6 $ squares the edges
Np2n drvn midn vdd vdd pmos_lvt l=20n nfin=6 $ dummy keeps both first stages loaded alike
Nn2n drvn midn vss vss nmos_lvt l=20n nfin=6 $ dummy keeps both first stages loaded alike

* DRIVER
Np3 ck drvp vdd vdd pmos_lvt l=20n nfin=12 $ divider and one lane
Nn3 ck drvp vss vss nmos_lvt l=20n nfin=12 $ divider and one lane
Np3n drvn_out drvn vdd vdd pmos_lvt l=20n nfin=12 $ dummy driver load
Nn3n drvn_out drvn vss vss nmos_lvt l=20n nfin=12 $ dummy driver load

* WIRE LOADS
Cw_inp inp vss {0.15f*wire*cscale}
Cw_inn inn vss {0.15f*wire*cscale}
Cw_midp midp vss {0.15f*wire*cscale}
Cw_midn midn vss {0.15f*wire*cscale}
Cw_drvp drvp vss {0.15f*wire*cscale}
Cw_drvn drvn vss {0.15f*wire*cscale}
Cw_drvn_out drvn_out vss {0.15f*wire*cscale}

* DUMMY LOAD
* The dummy driver gets the ck load as well, so no node of the cell is left nearly unloaded.
Cdummy drvn_out vss {5f*cscale}
.ends
