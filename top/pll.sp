.subckt pll ref_in band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_unary0 dac_unary1 dac_unary2 dac_unary3 dac_unary4 dac_unary5 dac_unary6 icp0 icp1 icp2 icp3 icp4 n0 n1 n2 n3 n4 settle ck div_ck ref_ck early vdd vss

* REFERENCE AND DETECTORS
xrefbuf ref_in ref ref_ck vdd vss refbuf
xpfd ref div up upb dn dnb vdd vss pfd
xbbpd ref div early vdd vss bbpd

* PROPORTIONAL PATH
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 pbias nbias vfine vcm vdd vss cp

* INTEGRAL PATH AND OSCILLATOR
xidac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_unary0 dac_unary1 dac_unary2 dac_unary3 dac_unary4 dac_unary5 dac_unary6 pfeed vring vdd vss idac
xvco band0 band1 band2 band3 band4 vfine vcm pring nbias settle pfeed vring ckp ckn vdd vss vco
xoutbuf ckp ckn ck vdd vss outbuf

* FEEDBACK
xdivider ck n0 n1 n2 n3 n4 div div_ck vdd vss divider

* BIAS
xbias pbias nbias pring vcm vdd vss bias

* WIRES BETWEEN BLOCKS
Cw_ref_in ref_in vss {1f*wire*cscale}
Cw_ref ref vss {1f*wire*cscale}
Cw_ref_ck ref_ck vss {1f*wire*cscale}
Cw_div div vss {1f*wire*cscale}
Cw_div_ck div_ck vss {1f*wire*cscale}
Cw_early early vss {1f*wire*cscale}
Cw_up up vss {1f*wire*cscale}
Cw_upb upb vss {1f*wire*cscale}
Cw_dn dn vss {1f*wire*cscale}
Cw_dnb dnb vss {1f*wire*cscale}
Cw_vfine vfine vss {1f*wire*cscale}
Cw_vcm vcm vss {1f*wire*cscale}
Cw_pbias pbias vss {1f*wire*cscale}
Cw_nbias nbias vss {1f*wire*cscale}
Cw_pring pring vss {1f*wire*cscale}
Cw_pfeed pfeed vss {1f*wire*cscale}
Cw_vring vring vss {1f*wire*cscale}
Cw_ckp ckp vss {1f*wire*cscale}
Cw_ckn ckn vss {1f*wire*cscale}
Cw_ck ck vss {1f*wire*cscale}
Cw_settle settle vss {1f*wire*cscale}
Cw_band0 band0 vss {1f*wire*cscale}
Cw_band1 band1 vss {1f*wire*cscale}
Cw_band2 band2 vss {1f*wire*cscale}
Cw_band3 band3 vss {1f*wire*cscale}
Cw_band4 band4 vss {1f*wire*cscale}
Cw_dac0 dac0 vss {1f*wire*cscale}
Cw_dac1 dac1 vss {1f*wire*cscale}
Cw_dac2 dac2 vss {1f*wire*cscale}
Cw_dac3 dac3 vss {1f*wire*cscale}
Cw_dac4 dac4 vss {1f*wire*cscale}
Cw_dac5 dac5 vss {1f*wire*cscale}
Cw_dac6 dac6 vss {1f*wire*cscale}
Cw_dac7 dac7 vss {1f*wire*cscale}
Cw_dac_unary0 dac_unary0 vss {1f*wire*cscale}
Cw_dac_unary1 dac_unary1 vss {1f*wire*cscale}
Cw_dac_unary2 dac_unary2 vss {1f*wire*cscale}
Cw_dac_unary3 dac_unary3 vss {1f*wire*cscale}
Cw_dac_unary4 dac_unary4 vss {1f*wire*cscale}
Cw_dac_unary5 dac_unary5 vss {1f*wire*cscale}
Cw_dac_unary6 dac_unary6 vss {1f*wire*cscale}
Cw_icp0 icp0 vss {1f*wire*cscale}
Cw_icp1 icp1 vss {1f*wire*cscale}
Cw_icp2 icp2 vss {1f*wire*cscale}
Cw_icp3 icp3 vss {1f*wire*cscale}
Cw_icp4 icp4 vss {1f*wire*cscale}
Cw_n0 n0 vss {1f*wire*cscale}
Cw_n1 n1 vss {1f*wire*cscale}
Cw_n2 n2 vss {1f*wire*cscale}
Cw_n3 n3 vss {1f*wire*cscale}
Cw_n4 n4 vss {1f*wire*cscale}
.ends pll
