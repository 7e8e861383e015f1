.subckt divider ck n0 n1 n2 n3 n4 div div_ck vdd vss

* PRESCALER FLIP-FLOP A, a <= nor(a, b & mc)
Nmpa1 pa1 a vdd vdd pmos_lvt l=20n nfin=1 $ AOI pull-up, min size still counts to 12.9 GHz at ss
Nmpa2 pa2 b pa1 vdd pmos_lvt l=20n nfin=1 $ AOI pull-up
Nmpa3 pa2 mc pa1 vdd pmos_lvt l=20n nfin=1 $ AOI pull-up
Nmpa4 xa ck pa2 vdd pmos_lvt l=20n nfin=1 $ clock gate of input stage
Nmna1 xa a vss vss nmos_lvt l=20n nfin=1 $ AOI pull-down
Nmna2 xa mc na1 vss nmos_lvt l=20n nfin=1 $ swallow path, mc on top to avoid charge sharing as b toggles
Nmna3 na1 b vss vss nmos_lvt l=20n nfin=1 $ swallow path
Nmpa5 ya ck vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nmna4 ya xa na2 vss nmos_lvt l=20n nfin=1 $ evaluate
Nmna5 na2 ck vss vss nmos_lvt l=20n nfin=1 $ evaluate clock
Nmpa6 a ya vdd vdd pmos_lvt l=20n nfin=1 $ output stage
Nmna6 a ck na3 vss nmos_lvt l=20n nfin=1 $ output clock
Nmna7 na3 ya vss vss nmos_lvt l=20n nfin=1 $ output stage

* PRESCALER FLIP-FLOP B, bb <= not a
Nmpb1 pb1 a vdd vdd pmos_lvt l=20n nfin=1 $ input stage
Nmpb2 xb ck pb1 vdd pmos_lvt l=20n nfin=1 $ clock gate of input stage
Nmnb1 xb a vss vss nmos_lvt l=20n nfin=1 $ input stage
Nmpb3 yb ck vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nmnb2 yb xb nb1 vss nmos_lvt l=20n nfin=1 $ evaluate
Nmnb3 nb1 ck vss vss nmos_lvt l=20n nfin=1 $ evaluate clock
Nmpb4 bb yb vdd vdd pmos_lvt l=20n nfin=1 $ output stage
Nmnb4 bb ck nb2 vss nmos_lvt l=20n nfin=1 $ output clock
Nmnb5 nb2 yb vss vss nmos_lvt l=20n nfin=1 $ output stage
Nmpb5 b bb vdd vdd pmos_lvt l=20n nfin=1 $ drives the swallow gates
Nmnb6 b bb vss vss nmos_lvt l=20n nfin=1 $ drives the swallow gates

* COUNTER CLOCK
Nmpc1 pckb a vdd vdd pmos_lvt l=20n nfin=1 $ light load on a
Nmnc1 pckb a vss vss nmos_lvt l=20n nfin=1 $ light load on a
Nmpc2 pck pckb vdd vdd pmos_lvt l=20n nfin=3 $ drives 16 clock fins
Nmnc2 pck pckb vss vss nmos_lvt l=20n nfin=3 $ drives 16 clock fins

* COUNTER FLIP-FLOPS, q = not d
Nmp01 p01 d0 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmp02 x0 pck p01 vdd pmos_lvt l=20n nfin=1 $ min size
Nmn01 x0 d0 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmp03 y0 pck vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmn02 y0 x0 n01 vss nmos_lvt l=20n nfin=1 $ min size
Nmn03 n01 pck vss vss nmos_lvt l=20n nfin=1 $ min size
Nmp04 q0 y0 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmn04 q0 pck n02 vss nmos_lvt l=20n nfin=1 $ min size
Nmn05 n02 y0 vss vss nmos_lvt l=20n nfin=1 $ min size

Nmp11 p11 d1 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmp12 x1 pck p11 vdd pmos_lvt l=20n nfin=1 $ min size
Nmn11 x1 d1 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmp13 y1 pck vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmn12 y1 x1 n11 vss nmos_lvt l=20n nfin=1 $ min size
Nmn13 n11 pck vss vss nmos_lvt l=20n nfin=1 $ min size
Nmp14 q1 y1 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmn14 q1 pck n12 vss nmos_lvt l=20n nfin=1 $ min size
Nmn15 n12 y1 vss vss nmos_lvt l=20n nfin=1 $ min size

