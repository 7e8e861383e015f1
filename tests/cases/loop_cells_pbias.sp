* vco, outbuf and divider as they stood with the feed filter inside the vco and pbias as its port, kept so the ring model's port handling is tested against a fixed netlist
.subckt vco band0 band1 band2 band3 band4 vfine pbias settle vring ckp ckn vdd vss

* FEED MIRROR
Rfilter pbias pfeed {2meg*rscale}
Cfilter pfeed vdd {0.5p*cscale}
Nsettle pbias settle pfeed vss nmos_lvt l=20n nfin=4 $ shorts the filter resistor in reset
Nfeed vring pfeed vdd vdd pmos_lvt l=40n nfin=2 m=255 $ 255 bias units

* FINE CONTROL
Ngmin gmd vfine vss vss nmos_slvt l=40n nfin=16 $ slvt for headroom at vcm
Ngmdiode gmd gmd vdd vdd pmos_lvt l=40n nfin=16 $ mirror input, wide to stay saturated
Ngmout vring gmd vdd vdd pmos_lvt l=40n nfin=32 $ 2x gain into vring

* RING
Nmpp1 p1 ckn vring vring pmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmnp1 p1 ckn vss vss nmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmpn1 n1 ckp vring vring pmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmnn1 n1 ckp vss vss nmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nlpp1 p1 n1 vring vring pmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlnp1 p1 n1 vss vss nmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlpn1 n1 p1 vring vring pmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlnn1 n1 p1 vss vss nmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nmpp2 p2 p1 vring vring pmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmnp2 p2 p1 vss vss nmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmpn2 n2 n1 vring vring pmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmnn2 n2 n1 vss vss nmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nlpp2 p2 n2 vring vring pmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlnp2 p2 n2 vss vss nmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlpn2 n2 p2 vring vring pmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlnn2 n2 p2 vss vss nmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nmpp3 p3 p2 vring vring pmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmnp3 p3 p2 vss vss nmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmpn3 n3 n2 vring vring pmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmnn3 n3 n2 vss vss nmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nlpp3 p3 n3 vring vring pmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlnp3 p3 n3 vss vss nmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlpn3 n3 p3 vring vring pmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlnn3 n3 p3 vss vss nmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nmpckp ckp p3 vring vring pmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmnckp ckp p3 vss vss nmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmpckn ckn n3 vring vring pmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nmnckn ckn n3 vss vss nmos_lvt l=40n nfin=192 $ main inverter, 2x Lmin for flicker
Nlpckp ckp ckn vring vring pmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlnckp ckp ckn vss vss nmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlpckn ckn ckp vring vring pmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter
Nlnckn ckn ckp vss vss nmos_lvt l=40n nfin=78 $ latch, 0.4 of the main inverter

* START-UP
Nkick p1 settle vss vss nmos_lvt l=20n nfin=192 $ unbalances the ring in reset
Nkickn n2 settle vss vss nmos_lvt l=20n nfin=192 $ with Nkick leaves one edge in the ring
Ndummyn n1 vss vss vss nmos_lvt l=20n nfin=192 $ matches the kick load on p1
Ndummyp p2 vss vss vss nmos_lvt l=20n nfin=192 $ matches the kick load on n2

