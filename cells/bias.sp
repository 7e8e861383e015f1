.subckt bias pbias nbias vcm vdd vss

* CORE
Nmp1 ncore pcore vdd vdd pmos_lvt l=40n nfin=128 $ 2 units at 1/32 density, large for matching
Nmp2 pcore pcore vdd vdd pmos_lvt l=40n nfin=128 $ matches Nmp1
Nmn1 ncore ncore vss vss nmos_lvt l=40n nfin=128 $ weak inversion, so Iu*R tracks kT/q
Nmn2 pcore ncore src vss nmos_lvt l=40n nfin=1024 $ 8x Nmn1
Rref src vss {3.37k*rscale}

* OUTPUTS
Nmn3 pbias ncore vss vss nmos_lvt l=40n nfin=512 $ 4x Nmn1, 8 units into pbias
Nmp3 pbias pbias vdd vdd pmos_lvt l=40n nfin=16 $ 8 unit sources, drive for pF loads
Nmp4 nbias pcore vdd vdd pmos_lvt l=40n nfin=544 $ 4.25x Nmp2 balances nbias against pbias
Nmn4 nbias nbias vss vss nmos_lvt l=40n nfin=16 $ 8 unit sinks, drive for pF loads

* START-UP
* While nbias is low, kick is high and Nms3 pulls pcore and ncore together. Once the bias
* runs, kick drops below ncore and Nms3 is off, so only the sense leg draws current.
Nms1 kick nbias vdd vdd pmos_rvt l=100n nfin=1 $ weak pull-up, well under 1 uA when on
Nms2 kick nbias vss vss nmos_lvt l=40n nfin=4 $ overpowers Nms1 once nbias is up
Nms3 pcore kick ncore vss nmos_lvt l=40n nfin=2 $ kick switch

* MID-SUPPLY REFERENCE
* Equal capacitors on both sides make the divider compensated, so vcm follows vdd/2 at power-up.
Rtop vdd vcm {2k*rscale}
Rbot vcm vss {2k*rscale}
Ctop vdd vcm {3p*cscale}
Cbot vcm vss {3p*cscale}

* WIRE LOADS
Cw_pcore pcore vss {0.15f*wire*cscale}
Cw_ncore ncore vss {0.15f*wire*cscale}
Cw_src src vss {0.15f*wire*cscale}
Cw_kick kick vss {0.15f*wire*cscale}
.ends
