.subckt pfd ref div up upb dn dnb vdd vss

* FLIP-FLOPS
Xup vss vdd ref vdd rstn vdd qnu DFFASRHQNx1_ASAP7_75t_L
Xdn vss vdd div vdd rstn vdd qnd DFFASRHQNx1_ASAP7_75t_L

* RESET PATH
* The chain after the NOR sets the reset width, so that both pumps turn fully on at zero phase error.
Nrnu rst qnu vss vss nmos_lvt l=20n nfin=1 $ minimum, light load on qnu
Nrnd rst qnd vss vss nmos_lvt l=20n nfin=1 $ minimum, light load on qnd
Nrpu rsts qnu vdd vdd pmos_lvt l=20n nfin=2 $ stacked pair, 2x for rise time
Nrpd rst qnd rsts vdd pmos_lvt l=20n nfin=2 $ stacked pair, 2x for rise time
Nd1p rd1 rst vdd vdd pmos_lvt l=40n nfin=1 $ 2x Lmin for delay
Nd1n rd1 rst vss vss nmos_lvt l=40n nfin=1 $ 2x Lmin for delay
Nd2p rd2 rd1 vdd vdd pmos_lvt l=40n nfin=1 $ 2x Lmin for delay
Nd2n rd2 rd1 vss vss nmos_lvt l=40n nfin=1 $ 2x Lmin for delay
Nd3p rstn rd2 vdd vdd pmos_lvt l=20n nfin=2 $ drives both reset pins
Nd3n rstn rd2 vss vss nmos_lvt l=20n nfin=2 $ drives both reset pins

* UP DRIVER
* upb comes from an inverter and up from an always-on transmission gate of equal delay, and a weak
* latch between them pulls the two crossings together.
Nu1p yu qnu vdd vdd pmos_lvt l=20n nfin=3 $ 1.5x Nd1pa, for the larger load of the up switches
Nu1n yu qnu vss vss nmos_lvt l=20n nfin=4 $ ends up earlier, for the pump's zero-charge skew at the detector's flip
Nu2p upb yu vdd vdd pmos_lvt l=20n nfin=5 $ drives 96 PMOS switch fins, 1.5x the dn side's 64
Nu2n upb yu vss vss nmos_lvt l=20n nfin=5 $ drives 96 PMOS switch fins, 1.5x the dn side's 64
Nutn up vdd yu vss nmos_lvt l=20n nfin=3 $ pass gate, 1.5x the dn side's for its load
Nutp up vss yu vdd pmos_lvt l=20n nfin=3 $ pass gate, 1.5x the dn side's for its load
Nulap upb up vdd vdd pmos_lvt l=20n nfin=1 $ weak crossing latch
Nulan upb up vss vss nmos_lvt l=20n nfin=1 $ weak crossing latch
Nulbp up upb vdd vdd pmos_lvt l=20n nfin=1 $ weak crossing latch
Nulbn up upb vss vss nmos_lvt l=20n nfin=1 $ weak crossing latch

* DOWN DRIVER
Nd1pa yd qnd vdd vdd pmos_lvt l=20n nfin=2 $ restores the flip-flop edge
Nd1na yd qnd vss vss nmos_lvt l=20n nfin=2 $ restores the flip-flop edge
Nd2pa dnb yd vdd vdd pmos_lvt l=20n nfin=3 $ drives pump switch gates
Nd2na dnb yd vss vss nmos_lvt l=20n nfin=3 $ drives pump switch gates
Ndtn dn vdd yd vss nmos_lvt l=20n nfin=2 $ pass gate, sized to match inverter delay
Ndtp dn vss yd vdd pmos_lvt l=20n nfin=2 $ pass gate, sized to match inverter delay
Ndlap dnb dn vdd vdd pmos_lvt l=20n nfin=1 $ weak crossing latch
Ndlan dnb dn vss vss nmos_lvt l=20n nfin=1 $ weak crossing latch
Ndlbp dn dnb vdd vdd pmos_lvt l=20n nfin=1 $ weak crossing latch
Ndlbn dn dnb vss vss nmos_lvt l=20n nfin=1 $ weak crossing latch

* WIRE LOADS
Cw_qnu qnu vss {0.15f*wire*cscale}
Cw_qnd qnd vss {0.15f*wire*cscale}
Cw_rst rst vss {0.15f*wire*cscale}
Cw_rsts rsts vss {0.15f*wire*cscale}
Cw_rd1 rd1 vss {0.15f*wire*cscale}
Cw_rd2 rd2 vss {0.15f*wire*cscale}
Cw_rstn rstn vss {0.15f*wire*cscale}
Cw_yu yu vss {0.15f*wire*cscale}
Cw_yd yd vss {0.15f*wire*cscale}

.ends pfd