* BAND CAPACITORS
Nb0p1 band0 p1 band0 vdd pmos_lvt l=100n nfin=14 $ 14 fins for band0, long for a high on/off ratio
Nb0n1 band0 n1 band0 vdd pmos_lvt l=100n nfin=14 $ 14 fins for band0, long for a high on/off ratio
Nb0p2 band0 p2 band0 vdd pmos_lvt l=100n nfin=14 $ 14 fins for band0, long for a high on/off ratio
Nb0n2 band0 n2 band0 vdd pmos_lvt l=100n nfin=14 $ 14 fins for band0, long for a high on/off ratio
Nb0p3 band0 p3 band0 vdd pmos_lvt l=100n nfin=14 $ 14 fins for band0, long for a high on/off ratio
Nb0n3 band0 n3 band0 vdd pmos_lvt l=100n nfin=14 $ 14 fins for band0, long for a high on/off ratio
Nb0ckp band0 ckp band0 vdd pmos_lvt l=100n nfin=14 $ 14 fins for band0, long for a high on/off ratio
Nb0ckn band0 ckn band0 vdd pmos_lvt l=100n nfin=14 $ 14 fins for band0, long for a high on/off ratio
Nb1p1 band1 p1 band1 vdd pmos_lvt l=100n nfin=28 $ 28 fins for band1, long for a high on/off ratio
Nb1n1 band1 n1 band1 vdd pmos_lvt l=100n nfin=28 $ 28 fins for band1, long for a high on/off ratio
Nb1p2 band1 p2 band1 vdd pmos_lvt l=100n nfin=28 $ 28 fins for band1, long for a high on/off ratio
Nb1n2 band1 n2 band1 vdd pmos_lvt l=100n nfin=28 $ 28 fins for band1, long for a high on/off ratio
Nb1p3 band1 p3 band1 vdd pmos_lvt l=100n nfin=28 $ 28 fins for band1, long for a high on/off ratio
Nb1n3 band1 n3 band1 vdd pmos_lvt l=100n nfin=28 $ 28 fins for band1, long for a high on/off ratio
Nb1ckp band1 ckp band1 vdd pmos_lvt l=100n nfin=28 $ 28 fins for band1, long for a high on/off ratio
Nb1ckn band1 ckn band1 vdd pmos_lvt l=100n nfin=28 $ 28 fins for band1, long for a high on/off ratio
Nb2p1 band2 p1 band2 vdd pmos_lvt l=100n nfin=57 $ 57 fins for band2, long for a high on/off ratio
Nb2n1 band2 n1 band2 vdd pmos_lvt l=100n nfin=57 $ 57 fins for band2, long for a high on/off ratio
Nb2p2 band2 p2 band2 vdd pmos_lvt l=100n nfin=57 $ 57 fins for band2, long for a high on/off ratio
Nb2n2 band2 n2 band2 vdd pmos_lvt l=100n nfin=57 $ 57 fins for band2, long for a high on/off ratio
Nb2p3 band2 p3 band2 vdd pmos_lvt l=100n nfin=57 $ 57 fins for band2, long for a high on/off ratio
Nb2n3 band2 n3 band2 vdd pmos_lvt l=100n nfin=57 $ 57 fins for band2, long for a high on/off ratio
Nb2ckp band2 ckp band2 vdd pmos_lvt l=100n nfin=57 $ 57 fins for band2, long for a high on/off ratio
Nb2ckn band2 ckn band2 vdd pmos_lvt l=100n nfin=57 $ 57 fins for band2, long for a high on/off ratio
Nb3p1 band3 p1 band3 vdd pmos_lvt l=100n nfin=114 $ 114 fins for band3, long for a high on/off ratio
Nb3n1 band3 n1 band3 vdd pmos_lvt l=100n nfin=114 $ 114 fins for band3, long for a high on/off ratio
Nb3p2 band3 p2 band3 vdd pmos_lvt l=100n nfin=114 $ 114 fins for band3, long for a high on/off ratio
Nb3n2 band3 n2 band3 vdd pmos_lvt l=100n nfin=114 $ 114 fins for band3, long for a high on/off ratio
Nb3p3 band3 p3 band3 vdd pmos_lvt l=100n nfin=114 $ 114 fins for band3, long for a high on/off ratio
Nb3n3 band3 n3 band3 vdd pmos_lvt l=100n nfin=114 $ 114 fins for band3, long for a high on/off ratio
Nb3ckp band3 ckp band3 vdd pmos_lvt l=100n nfin=114 $ 114 fins for band3, long for a high on/off ratio
Nb3ckn band3 ckn band3 vdd pmos_lvt l=100n nfin=114 $ 114 fins for band3, long for a high on/off ratio
Nb4p1 band4 p1 band4 vdd pmos_lvt l=100n nfin=228 $ 228 fins for band4, long for a high on/off ratio
Nb4n1 band4 n1 band4 vdd pmos_lvt l=100n nfin=228 $ 228 fins for band4, long for a high on/off ratio
Nb4p2 band4 p2 band4 vdd pmos_lvt l=100n nfin=228 $ 228 fins for band4, long for a high on/off ratio
Nb4n2 band4 n2 band4 vdd pmos_lvt l=100n nfin=228 $ 228 fins for band4, long for a high on/off ratio
Nb4p3 band4 p3 band4 vdd pmos_lvt l=100n nfin=228 $ 228 fins for band4, long for a high on/off ratio
Nb4n3 band4 n3 band4 vdd pmos_lvt l=100n nfin=228 $ 228 fins for band4, long for a high on/off ratio
Nb4ckp band4 ckp band4 vdd pmos_lvt l=100n nfin=228 $ 228 fins for band4, long for a high on/off ratio
Nb4ckn band4 ckn band4 vdd pmos_lvt l=100n nfin=228 $ 228 fins for band4, long for a high on/off ratio