Nmp21 p21 d2 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmp22 x2 pck p21 vdd pmos_lvt l=20n nfin=1 $ min size
Nmn21 x2 d2 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmp23 y2 pck vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmn22 y2 x2 n21 vss nmos_lvt l=20n nfin=1 $ min size
Nmn23 n21 pck vss vss nmos_lvt l=20n nfin=1 $ min size
Nmp24 q2 y2 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmn24 q2 pck n22 vss nmos_lvt l=20n nfin=1 $ min size
Nmn25 n22 y2 vss vss nmos_lvt l=20n nfin=1 $ min size

Nmp31 p31 d3 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmp32 x3 pck p31 vdd pmos_lvt l=20n nfin=1 $ min size
Nmn31 x3 d3 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmp33 y3 pck vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmn32 y3 x3 n31 vss nmos_lvt l=20n nfin=1 $ min size
Nmn33 n31 pck vss vss nmos_lvt l=20n nfin=1 $ min size
Nmp34 q3 y3 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmn34 q3 pck n32 vss nmos_lvt l=20n nfin=1 $ min size
Nmn35 n32 y3 vss vss nmos_lvt l=20n nfin=1 $ min size

* COMPLEMENTS
Nmpi0 qb0 q0 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmni0 qb0 q0 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmpi1 qb1 q1 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmni1 qb1 q1 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmpi2 n0b n0 vdd vdd pmos_lvt l=20n nfin=1 $ static input
Nmni2 n0b n0 vss vss nmos_lvt l=20n nfin=1 $ static input

* TERMINAL STATE, t = (q == 1) over the states 1 to 9 in use
Nmpt1 pt1 q3 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpt2 pt2 q2 pt1 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpt3 t q1 pt2 vdd pmos_lvt l=20n nfin=1 $ min size
Nmnt1 t q3 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmnt2 t q2 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmnt3 t q1 vss vss nmos_lvt l=20n nfin=1 $ min size

* MODULUS CONTROL, mc = t & n0
Nmpm1 pm1 q3 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpm2 pm2 q2 pm1 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpm3 pm3 q1 pm2 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpm4 mc n0b pm3 vdd pmos_lvt l=20n nfin=1 $ min size
Nmnm1 mc q3 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmnm2 mc q2 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmnm3 mc q1 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmnm4 mc n0b vss vss nmos_lvt l=20n nfin=1 $ min size

* NEXT STATE, d = not(t ? n[4:1] : q - 1)
Nmpg01 pg01 qb0 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg02 d0 t pg01 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg03 d0 n1 pg01 vdd pmos_lvt l=20n nfin=1 $ min size
Nmng01 d0 qb0 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmng02 d0 t ng01 vss nmos_lvt l=20n nfin=1 $ min size
Nmng03 ng01 n1 vss vss nmos_lvt l=20n nfin=1 $ min size

Nmpg11 pg11 t vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg12 pg11 n2 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg13 pg12 q1 pg11 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg14 pg12 q0 pg11 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg15 d1 qb1 pg12 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg16 d1 qb0 pg12 vdd pmos_lvt l=20n nfin=1 $ min size
Nmng11 d1 t ng11 vss nmos_lvt l=20n nfin=1 $ min size
Nmng12 ng11 n2 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmng13 d1 q1 ng12 vss nmos_lvt l=20n nfin=1 $ min size
Nmng14 ng12 q0 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmng15 d1 qb1 ng13 vss nmos_lvt l=20n nfin=1 $ min size
Nmng16 ng13 qb0 vss vss nmos_lvt l=20n nfin=1 $ min size

