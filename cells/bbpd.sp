.subckt bbpd ref div early vdd vss

* MID-RAIL REFERENCE
Nvp vmid vmid vdd vdd pmos_lvt l=40n nfin=1 $ self-biased inverter, trips with the logic
Nvn vmid vmid vss vss nmos_lvt l=40n nfin=1 $ matches Nvp, a few uA
Cmid vmid vss {20f*cscale}

* DIV INPUT
Nip1 d1 div vdd vdd pmos_lvt l=20n nfin=4 $ load near a flip-flop clock pin
Nin1 d1 div vss vss nmos_lvt l=20n nfin=4 $ load near a flip-flop clock pin
Nip2 d2 d1 vdd vdd pmos_lvt l=20n nfin=2 $ delay that tracks the sampling aperture
Nin2 d2 d1 vss vss nmos_lvt l=20n nfin=2 $ delay that tracks the sampling aperture
Nip3 divb d2 vdd vdd pmos_lvt l=20n nfin=1 $ delay that tracks the sampling aperture
Nin3 divb d2 vss vss nmos_lvt l=20n nfin=1 $ delay that tracks the sampling aperture

* SAMPLER
Ntail tail ref vss vss nmos_lvt l=20n nfin=4 $ decision well inside 2 ns at ss
Nmid xp vmid tail vss nmos_lvt l=20n nfin=2 $ wins once divb has fallen
Ndiv xn divb tail vss nmos_lvt l=20n nfin=2 $ matches Nmid
Nlnp sp sn xp vss nmos_lvt l=20n nfin=2 $ regeneration gain
Nlnn sn sp xn vss nmos_lvt l=20n nfin=2 $ matches Nlnp
Nlpp sp sn vdd vdd pmos_lvt l=20n nfin=2 $ regeneration gain
Nlpn sn sp vdd vdd pmos_lvt l=20n nfin=2 $ matches Nlpp

* PRECHARGE
Nrsp sp ref vdd vdd pmos_lvt l=20n nfin=1 $ resets within half a reference cycle
Nrsn sn ref vdd vdd pmos_lvt l=20n nfin=1 $ matches Nrsp
Nrxp xp ref vdd vdd pmos_lvt l=20n nfin=1 $ clears memory of the last decision
Nrxn xn ref vdd vdd pmos_lvt l=20n nfin=1 $ matches Nrxp

* DECISION BUFFERS
Nbpp set sp vdd vdd pmos_lvt l=20n nfin=1 $ same load on both sides whatever the latch holds
Nbpn set sp vss vss nmos_lvt l=20n nfin=1 $ same load on both sides whatever the latch holds
Nbnp rst sn vdd vdd pmos_lvt l=20n nfin=1 $ matches Nbpp
Nbnn rst sn vss vss nmos_lvt l=20n nfin=1 $ matches Nbpn

* SR LATCH
Nsp1 qs rst vdd vdd pmos_lvt l=20n nfin=2 $ two-stack pull-up
Nsp2 early lateb qs vdd pmos_lvt l=20n nfin=2 $ same as Nsp1
Nsn1 early rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down
Nsn2 early lateb vss vss nmos_lvt l=20n nfin=1 $ hold pull-down
Nrp1 qr set vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the set side
Nrp2 lateb early qr vdd pmos_lvt l=20n nfin=2 $ same as Nrp1
Nrn1 lateb set vss vss nmos_lvt l=20n nfin=1 $ set pull-down
Nrn2 lateb early vss vss nmos_lvt l=20n nfin=1 $ hold pull-down

* WIRE LOADS
Cw_vmid vmid vss {0.15f*wire*cscale}
Cw_d1 d1 vss {0.15f*wire*cscale}
Cw_d2 d2 vss {0.15f*wire*cscale}
Cw_divb divb vss {0.15f*wire*cscale}
Cw_tail tail vss {0.15f*wire*cscale}
Cw_xp xp vss {0.15f*wire*cscale}
Cw_xn xn vss {0.15f*wire*cscale}
Cw_sp sp vss {0.15f*wire*cscale}
Cw_sn sn vss {0.15f*wire*cscale}
Cw_set set vss {0.15f*wire*cscale}
Cw_rst rst vss {0.15f*wire*cscale}
Cw_qs qs vss {0.15f*wire*cscale}
Cw_qr qr vss {0.15f*wire*cscale}
Cw_lateb lateb vss {0.15f*wire*cscale}
.ends