* FIXED LOAD AND DECOUPLING
Nfixp1 vdd p1 vdd vdd pmos_lvt l=100n nfin=128 $ holds band 0 near 6 GHz
Nfixn1 vdd n1 vdd vdd pmos_lvt l=100n nfin=128 $ holds band 0 near 6 GHz
Nfixp2 vdd p2 vdd vdd pmos_lvt l=100n nfin=128 $ holds band 0 near 6 GHz
Nfixn2 vdd n2 vdd vdd pmos_lvt l=100n nfin=128 $ holds band 0 near 6 GHz
Nfixp3 vdd p3 vdd vdd pmos_lvt l=100n nfin=128 $ holds band 0 near 6 GHz
Nfixn3 vdd n3 vdd vdd pmos_lvt l=100n nfin=128 $ holds band 0 near 6 GHz
Nfixckp vdd ckp vdd vdd pmos_lvt l=100n nfin=128 $ holds band 0 near 6 GHz
Nfixckn vdd ckn vdd vdd pmos_lvt l=100n nfin=128 $ holds band 0 near 6 GHz
Ndecap vss vring vss vss nmos_lvt l=40n nfin=2 m=100 $ vring decoupling
Cw_pfeed pfeed vss {0.15f*wire*cscale}
Cw_gmd gmd vss {0.15f*wire*cscale}
Cw_p1 p1 vss {0.15f*wire*cscale}
Cw_n1 n1 vss {0.15f*wire*cscale}
Cw_p2 p2 vss {0.15f*wire*cscale}
Cw_n2 n2 vss {0.15f*wire*cscale}
Cw_p3 p3 vss {0.15f*wire*cscale}
Cw_n3 n3 vss {0.15f*wire*cscale}
Cw_ckp ckp vss {0.15f*wire*cscale}
Cw_ckn ckn vss {0.15f*wire*cscale}
.ends

.subckt outbuf ckp ckn ck vdd vss

* INPUT COUPLING
* The ring swings only to vring, so each input is AC coupled into a self-biased inverter.
Ccouplep ckp inp {40f*cscale}
Ccouplen ckn inn {40f*cscale}
Rfeedp midp inp {100k*rscale}
Rfeedn midn inn {100k*rscale}

* FIRST STAGE
Np1p midp inp vdd vdd pmos_lvt l=20n nfin=4 $ biased at its own trip point
Nn1p midp inp vss vss nmos_lvt l=20n nfin=4 $ biased at its own trip point
Np1n midn inn vdd vdd pmos_lvt l=20n nfin=4 $ dummy for the ckn load
Nn1n midn inn vss vss nmos_lvt l=20n nfin=4 $ dummy for the ckn load

* SECOND STAGE
Np2p drvp midp vdd vdd pmos_lvt l=20n nfin=6 $ squares the edges
Nn2p drvp midp vss vss nmos_lvt l=20n nfin=6 $ squares the edges
Np2n drvn midn vdd vdd pmos_lvt l=20n nfin=6 $ dummy keeps both first stages loaded alike
Nn2n drvn midn vss vss nmos_lvt l=20n nfin=6 $ dummy keeps both first stages loaded alike

* DRIVER
Np3 ck drvp vdd vdd pmos_lvt l=20n nfin=12 $ divider and one lane
Nn3 ck drvp vss vss nmos_lvt l=20n nfin=12 $ divider and one lane
Np3n drvn_out drvn vdd vdd pmos_lvt l=20n nfin=12 $ dummy driver load
Nn3n drvn_out drvn vss vss nmos_lvt l=20n nfin=12 $ dummy driver load

* WIRE LOADS
Cw_inp inp vss {0.15f*wire*cscale}
Cw_inn inn vss {0.15f*wire*cscale}
Cw_midp midp vss {0.15f*wire*cscale}
Cw_midn midn vss {0.15f*wire*cscale}
Cw_drvp drvp vss {0.15f*wire*cscale}
Cw_drvn drvn vss {0.15f*wire*cscale}
Cw_drvn_out drvn_out vss {0.15f*wire*cscale}

* DUMMY LOAD
* The dummy driver gets the ck load as well, so no node of the cell is left nearly unloaded.
Cdummy drvn_out vss {5f*cscale}
.ends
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
