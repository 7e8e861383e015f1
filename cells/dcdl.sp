.subckt dcdl ckp ckn dly0 dly1 dly2 dly3 dly4 dly5 ck1p ck1n ck2p ck2n vdd vss
* REFERENCE CHAIN, TRUE
Npr1p rp1 ckp vdd vdd pmos_lvt l=20n nfin=2 $ same as delayed chain
Nnr1p rp1 ckp vss vss nmos_lvt l=20n nfin=2 $ same as delayed chain
Npr2p rp2 rp1 vdd vdd pmos_lvt l=20n nfin=2 $ same as delayed chain
Nnr2p rp2 rp1 vss vss nmos_lvt l=20n nfin=2 $ same as delayed chain
Npr3p rp3 rp2 vdd vdd pmos_lvt l=20n nfin=2 $ same as delayed chain
Nnr3p rp3 rp2 vss vss nmos_lvt l=20n nfin=2 $ same as delayed chain
Npr4p ck1p rp3 vdd vdd pmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector
Nnr4p ck1p rp3 vss vss nmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector

* DELAYED CHAIN, TRUE
Npd1p dp1 ckp vdd vdd pmos_lvt l=20n nfin=2 $ weak, so the bank delay is large
Nnd1p dp1 ckp vss vss nmos_lvt l=20n nfin=2 $ weak, so the bank delay is large
Npd2p dp2 dp1 vdd vdd pmos_lvt l=20n nfin=2 $ weak, so the bank delay is large
Nnd2p dp2 dp1 vss vss nmos_lvt l=20n nfin=2 $ weak, so the bank delay is large
Npd3p dp3 dp2 vdd vdd pmos_lvt l=20n nfin=2 $ restores bank-slowed edges
Nnd3p dp3 dp2 vss vss nmos_lvt l=20n nfin=2 $ restores bank-slowed edges
Npd4p ck2p dp3 vdd vdd pmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector
Nnd4p ck2p dp3 vss vss nmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector

* DELAY BANKS, TRUE
* The bit drives the gate and the channel sits on the stage node, so a high bit adds the channel
* capacitance while the node is below vdd - Vth. Equal banks on two successive nodes cancel that
* rise/fall asymmetry, and the long gate keeps the off-state load low.
Nb0dp1 dp1 dly0 dp1 vss nmos_lvt l=80n nfin=1 $ 1 unit, long gate for on/off ratio
Nb1dp1 dp1 dly1 dp1 vss nmos_lvt l=80n nfin=1 m=2 $ 2 units, long gate for on/off ratio
Nb2dp1 dp1 dly2 dp1 vss nmos_lvt l=80n nfin=1 m=4 $ 4 units, long gate for on/off ratio
Nb3dp1 dp1 dly3 dp1 vss nmos_lvt l=80n nfin=1 m=8 $ 8 units, long gate for on/off ratio
Nb4dp1 dp1 dly4 dp1 vss nmos_lvt l=80n nfin=1 m=16 $ 16 units, long gate for on/off ratio
Nb5dp1 dp1 dly5 dp1 vss nmos_lvt l=80n nfin=1 m=32 $ 32 units, long gate for on/off ratio
Nb0dp2 dp2 dly0 dp2 vss nmos_lvt l=80n nfin=1 $ 1 unit, long gate for on/off ratio
Nb1dp2 dp2 dly1 dp2 vss nmos_lvt l=80n nfin=1 m=2 $ 2 units, long gate for on/off ratio
Nb2dp2 dp2 dly2 dp2 vss nmos_lvt l=80n nfin=1 m=4 $ 4 units, long gate for on/off ratio
Nb3dp2 dp2 dly3 dp2 vss nmos_lvt l=80n nfin=1 m=8 $ 8 units, long gate for on/off ratio
Nb4dp2 dp2 dly4 dp2 vss nmos_lvt l=80n nfin=1 m=16 $ 16 units, long gate for on/off ratio
Nb5dp2 dp2 dly5 dp2 vss nmos_lvt l=80n nfin=1 m=32 $ 32 units, long gate for on/off ratio