Nmpg21 pg21 t vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg22 pg21 n3 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg23 pg22 q2 pg21 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg24 pg23 q1 pg21 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg25 pg22 q0 pg23 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg26 d2 q3 pg22 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg27 d2 qb0 pg22 vdd pmos_lvt l=20n nfin=1 $ min size
Nmng21 d2 t ng21 vss nmos_lvt l=20n nfin=1 $ min size
Nmng22 ng21 n3 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmng23 d2 q2 ng22 vss nmos_lvt l=20n nfin=1 $ min size
Nmng24 ng22 q1 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmng25 ng22 q0 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmng26 d2 q3 ng23 vss nmos_lvt l=20n nfin=1 $ min size
Nmng27 ng23 qb0 vss vss nmos_lvt l=20n nfin=1 $ min size

Nmpg31 pg31 t vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg32 pg31 n4 vdd vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg33 d3 q3 pg31 vdd pmos_lvt l=20n nfin=1 $ min size
Nmpg34 d3 q0 pg31 vdd pmos_lvt l=20n nfin=1 $ min size
Nmng31 d3 t ng31 vss nmos_lvt l=20n nfin=1 $ min size
Nmng32 ng31 n4 vss vss nmos_lvt l=20n nfin=1 $ min size
Nmng33 d3 q3 ng32 vss nmos_lvt l=20n nfin=1 $ min size
Nmng34 ng32 q0 vss vss nmos_lvt l=20n nfin=1 $ min size

* RETIMING FLIP-FLOP ON CK, r = not q2
Nmpr1 pr1 q2 vdd vdd pmos_lvt l=20n nfin=1 $ input stage
Nmpr2 xr ck pr1 vdd pmos_lvt l=20n nfin=1 $ clock gate of input stage
Nmnr1 xr q2 vss vss nmos_lvt l=20n nfin=1 $ input stage
Nmpr3 yr ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nmnr2 yr xr nr1 vss nmos_lvt l=20n nfin=2 $ evaluate
Nmnr3 nr1 ck vss vss nmos_lvt l=20n nfin=2 $ evaluate clock
Nmpr4 r yr vdd vdd pmos_lvt l=20n nfin=2 $ output stage
Nmnr4 r ck nr2 vss nmos_lvt l=20n nfin=2 $ output clock sets the div rising edge
Nmnr5 nr2 yr vss vss nmos_lvt l=20n nfin=2 $ output stage

* OUTPUT DRIVERS
* r dips for a few picoseconds at every clock edge while it stays high (the TSPC output race), so it sees
* only a small inverter and the taper below keeps the dip off div.
Nmpo1 rb r vdd vdd pmos_lvt l=20n nfin=2 $ light load on r
Nmno1 rb r vss vss nmos_lvt l=20n nfin=2 $ light load on r
Nmpo2 rd rb vdd vdd pmos_lvt l=20n nfin=4 $ taper
Nmno2 rd rb vss vss nmos_lvt l=20n nfin=4 $ taper
Nmpo3 div rd vdd vdd pmos_lvt l=20n nfin=8 $ 4 fF in about 10 ps
Nmno3 div rd vss vss nmos_lvt l=20n nfin=8 $ 4 fF in about 10 ps
Nmpo4 div_ck rd vdd vdd pmos_lvt l=20n nfin=2 $ logic clock pin and wire
Nmno4 div_ck rd vss vss nmos_lvt l=20n nfin=2 $ logic clock pin and wire

