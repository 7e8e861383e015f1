.subckt qgen ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dly0 dly1 dly2 dly3 dly4 dly5 pi_i0 pi_i1 chop cmp_ck ck0 ck90 ck180 ck270 duty_hi quad_hi vdd vss

* DUTY CORRECTION AND DELAY LINE
xdcc ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 pbias nbias ckp ckn vdd vss dcc
xdcdl ckp ckn dly0 dly1 dly2 dly3 dly4 dly5 ck1p ck1n ck2p ck2n vdd vss dcdl

* INTERPOLATOR STAGE 1
xpi1a ck1p ck2p pi_i0 pi_i1 pbias nbias s1a vdd vss pi
xpi1b ck2p ck1n pi_i0 pi_i1 pbias nbias s1b vdd vss pi
xpi1c ck1n ck2n pi_i0 pi_i1 pbias nbias s1c vdd vss pi
xpi1d ck2n ck1p pi_i0 pi_i1 pbias nbias s1d vdd vss pi

* INTERPOLATOR STAGE 2
xpi2a s1a s1b pi_i0 pi_i1 pbias nbias s2a vdd vss pi
xpi2b s1b s1c pi_i0 pi_i1 pbias nbias s2b vdd vss pi
xpi2c s1c s1d pi_i0 pi_i1 pbias nbias s2c vdd vss pi
xpi2d s1d s1a pi_i0 pi_i1 pbias nbias s2d vdd vss pi

* OUTPUT BUFFERS
xbuf0 s2a ck0 vdd vss phbuf
xbuf90 s2b ck90 vdd vss phbuf
xbuf180 s2c ck180 vdd vss phbuf
xbuf270 s2d ck270 vdd vss phbuf

* DETECTORS
xdcd ck0 ck90 ck180 ck270 chop vdp vdn vdd vss dcd
xduty cmp_ck vdp vdn duty_hi vdd vss strongarm
xqed ck1p ck2p vqp vqn vdd vss qed
xquad cmp_ck vqp vqn quad_hi vdd vss strongarm

* LANE BIAS
xbias pbias nbias pring vcm vdd vss bias

* WIRES BETWEEN BLOCKS
Cw_ckp ckp vss {1f*wire*cscale}
Cw_ckn ckn vss {1f*wire*cscale}
Cw_ck1p ck1p vss {1f*wire*cscale}
Cw_ck1n ck1n vss {1f*wire*cscale}
Cw_ck2p ck2p vss {1f*wire*cscale}
Cw_ck2n ck2n vss {1f*wire*cscale}
Cw_s1a s1a vss {1f*wire*cscale}
Cw_s1b s1b vss {1f*wire*cscale}
Cw_s1c s1c vss {1f*wire*cscale}
Cw_s1d s1d vss {1f*wire*cscale}
Cw_s2a s2a vss {1f*wire*cscale}
Cw_s2b s2b vss {1f*wire*cscale}
Cw_s2c s2c vss {1f*wire*cscale}
Cw_s2d s2d vss {1f*wire*cscale}
Cw_ck0 ck0 vss {1f*wire*cscale}
Cw_ck90 ck90 vss {1f*wire*cscale}
Cw_ck180 ck180 vss {1f*wire*cscale}
Cw_ck270 ck270 vss {1f*wire*cscale}
Cw_vdp vdp vss {1f*wire*cscale}
Cw_vdn vdn vss {1f*wire*cscale}
Cw_vqp vqp vss {1f*wire*cscale}
Cw_vqn vqn vss {1f*wire*cscale}
Cw_duty_hi duty_hi vss {1f*wire*cscale}
Cw_quad_hi quad_hi vss {1f*wire*cscale}
Cw_chop chop vss {1f*wire*cscale}
Cw_cmp_ck cmp_ck vss {1f*wire*cscale}
Cw_pbias pbias vss {1f*wire*cscale}
Cw_nbias nbias vss {1f*wire*cscale}
Cw_vcm vcm vss {1f*wire*cscale}
Cw_dcc0 dcc0 vss {1f*wire*cscale}
Cw_dcc1 dcc1 vss {1f*wire*cscale}
Cw_dcc2 dcc2 vss {1f*wire*cscale}
Cw_dcc3 dcc3 vss {1f*wire*cscale}
Cw_dcc4 dcc4 vss {1f*wire*cscale}
Cw_dcc5 dcc5 vss {1f*wire*cscale}
Cw_dly0 dly0 vss {1f*wire*cscale}
Cw_dly1 dly1 vss {1f*wire*cscale}
Cw_dly2 dly2 vss {1f*wire*cscale}
Cw_dly3 dly3 vss {1f*wire*cscale}
Cw_dly4 dly4 vss {1f*wire*cscale}
Cw_dly5 dly5 vss {1f*wire*cscale}
Cw_pi_i0 pi_i0 vss {1f*wire*cscale}
Cw_pi_i1 pi_i1 vss {1f*wire*cscale}
.ends qgen
