.subckt bias pbias nbias pring vcm vdd vss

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

* RING FEED
* At a fixed current the ring slows as it warms, but less than the PTAT unit speeds it up, so its feed
* is a PTAT share from the core plus a share that falls with temperature (the Vgs of Nctvgs across Rct),
* summed in Nfd. The pump keeps the constant-gm current, since Icp*Rp must follow the resistor.
* The leg carries four times the current a reference would need, which brings pring down to 0.2 to
* 0.4 kOhm, so that it charges the ring's 28 pF feed filter within the bias wait.
Nfd pring pring vdd vdd pmos_lvt l=40n nfin=2 m=32 $ 32 feed units, reference of the ring feed and the DAC
Nfptat pring nbias vss vss nmos_lvt l=40n nfin=36 $ 18 bias units, the PTAT share set on the oscillator bench
Nctsrc ctd pbias vdd vdd pmos_lvt l=40n nfin=2 $ one bias unit into the Vgs device
Nctvgs ctd ctg vss vss nmos_slvt l=40n nfin=32 $ weak inversion, slvt for a small Vgs with a steep slope
Nctfol pring ctd ctg vss nmos_slvt l=40n nfin=384 $ puts the Vgs across Rct, wide for headroom at ctd
Rct ctg vss {1.1875k*rscale} $ about 150 uA at 25 C, the falling share

* COMMON-MODE REFERENCE
* vcm is the Vsg of a PMOS follower above a PTAT drop on Rvcm, which holds it near mid-supply over
* temperature, and the follower gives it a low impedance against the pump's idle current.
Nvcmsrc vcmref pbias vdd vdd pmos_lvt l=40n nfin=2 m=2 $ two bias units
Rvcm vcmref vss {3k*rscale} $ about 60 mV at 25 C, offsets the falling Vsg of the follower
Nvcmfol vss vcmref vcm vdd pmos_slvt l=40n nfin=96 $ follower, weak inversion
Nvcmpull vcm pbias vdd vdd pmos_lvt l=40n nfin=2 m=24 $ 24 bias units, well above the idle imbalance of the pump
Cvcm vcm vss {6p*cscale} $ as the old divider with 3p + 3p, holds vcm through pump edges

* WIRE LOADS
Cw_pcore pcore vss {0.15f*wire*cscale}
Cw_ncore ncore vss {0.15f*wire*cscale}
Cw_src src vss {0.15f*wire*cscale}
Cw_kick kick vss {0.15f*wire*cscale}
Cw_ctd ctd vss {0.15f*wire*cscale}
Cw_ctg ctg vss {0.15f*wire*cscale}
Cw_vcmref vcmref vss {0.15f*wire*cscale}
.ends
