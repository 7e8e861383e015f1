.subckt vco band0 band1 band2 band3 band4 vfine vcm pring nbias settle pfeed vring ckp ckn vdd vss

* FEED MIRROR
* The gate leakage of Nfeed builds up across Rfilter with the filter's time constant after release, and the
* ring drifts with it. The pole is therefore made of 200k and 28p rather than 400k and 14p, which halves it.
Rfilter pring pfeed {200k*rscale} $ leakage drop 0.02 to 0.19 mV
Cfilter pfeed vdd {28p*cscale} $ 28 kHz with Rfilter (20 at ss, 44 at ff), where its kT/C no longer sets the jitter
Nsettle pring settle pfeed vss nmos_slvt l=20n nfin=96 $ shorts Rfilter in reset, 0.1 kOhm against the 0.2 to 0.4 kOhm of pring
Nfeed vring pfeed vdd vdd pmos_lvt l=40n nfin=2 m=255 $ 255 feed units

* SETTLE CHARGE CANCELLATION
* Nsettle leaves about half its channel charge on pfeed as it opens, which the filter keeps for
* microseconds. A half-size dummy that turns on as settle falls takes the same charge back.
Nsettlep released settle vdd vdd pmos_lvt l=20n nfin=2 $ inverter for the dummy's gate
Nsettlen released settle vss vss nmos_lvt l=20n nfin=2 $ inverter for the dummy's gate
Nsettledummy pfeed released pfeed vss nmos_slvt l=20n nfin=48 $ half of Nsettle, source and drain on pfeed

* FINE CONTROL
* A differential pair compares vfine with vcm, so a move of vcm is common mode. Its tail follows the
* PTAT bias, which keeps the gm of the weak-inversion pair flat over temperature.
Ngmtail gmt nbias vss vss nmos_lvt l=40n nfin=2 m=6 $ 6 bias units
Ngmp gmd vfine gmt vss nmos_slvt l=40n nfin=48 $ weak inversion, slvt for tail headroom at vcm
Ngmn gmx vcm gmt vss nmos_slvt l=40n nfin=48 $ matches Ngmp
Ngmdiode gmd gmd vdd vdd pmos_lvt l=40n nfin=12 $ three bias units at balance, low density for headroom at vring
Ngmdummy gmx gmx vdd vdd pmos_lvt l=40n nfin=12 $ matches Ngmdiode, so both drains sit alike
Ngmout vring gmd vdd vdd pmos_lvt l=40n nfin=12 m=6 $ 6x, about 7% of the ring current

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
Cw_released released vss {0.15f*wire*cscale}
Cw_gmd gmd vss {0.15f*wire*cscale}
Cw_gmx gmx vss {0.15f*wire*cscale}
Cw_gmt gmt vss {0.15f*wire*cscale}
Cw_p1 p1 vss {0.15f*wire*cscale}
Cw_n1 n1 vss {0.15f*wire*cscale}
Cw_p2 p2 vss {0.15f*wire*cscale}
Cw_n2 n2 vss {0.15f*wire*cscale}
Cw_p3 p3 vss {0.15f*wire*cscale}
Cw_n3 n3 vss {0.15f*wire*cscale}
.ends

