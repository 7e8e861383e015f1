.subckt dcdl ckp ckn dly0 dly1 dly2 dly3 dly4 dly5 ck1p ck1n ck2p ck2n vdd vss
* Each stage's delay is set by its ideal resistor and the gate capacitance on its node, which move little
* with temperature and supply, so theta holds once dly is frozen. An inverter alone would set it by its
* on-resistance, which follows both. The reference chain carries the delayed chain's bank devices held off,
* so the two chains differ only by the banks that are on.

* REFERENCE CHAIN, TRUE
Nprp1 rp1a ckp vdd vdd pmos_lvt l=20n nfin=2 $ drives the first RC stage
Nnrp1 rp1a ckp vss vss nmos_lvt l=20n nfin=2 $ drives the first RC stage
Rrp1 rp1a rp1 {12k*rscale} $ same as the delayed chain
Nmrp1 rp1 vss rp1 vss nmos_slvt l=80n nfin=1 m=17 $ the delayed node's bank devices, held off
Nprp2 rp2a rp1 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nnrp2 rp2a rp1 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rrp2 rp2a rp2 {12k*rscale} $ same as the delayed chain
Nmrp2 rp2 vss rp2 vss nmos_slvt l=80n nfin=1 m=20 $ the delayed node's bank devices, held off
Nprp3 rp3a rp2 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nnrp3 rp3a rp2 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rrp3 rp3a rp3 {12k*rscale} $ same as the delayed chain
Nmrp3 rp3 vss rp3 vss nmos_slvt l=80n nfin=1 m=19 $ the delayed node's bank devices, held off
Nprp4 rp4a rp3 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nnrp4 rp4a rp3 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rrp4 rp4a rp4 {10k*rscale} $ same as the delayed chain
Nmrp4 rp4 vss rp4 vss nmos_slvt l=80n nfin=1 m=25 $ the delayed node's bank devices, held off
Nprp5 rp5 rp4 vdd vdd pmos_lvt l=20n nfin=3 $ restores the RC edges
Nnrp5 rp5 rp4 vss vss nmos_lvt l=20n nfin=3 $ restores the RC edges
Nprp6 ck1p rp5 vdd vdd pmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector
Nnrp6 ck1p rp5 vss vss nmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector

