.subckt dcd ck0 ck90 ck180 ck270 chop vdp vdn vdd vss

* CHOP
* The pairs are swapped at the input, so the gates, filters and comparator input that carry the ck0 to
* ck90 spacing in one state carry the ck180 to ck270 spacing in the other, and their offset changes sign.
Ncip chopb chop vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ncin chopb chop vss vss nmos_lvt l=20n nfin=1 $ static control

* INPUT SWITCHES, PATH P
Nsa0n ck0 chopb pa vss nmos_lvt l=20n nfin=2 $ on at chop low, a few ps into one gate
Nsa0p ck0 chop pa vdd pmos_lvt l=20n nfin=2 $ on at chop low, a few ps into one gate
Nsa1n ck180 chop pa vss nmos_lvt l=20n nfin=2 $ same as Nsa0n, on at chop high
Nsa1p ck180 chopb pa vdd pmos_lvt l=20n nfin=2 $ same as Nsa0p, on at chop high
Nsb0n ck90 chopb pb vss nmos_lvt l=20n nfin=2 $ same as Nsa0n
Nsb0p ck90 chop pb vdd pmos_lvt l=20n nfin=2 $ same as Nsa0p
Nsb1n ck270 chop pb vss nmos_lvt l=20n nfin=2 $ same as Nsa0n
Nsb1p ck270 chopb pb vdd pmos_lvt l=20n nfin=2 $ same as Nsa0p

* INPUT SWITCHES, PATH N
Nna0n ck180 chopb na vss nmos_lvt l=20n nfin=2 $ same as Nsa0n
Nna0p ck180 chop na vdd pmos_lvt l=20n nfin=2 $ same as Nsa0p
Nna1n ck0 chop na vss nmos_lvt l=20n nfin=2 $ same as Nsa0n
Nna1p ck0 chopb na vdd pmos_lvt l=20n nfin=2 $ same as Nsa0p
Nnb0n ck270 chopb nb vss nmos_lvt l=20n nfin=2 $ same as Nsa0n
Nnb0p ck270 chop nb vdd pmos_lvt l=20n nfin=2 $ same as Nsa0p
Nnb1n ck90 chop nb vss nmos_lvt l=20n nfin=2 $ same as Nsa0n
Nnb1p ck90 chopb nb vdd pmos_lvt l=20n nfin=2 $ same as Nsa0p

* INTERVAL GATES
* gp is low from the rise of pa to the rise of pb, so its mean falls with that rising-edge spacing
* whatever the phases' duty. The inverter and the nand input load each phase equally.
Nipp pbb pb vdd vdd pmos_lvt l=20n nfin=2 $ gate load equal to a nand input
Nipn pbb pb vss vss nmos_lvt l=20n nfin=2 $ gate load equal to a nand input
Ngpa gp pa vdd vdd pmos_lvt l=20n nfin=2 $ pull-up well below the 16k filter resistor
Ngpb gp pbb vdd vdd pmos_lvt l=20n nfin=2 $ pull-up well below the 16k filter resistor
Ngna gp pa gps vss nmos_lvt l=20n nfin=2 $ stack, about the pull-up's strength
Ngnb gps pbb vss vss nmos_lvt l=20n nfin=2 $ stack, about the pull-up's strength
Ninp nbb nb vdd vdd pmos_lvt l=20n nfin=2 $ same as path p
Ninn nbb nb vss vss nmos_lvt l=20n nfin=2 $ same as path p
Ngqa gn na vdd vdd pmos_lvt l=20n nfin=2 $ same as path p
Ngqb gn nbb vdd vdd pmos_lvt l=20n nfin=2 $ same as path p
Ngma gn na gns vss nmos_lvt l=20n nfin=2 $ same as path p
Ngmb gns nbb vss vss nmos_lvt l=20n nfin=2 $ same as path p

* FILTERS
* The two paths' pulses are half a period apart, so their ripple adds in the difference and follows the
* signal through the chop. A third pole keeps it below about 0.05 degrees at any sampling phase.
R1p gp ap {16k*rscale}
C1p ap vss {62.5f*cscale}
R2p ap bp {50k*rscale}
C2p bp vss {20f*cscale}
R3p bp vdp {50k*rscale}
C3p vdp vss {20f*cscale}
R1n gn an {16k*rscale}
C1n an vss {62.5f*cscale}
R2n an bn {50k*rscale}
C2n bn vss {20f*cscale}
R3n bn vdn {50k*rscale}
C3n vdn vss {20f*cscale}

* WIRE LOADS
Cw_chopb chopb vss {0.15f*wire*cscale}
Cw_pa pa vss {0.15f*wire*cscale}
Cw_pb pb vss {0.15f*wire*cscale}
Cw_na na vss {0.15f*wire*cscale}
Cw_nb nb vss {0.15f*wire*cscale}
Cw_pbb pbb vss {0.15f*wire*cscale}
Cw_nbb nbb vss {0.15f*wire*cscale}
Cw_gp gp vss {0.15f*wire*cscale}
Cw_gn gn vss {0.15f*wire*cscale}
Cw_gps gps vss {0.15f*wire*cscale}
Cw_gns gns vss {0.15f*wire*cscale}
Cw_ap ap vss {0.15f*wire*cscale}
Cw_an an vss {0.15f*wire*cscale}
Cw_bp bp vss {0.15f*wire*cscale}
Cw_bn bn vss {0.15f*wire*cscale}
.ends