* WIRE LOADS
Cw_a a vss {0.15f*wire*cscale}
Cw_b b vss {0.15f*wire*cscale}
Cw_bb bb vss {0.15f*wire*cscale}
Cw_d0 d0 vss {0.15f*wire*cscale}
Cw_d1 d1 vss {0.15f*wire*cscale}
Cw_d2 d2 vss {0.15f*wire*cscale}
Cw_d3 d3 vss {0.15f*wire*cscale}
Cw_mc mc vss {0.15f*wire*cscale}
Cw_n01 n01 vss {0.15f*wire*cscale}
Cw_n02 n02 vss {0.15f*wire*cscale}
Cw_n0b n0b vss {0.15f*wire*cscale}
Cw_n11 n11 vss {0.15f*wire*cscale}
Cw_n12 n12 vss {0.15f*wire*cscale}
Cw_n21 n21 vss {0.15f*wire*cscale}
Cw_n22 n22 vss {0.15f*wire*cscale}
Cw_n31 n31 vss {0.15f*wire*cscale}
Cw_n32 n32 vss {0.15f*wire*cscale}
Cw_na1 na1 vss {0.15f*wire*cscale}
Cw_na2 na2 vss {0.15f*wire*cscale}
Cw_na3 na3 vss {0.15f*wire*cscale}
Cw_nb1 nb1 vss {0.15f*wire*cscale}
Cw_nb2 nb2 vss {0.15f*wire*cscale}
Cw_ng01 ng01 vss {0.15f*wire*cscale}
Cw_ng11 ng11 vss {0.15f*wire*cscale}
Cw_ng12 ng12 vss {0.15f*wire*cscale}
Cw_ng13 ng13 vss {0.15f*wire*cscale}
Cw_ng21 ng21 vss {0.15f*wire*cscale}
Cw_ng22 ng22 vss {0.15f*wire*cscale}
Cw_ng23 ng23 vss {0.15f*wire*cscale}
Cw_ng31 ng31 vss {0.15f*wire*cscale}
Cw_ng32 ng32 vss {0.15f*wire*cscale}
Cw_nr1 nr1 vss {0.15f*wire*cscale}
Cw_nr2 nr2 vss {0.15f*wire*cscale}
Cw_p01 p01 vss {0.15f*wire*cscale}
Cw_p11 p11 vss {0.15f*wire*cscale}
Cw_p21 p21 vss {0.15f*wire*cscale}
Cw_p31 p31 vss {0.15f*wire*cscale}
Cw_pa1 pa1 vss {0.15f*wire*cscale}
Cw_pa2 pa2 vss {0.15f*wire*cscale}
Cw_pb1 pb1 vss {0.15f*wire*cscale}
Cw_pck pck vss {0.15f*wire*cscale}
Cw_pckb pckb vss {0.15f*wire*cscale}
Cw_pg01 pg01 vss {0.15f*wire*cscale}
Cw_pg11 pg11 vss {0.15f*wire*cscale}
Cw_pg12 pg12 vss {0.15f*wire*cscale}
Cw_pg21 pg21 vss {0.15f*wire*cscale}
Cw_pg22 pg22 vss {0.15f*wire*cscale}
Cw_pg23 pg23 vss {0.15f*wire*cscale}
Cw_pg31 pg31 vss {0.15f*wire*cscale}
Cw_pm1 pm1 vss {0.15f*wire*cscale}
Cw_pm2 pm2 vss {0.15f*wire*cscale}
Cw_pm3 pm3 vss {0.15f*wire*cscale}
Cw_pr1 pr1 vss {0.15f*wire*cscale}
Cw_pt1 pt1 vss {0.15f*wire*cscale}
Cw_pt2 pt2 vss {0.15f*wire*cscale}
Cw_q0 q0 vss {0.15f*wire*cscale}
Cw_q1 q1 vss {0.15f*wire*cscale}
Cw_q2 q2 vss {0.15f*wire*cscale}
Cw_q3 q3 vss {0.15f*wire*cscale}
Cw_qb0 qb0 vss {0.15f*wire*cscale}
Cw_qb1 qb1 vss {0.15f*wire*cscale}
Cw_r r vss {0.15f*wire*cscale}
Cw_rb rb vss {0.15f*wire*cscale}
Cw_rd rd vss {0.15f*wire*cscale}
Cw_t t vss {0.15f*wire*cscale}
Cw_x0 x0 vss {0.15f*wire*cscale}
Cw_x1 x1 vss {0.15f*wire*cscale}
Cw_x2 x2 vss {0.15f*wire*cscale}
Cw_x3 x3 vss {0.15f*wire*cscale}
Cw_xa xa vss {0.15f*wire*cscale}
Cw_xb xb vss {0.15f*wire*cscale}
Cw_xr xr vss {0.15f*wire*cscale}
Cw_y0 y0 vss {0.15f*wire*cscale}
Cw_y1 y1 vss {0.15f*wire*cscale}
Cw_y2 y2 vss {0.15f*wire*cscale}
Cw_y3 y3 vss {0.15f*wire*cscale}
Cw_ya ya vss {0.15f*wire*cscale}
Cw_yb yb vss {0.15f*wire*cscale}
Cw_yr yr vss {0.15f*wire*cscale}
.ends