* DELAYED CHAIN, TRUE
Npdp1 dp1a ckp vdd vdd pmos_lvt l=20n nfin=2 $ drives the first RC stage
Nndp1 dp1a ckp vss vss nmos_lvt l=20n nfin=2 $ drives the first RC stage
Rdp1 dp1a dp1 {12k*rscale} $ sets the stage delay with the node's caps
Nb2dp1 dp1 dly2 dp1 vss nmos_slvt l=80n nfin=1 m=1 $ bit 2, 1 unit here
Nb4dp1 dp1 dly4 dp1 vss nmos_slvt l=80n nfin=1 m=4 $ bit 4, 4 units here
Nb5dp1 dp1 dly5 dp1 vss nmos_slvt l=80n nfin=1 m=8 $ bit 5, 8 units here
Nkdp1 dp1 vdd dp1 vss nmos_slvt l=80n nfin=1 m=4 $ always on, sets theta at dly 0
Npdp2 dp2a dp1 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nndp2 dp2a dp1 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rdp2 dp2a dp2 {12k*rscale} $ sets the stage delay with the node's caps
Nb0dp2 dp2 dly0 dp2 vss nmos_slvt l=80n nfin=1 m=1 $ bit 0, 1 unit here
Nb1dp2 dp2 dly1 dp2 vss nmos_slvt l=80n nfin=1 m=1 $ bit 1, 1 unit here
Nb2dp2 dp2 dly2 dp2 vss nmos_slvt l=80n nfin=1 m=1 $ bit 2, 1 unit here
Nb4dp2 dp2 dly4 dp2 vss nmos_slvt l=80n nfin=1 m=4 $ bit 4, 4 units here
Nb5dp2 dp2 dly5 dp2 vss nmos_slvt l=80n nfin=1 m=8 $ bit 5, 8 units here
Nkdp2 dp2 vdd dp2 vss nmos_slvt l=80n nfin=1 m=5 $ always on, sets theta at dly 0
Npdp3 dp3a dp2 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nndp3 dp3a dp2 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rdp3 dp3a dp3 {12k*rscale} $ sets the stage delay with the node's caps
Nb1dp3 dp3 dly1 dp3 vss nmos_slvt l=80n nfin=1 m=1 $ bit 1, 1 unit here
Nb2dp3 dp3 dly2 dp3 vss nmos_slvt l=80n nfin=1 m=1 $ bit 2, 1 unit here
Nb4dp3 dp3 dly4 dp3 vss nmos_slvt l=80n nfin=1 m=4 $ bit 4, 4 units here
Nb5dp3 dp3 dly5 dp3 vss nmos_slvt l=80n nfin=1 m=8 $ bit 5, 8 units here
Nkdp3 dp3 vdd dp3 vss nmos_slvt l=80n nfin=1 m=5 $ always on, sets theta at dly 0
Npdp4 dp4a dp3 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nndp4 dp4a dp3 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rdp4 dp4a dp4 {10k*rscale} $ lighter, so bit 3's 8 units here weigh 8
Nb2dp4 dp4 dly2 dp4 vss nmos_slvt l=80n nfin=1 m=1 $ bit 2, 1 unit here
Nb3dp4 dp4 dly3 dp4 vss nmos_slvt l=80n nfin=1 m=8 $ bit 3, 8 units here
Nb4dp4 dp4 dly4 dp4 vss nmos_slvt l=80n nfin=1 m=4 $ bit 4, 4 units here
Nb5dp4 dp4 dly5 dp4 vss nmos_slvt l=80n nfin=1 m=8 $ bit 5, 8 units here
Nkdp4 dp4 vdd dp4 vss nmos_slvt l=80n nfin=1 m=4 $ always on, sets theta at dly 0
Npdp5 dp5 dp4 vdd vdd pmos_lvt l=20n nfin=3 $ restores the RC edges
Nndp5 dp5 dp4 vss vss nmos_lvt l=20n nfin=3 $ restores the RC edges
Npdp6 ck2p dp5 vdd vdd pmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector
Nndp6 ck2p dp5 vss vss nmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector

* REFERENCE CHAIN, COMPLEMENT
Nprn1 rn1a ckn vdd vdd pmos_lvt l=20n nfin=2 $ drives the first RC stage
Nnrn1 rn1a ckn vss vss nmos_lvt l=20n nfin=2 $ drives the first RC stage
Rrn1 rn1a rn1 {12k*rscale} $ same as the delayed chain
Nmrn1 rn1 vss rn1 vss nmos_slvt l=80n nfin=1 m=17 $ the delayed node's bank devices, held off
Nprn2 rn2a rn1 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nnrn2 rn2a rn1 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rrn2 rn2a rn2 {12k*rscale} $ same as the delayed chain
Nmrn2 rn2 vss rn2 vss nmos_slvt l=80n nfin=1 m=20 $ the delayed node's bank devices, held off
Nprn3 rn3a rn2 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nnrn3 rn3a rn2 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rrn3 rn3a rn3 {12k*rscale} $ same as the delayed chain
Nmrn3 rn3 vss rn3 vss nmos_slvt l=80n nfin=1 m=19 $ the delayed node's bank devices, held off
Nprn4 rn4a rn3 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nnrn4 rn4a rn3 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rrn4 rn4a rn4 {10k*rscale} $ same as the delayed chain
Nmrn4 rn4 vss rn4 vss nmos_slvt l=80n nfin=1 m=25 $ the delayed node's bank devices, held off
Nprn5 rn5 rn4 vdd vdd pmos_lvt l=20n nfin=3 $ restores the RC edges
Nnrn5 rn5 rn4 vss vss nmos_lvt l=20n nfin=3 $ restores the RC edges
Nprn6 ck1n rn5 vdd vdd pmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector
Nnrn6 ck1n rn5 vss vss nmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector

* DELAYED CHAIN, COMPLEMENT
Npdn1 dn1a ckn vdd vdd pmos_lvt l=20n nfin=2 $ drives the first RC stage
Nndn1 dn1a ckn vss vss nmos_lvt l=20n nfin=2 $ drives the first RC stage
Rdn1 dn1a dn1 {12k*rscale} $ sets the stage delay with the node's caps
Nb2dn1 dn1 dly2 dn1 vss nmos_slvt l=80n nfin=1 m=1 $ bit 2, 1 unit here
Nb4dn1 dn1 dly4 dn1 vss nmos_slvt l=80n nfin=1 m=4 $ bit 4, 4 units here
Nb5dn1 dn1 dly5 dn1 vss nmos_slvt l=80n nfin=1 m=8 $ bit 5, 8 units here
Nkdn1 dn1 vdd dn1 vss nmos_slvt l=80n nfin=1 m=4 $ always on, sets theta at dly 0
Npdn2 dn2a dn1 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nndn2 dn2a dn1 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rdn2 dn2a dn2 {12k*rscale} $ sets the stage delay with the node's caps
Nb0dn2 dn2 dly0 dn2 vss nmos_slvt l=80n nfin=1 m=1 $ bit 0, 1 unit here
Nb1dn2 dn2 dly1 dn2 vss nmos_slvt l=80n nfin=1 m=1 $ bit 1, 1 unit here
Nb2dn2 dn2 dly2 dn2 vss nmos_slvt l=80n nfin=1 m=1 $ bit 2, 1 unit here
Nb4dn2 dn2 dly4 dn2 vss nmos_slvt l=80n nfin=1 m=4 $ bit 4, 4 units here
Nb5dn2 dn2 dly5 dn2 vss nmos_slvt l=80n nfin=1 m=8 $ bit 5, 8 units here
Nkdn2 dn2 vdd dn2 vss nmos_slvt l=80n nfin=1 m=5 $ always on, sets theta at dly 0
Npdn3 dn3a dn2 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nndn3 dn3a dn2 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rdn3 dn3a dn3 {12k*rscale} $ sets the stage delay with the node's caps
Nb1dn3 dn3 dly1 dn3 vss nmos_slvt l=80n nfin=1 m=1 $ bit 1, 1 unit here
Nb2dn3 dn3 dly2 dn3 vss nmos_slvt l=80n nfin=1 m=1 $ bit 2, 1 unit here
Nb4dn3 dn3 dly4 dn3 vss nmos_slvt l=80n nfin=1 m=4 $ bit 4, 4 units here
Nb5dn3 dn3 dly5 dn3 vss nmos_slvt l=80n nfin=1 m=8 $ bit 5, 8 units here
Nkdn3 dn3 vdd dn3 vss nmos_slvt l=80n nfin=1 m=5 $ always on, sets theta at dly 0
Npdn4 dn4a dn3 vdd vdd pmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Nndn4 dn4a dn3 vss vss nmos_lvt l=20n nfin=3 $ well below the resistor's 12k
Rdn4 dn4a dn4 {10k*rscale} $ lighter, so bit 3's 8 units here weigh 8
Nb2dn4 dn4 dly2 dn4 vss nmos_slvt l=80n nfin=1 m=1 $ bit 2, 1 unit here
Nb3dn4 dn4 dly3 dn4 vss nmos_slvt l=80n nfin=1 m=8 $ bit 3, 8 units here
Nb4dn4 dn4 dly4 dn4 vss nmos_slvt l=80n nfin=1 m=4 $ bit 4, 4 units here
Nb5dn4 dn4 dly5 dn4 vss nmos_slvt l=80n nfin=1 m=8 $ bit 5, 8 units here
Nkdn4 dn4 vdd dn4 vss nmos_slvt l=80n nfin=1 m=4 $ always on, sets theta at dly 0
Npdn5 dn5 dn4 vdd vdd pmos_lvt l=20n nfin=3 $ restores the RC edges
Nndn5 dn5 dn4 vss vss nmos_lvt l=20n nfin=3 $ restores the RC edges
Npdn6 ck2n dn5 vdd vdd pmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector
Nndn6 ck2n dn5 vss vss nmos_lvt l=20n nfin=8 $ output, drives two interpolator pairs and the detector

