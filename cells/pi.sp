.subckt pi a b pi_i0 pi_i1 pbias nbias out vdd vss

* BIAS FILTER
* Each pi filters its own mirror gates so that the switching kicks of one interpolator do not
* reach the others through the shared bias lines.
Rpg pbias pg {50k*rscale}
Cpg pg vdd {20f*cscale}
Rng nbias ng {50k*rscale}
Cng ng vss {20f*cscale}

* CODE INVERTERS
Nmpc0 pi_i0b pi_i0 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum
Nmnc0 pi_i0b pi_i0 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum
Nmpc1 pi_i1b pi_i1 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum
Nmnc1 pi_i1b pi_i1 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum

* CHARGING SOURCES
* The switches see only about 0.45 V of gate drive, because their sources sit near mid-rail.
* The p switch is made 8/3 of the n switch so that x settles near vdd/2 at every corner.
Nmpsa pa pg vdd vdd pmos_lvt l=40n nfin=6 $ 3 units, base current of a
Nmpsb pb pg vdd vdd pmos_lvt l=40n nfin=6 $ 3 units, base current of b
Nmpe0 pe0 pi_i0b vdd vdd pmos_lvt l=20n nfin=2 $ enable, shared by a and b
Nmpe1 pe1 pi_i1b vdd vdd pmos_lvt l=20n nfin=2 $ enable, shared by a and b
Nmpa0 pa pg pe0 vdd pmos_lvt l=40n nfin=1 $ half unit, code bit 0
Nmpb0 pb pg pe0 vdd pmos_lvt l=40n nfin=1 $ half unit, code bit 0
Nmpa1 pa pg pe1 vdd pmos_lvt l=40n nfin=2 $ one unit, code bit 1
Nmpb1 pb pg pe1 vdd pmos_lvt l=40n nfin=2 $ one unit, code bit 1
Nmpwa x a pa vdd pmos_slvt l=20n nfin=8 $ switch, sized against the n switch to centre x
Nmpwb x b pb vdd pmos_slvt l=20n nfin=8 $ switch, sized against the n switch to centre x

* DISCHARGING SINKS
Nmnsa na ng vss vss nmos_lvt l=40n nfin=6 $ 3 units, base current of a
Nmnsb nb ng vss vss nmos_lvt l=40n nfin=6 $ 3 units, base current of b
Nmne0 ne0 pi_i0 vss vss nmos_lvt l=20n nfin=2 $ enable, shared by a and b
Nmne1 ne1 pi_i1 vss vss nmos_lvt l=20n nfin=2 $ enable, shared by a and b
Nmna0 na ng ne0 vss nmos_lvt l=40n nfin=1 $ half unit, code bit 0
Nmnb0 nb ng ne0 vss nmos_lvt l=40n nfin=1 $ half unit, code bit 0
Nmna1 na ng ne1 vss nmos_lvt l=40n nfin=2 $ one unit, code bit 1
Nmnb1 nb ng ne1 vss nmos_lvt l=40n nfin=2 $ one unit, code bit 1
Nmnwa x a na vss nmos_slvt l=20n nfin=3 $ switch, slvt for headroom
Nmnwb x b nb vss nmos_slvt l=20n nfin=3 $ switch, slvt for headroom

* INTEGRATING NODE
Cx x vss {20f*cscale}

* SELF-BIASED INVERTER
* Rf*Cc is kept near 1 ns so that the chain settles within two reference cycles after a trim step.
* A longer constant lowers the plateau droop, and with it the residue, but delays the trim decisions.
Cc x xi {4f*cscale}
Rf y xi {250k*rscale}
Nmpi y xi vdd vdd pmos_lvt l=20n nfin=2 $ gain stage, crowbar kept low
Nmni y xi vss vss nmos_lvt l=20n nfin=2 $ gain stage, crowbar kept low

* OUTPUT BUFFER
Nmpo1 z y vdd vdd pmos_lvt l=20n nfin=2 $ sharpens the slow edge
Nmno1 z y vss vss nmos_lvt l=20n nfin=2 $ sharpens the slow edge
Nmpo2 out z vdd vdd pmos_lvt l=20n nfin=4 $ drives two pi inputs and wire
Nmno2 out z vss vss nmos_lvt l=20n nfin=4 $ drives two pi inputs and wire

* WIRE LOADS
Cw_pg pg vss {0.15f*wire*cscale}
Cw_ng ng vss {0.15f*wire*cscale}
Cw_pi_i0b pi_i0b vss {0.15f*wire*cscale}
Cw_pi_i1b pi_i1b vss {0.15f*wire*cscale}
Cw_pa pa vss {0.15f*wire*cscale}
Cw_pb pb vss {0.15f*wire*cscale}
Cw_pe0 pe0 vss {0.15f*wire*cscale}
Cw_pe1 pe1 vss {0.15f*wire*cscale}
Cw_na na vss {0.15f*wire*cscale}
Cw_nb nb vss {0.15f*wire*cscale}
Cw_ne0 ne0 vss {0.15f*wire*cscale}
Cw_ne1 ne1 vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_xi xi vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
Cw_z z vss {0.15f*wire*cscale}
.ends