* REFERENCE CHAIN, COMPLEMENT
Npr1n rn1 ckn vdd vdd pmos_lvt l=20n nfin=2 $ same as delayed chain
Nnr1n rn1 ckn vss vss nmos_lvt l=20n nfin=2 $ same as delayed chain
Npr2n rn2 rn1 vdd vdd pmos_lvt l=20n nfin=2 $ same as delayed chain
Nnr2n rn2 rn1 vss vss nmos_lvt l=20n nfin=2 $ same as delayed chain
Npr3n rn3 rn2 vdd vdd pmos_lvt l=20n nfin=2 $ same as delayed chain
Nnr3n rn3 rn2 vss vss nmos_lvt l=20n nfin=2 $ same as delayed chain
Npr4n ck1n rn3 vdd vdd pmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector
Nnr4n ck1n rn3 vss vss nmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector

* DELAYED CHAIN, COMPLEMENT
Npd1n dn1 ckn vdd vdd pmos_lvt l=20n nfin=2 $ weak, so the bank delay is large
Nnd1n dn1 ckn vss vss nmos_lvt l=20n nfin=2 $ weak, so the bank delay is large
Npd2n dn2 dn1 vdd vdd pmos_lvt l=20n nfin=2 $ weak, so the bank delay is large
Nnd2n dn2 dn1 vss vss nmos_lvt l=20n nfin=2 $ weak, so the bank delay is large
Npd3n dn3 dn2 vdd vdd pmos_lvt l=20n nfin=2 $ restores bank-slowed edges
Nnd3n dn3 dn2 vss vss nmos_lvt l=20n nfin=2 $ restores bank-slowed edges
Npd4n ck2n dn3 vdd vdd pmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector
Nnd4n ck2n dn3 vss vss nmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector

* DELAY BANKS, COMPLEMENT
Nb0dn1 dn1 dly0 dn1 vss nmos_lvt l=80n nfin=1 $ 1 unit, long gate for on/off ratio
Nb1dn1 dn1 dly1 dn1 vss nmos_lvt l=80n nfin=1 m=2 $ 2 units, long gate for on/off ratio
Nb2dn1 dn1 dly2 dn1 vss nmos_lvt l=80n nfin=1 m=4 $ 4 units, long gate for on/off ratio
Nb3dn1 dn1 dly3 dn1 vss nmos_lvt l=80n nfin=1 m=8 $ 8 units, long gate for on/off ratio
Nb4dn1 dn1 dly4 dn1 vss nmos_lvt l=80n nfin=1 m=16 $ 16 units, long gate for on/off ratio
Nb5dn1 dn1 dly5 dn1 vss nmos_lvt l=80n nfin=1 m=32 $ 32 units, long gate for on/off ratio
Nb0dn2 dn2 dly0 dn2 vss nmos_lvt l=80n nfin=1 $ 1 unit, long gate for on/off ratio
Nb1dn2 dn2 dly1 dn2 vss nmos_lvt l=80n nfin=1 m=2 $ 2 units, long gate for on/off ratio
Nb2dn2 dn2 dly2 dn2 vss nmos_lvt l=80n nfin=1 m=4 $ 4 units, long gate for on/off ratio
Nb3dn2 dn2 dly3 dn2 vss nmos_lvt l=80n nfin=1 m=8 $ 8 units, long gate for on/off ratio
Nb4dn2 dn2 dly4 dn2 vss nmos_lvt l=80n nfin=1 m=16 $ 16 units, long gate for on/off ratio
Nb5dn2 dn2 dly5 dn2 vss nmos_lvt l=80n nfin=1 m=32 $ 32 units, long gate for on/off ratio

* WIRE LOADS
Cw_rp1 rp1 vss {0.15f*wire*cscale}
Cw_rp2 rp2 vss {0.15f*wire*cscale}
Cw_rp3 rp3 vss {0.15f*wire*cscale}
Cw_dp1 dp1 vss {0.15f*wire*cscale}
Cw_dp2 dp2 vss {0.15f*wire*cscale}
Cw_dp3 dp3 vss {0.15f*wire*cscale}
Cw_rn1 rn1 vss {0.15f*wire*cscale}
Cw_rn2 rn2 vss {0.15f*wire*cscale}
Cw_rn3 rn3 vss {0.15f*wire*cscale}
Cw_dn1 dn1 vss {0.15f*wire*cscale}
Cw_dn2 dn2 vss {0.15f*wire*cscale}
Cw_dn3 dn3 vss {0.15f*wire*cscale}
.ends