* CROSS PAIRS
* Tie each chain's true and complement edges together ahead of the drivers, so that ck2p and ck2n cross
* near mid-rail and an interpolator pair's tail never sees both of its gates low.
Nxp1r rp5 rn5 vdd vdd pmos_lvt l=20n nfin=1 $ weak, aligns without latching
Nxn1r rp5 rn5 vss vss nmos_lvt l=20n nfin=1 $ weak, aligns without latching
Nxp2r rn5 rp5 vdd vdd pmos_lvt l=20n nfin=1 $ weak, aligns without latching
Nxn2r rn5 rp5 vss vss nmos_lvt l=20n nfin=1 $ weak, aligns without latching
Nxp1d dp5 dn5 vdd vdd pmos_lvt l=20n nfin=1 $ weak, aligns without latching
Nxn1d dp5 dn5 vss vss nmos_lvt l=20n nfin=1 $ weak, aligns without latching
Nxp2d dn5 dp5 vdd vdd pmos_lvt l=20n nfin=1 $ weak, aligns without latching
Nxn2d dn5 dp5 vss vss nmos_lvt l=20n nfin=1 $ weak, aligns without latching

* WIRE LOADS
Cw_rp1a rp1a vss {0.15f*wire*cscale}
Cw_rp1 rp1 vss {0.15f*wire*cscale}
Cw_rp2a rp2a vss {0.15f*wire*cscale}
Cw_rp2 rp2 vss {0.15f*wire*cscale}
Cw_rp3a rp3a vss {0.15f*wire*cscale}
Cw_rp3 rp3 vss {0.15f*wire*cscale}
Cw_rp4a rp4a vss {0.15f*wire*cscale}
Cw_rp4 rp4 vss {0.15f*wire*cscale}
Cw_rp5 rp5 vss {0.15f*wire*cscale}
Cw_dp1a dp1a vss {0.15f*wire*cscale}
Cw_dp1 dp1 vss {0.15f*wire*cscale}
Cw_dp2a dp2a vss {0.15f*wire*cscale}
Cw_dp2 dp2 vss {0.15f*wire*cscale}
Cw_dp3a dp3a vss {0.15f*wire*cscale}
Cw_dp3 dp3 vss {0.15f*wire*cscale}
Cw_dp4a dp4a vss {0.15f*wire*cscale}
Cw_dp4 dp4 vss {0.15f*wire*cscale}
Cw_dp5 dp5 vss {0.15f*wire*cscale}
Cw_rn1a rn1a vss {0.15f*wire*cscale}
Cw_rn1 rn1 vss {0.15f*wire*cscale}
Cw_rn2a rn2a vss {0.15f*wire*cscale}
Cw_rn2 rn2 vss {0.15f*wire*cscale}
Cw_rn3a rn3a vss {0.15f*wire*cscale}
Cw_rn3 rn3 vss {0.15f*wire*cscale}
Cw_rn4a rn4a vss {0.15f*wire*cscale}
Cw_rn4 rn4 vss {0.15f*wire*cscale}
Cw_rn5 rn5 vss {0.15f*wire*cscale}
Cw_dn1a dn1a vss {0.15f*wire*cscale}
Cw_dn1 dn1 vss {0.15f*wire*cscale}
Cw_dn2a dn2a vss {0.15f*wire*cscale}
Cw_dn2 dn2 vss {0.15f*wire*cscale}
Cw_dn3a dn3a vss {0.15f*wire*cscale}
Cw_dn3 dn3 vss {0.15f*wire*cscale}
Cw_dn4a dn4a vss {0.15f*wire*cscale}
Cw_dn4 dn4 vss {0.15f*wire*cscale}
Cw_dn5 dn5 vss {0.15f*wire*cscale}
.ends
