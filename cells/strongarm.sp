.subckt strongarm clk inp inn out vdd vss

* SAMPLER
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 $ fast decision at ss with the wide pair
Ninp xp inp tail vss nmos_lvt l=20n nfin=32 $ 3.8 mV offset sigma, 2 degrees of skew at the duty detector
Ninn xn inn tail vss nmos_lvt l=20n nfin=32 $ matches Ninp
Nlnp sp sn xp vss nmos_lvt l=20n nfin=4 $ regeneration gain
Nlnn sn sp xn vss nmos_lvt l=20n nfin=4 $ matches Nlnp
Nlpp sp sn vdd vdd pmos_lvt l=20n nfin=4 $ regeneration gain
Nlpn sn sp vdd vdd pmos_lvt l=20n nfin=4 $ matches Nlpp

* PRECHARGE
Nrsp sp clk vdd vdd pmos_lvt l=20n nfin=2 $ resets within half a clock
Nrsn sn clk vdd vdd pmos_lvt l=20n nfin=2 $ matches Nrsp
Nrxp xp clk vdd vdd pmos_lvt l=20n nfin=1 $ clears memory of the last decision
Nrxn xn clk vdd vdd pmos_lvt l=20n nfin=1 $ matches Nrxp

* DECISION BUFFERS
Nbpp set sp vdd vdd pmos_lvt l=20n nfin=1 $ same load on both sides whatever the latch holds
Nbpn set sp vss vss nmos_lvt l=20n nfin=1 $ same load on both sides whatever the latch holds
Nbnp rst sn vdd vdd pmos_lvt l=20n nfin=1 $ matches Nbpp
Nbnn rst sn vss vss nmos_lvt l=20n nfin=1 $ matches Nbpn

* SR LATCH
Nsp1 qs rst vdd vdd pmos_lvt l=20n nfin=2 $ two-stack pull-up
Nsp2 out outb qs vdd pmos_lvt l=20n nfin=2 $ same as Nsp1
Nsn1 out rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down
Nsn2 out outb vss vss nmos_lvt l=20n nfin=1 $ hold pull-down
Nrp1 qr set vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the set side
Nrp2 outb out qr vdd pmos_lvt l=20n nfin=2 $ same as Nrp1
Nrn1 outb set vss vss nmos_lvt l=20n nfin=1 $ set pull-down
Nrn2 outb out vss vss nmos_lvt l=20n nfin=1 $ hold pull-down

* WIRE LOADS
Cw_tail tail vss {0.15f*wire*cscale}
Cw_xp xp vss {0.15f*wire*cscale}
Cw_xn xn vss {0.15f*wire*cscale}
Cw_sp sp vss {0.15f*wire*cscale}
Cw_sn sn vss {0.15f*wire*cscale}
Cw_set set vss {0.15f*wire*cscale}
Cw_rst rst vss {0.15f*wire*cscale}
Cw_qs qs vss {0.15f*wire*cscale}
Cw_qr qr vss {0.15f*wire*cscale}
Cw_outb outb vss {0.15f*wire*cscale}
.ends
