.subckt qed ck1p ck1n ck2p ck2n vqp vqn vdd vss

* The gates take the delay line's own complements, so each of its four outputs carries 12 fins of
* detector gates and the line's loads stay balanced.

* XOR
* Three fins keep the on-resistance well below the 16k filter resistor, which sets the pole.
Nxp1 xm ck1p vdd vdd pmos_lvt l=20n nfin=3 $ pull-up when the inputs differ
Nxp2 xm ck2p vdd vdd pmos_lvt l=20n nfin=3 $ pull-up when the inputs differ
Nxp3 xo ck1n xm vdd pmos_lvt l=20n nfin=3 $ pull-up when the inputs differ
Nxp4 xo ck2n xm vdd pmos_lvt l=20n nfin=3 $ pull-up when the inputs differ
Nxn1 xo ck1p xs1 vss nmos_lvt l=20n nfin=3 $ pull-down when both are high
Nxn2 xs1 ck2p vss vss nmos_lvt l=20n nfin=3 $ pull-down when both are high
Nxn3 xo ck1n xs2 vss nmos_lvt l=20n nfin=3 $ pull-down when both are low
Nxn4 xs2 ck2n vss vss nmos_lvt l=20n nfin=3 $ pull-down when both are low

* XNOR
Nyp1 ym ck1p vdd vdd pmos_lvt l=20n nfin=3 $ same as the XOR
Nyp2 ym ck2n vdd vdd pmos_lvt l=20n nfin=3 $ same as the XOR
Nyp3 yo ck1n ym vdd pmos_lvt l=20n nfin=3 $ same as the XOR
Nyp4 yo ck2p ym vdd pmos_lvt l=20n nfin=3 $ same as the XOR
Nyn1 yo ck2n ys1 vss nmos_lvt l=20n nfin=3 $ stack order mirrors the XOR
Nyn2 ys1 ck1p vss vss nmos_lvt l=20n nfin=3 $ stack order mirrors the XOR
Nyn3 yo ck2p ys2 vss nmos_lvt l=20n nfin=3 $ stack order mirrors the XOR
Nyn4 ys2 ck1n vss vss nmos_lvt l=20n nfin=3 $ stack order mirrors the XOR

* FILTERS
R1x xo ax {16k*rscale}
C1x ax vss {62.5f*cscale}
R2x ax vqp {50k*rscale}
C2x vqp vss {20f*cscale}
R1y yo ay {16k*rscale}
C1y ay vss {62.5f*cscale}
R2y ay vqn {50k*rscale}
C2y vqn vss {20f*cscale}

* WIRE LOADS
Cw_xm xm vss {0.15f*wire*cscale}
Cw_xo xo vss {0.15f*wire*cscale}
Cw_xs1 xs1 vss {0.15f*wire*cscale}
Cw_xs2 xs2 vss {0.15f*wire*cscale}
Cw_ym ym vss {0.15f*wire*cscale}
Cw_yo yo vss {0.15f*wire*cscale}
Cw_ys1 ys1 vss {0.15f*wire*cscale}
Cw_ys2 ys2 vss {0.15f*wire*cscale}
Cw_ax ax vss {0.15f*wire*cscale}
Cw_ay ay vss {0.15f*wire*cscale}
.ends
