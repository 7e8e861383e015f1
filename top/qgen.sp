.subckt qgen ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dly0 dly1 dly2 dly3 dly4 dly5 pi_i0 pi_i1 chop cmp_ck ck0 ck90 ck180 ck270 duty_hi quad_hi vdd vss

* INPUT DUTY CORRECTION AND DELAY LINE
xdcc ck ckp ckn vdd vss dcc
xdcdl ckp ckn dly0 dly1 dly2 dly3 dly4 dly5 ck1p ck1n ck2p ck2n vdd vss dcdl

* INTERPOLATOR STAGE 1: 0 and theta give theta/2, theta and 180 give 90 + theta/2
xpi1a ck1p ck1n ck2p ck2n pi_i0 pi_i1 l1a l1c vdd vss pi
xpi1b ck2p ck2n ck1n ck1p pi_i0 pi_i1 l1b l1d vdd vss pi
xbuf1a l1a l1c s1a s1c vdd vss pibuf
xbuf1b l1b l1d s1b s1d vdd vss pibuf

* INTERPOLATOR STAGE 2: each output midway between two adjacent stage-1 phases
xpi2a s1a s1c s1b s1d pi_i0 pi_i1 l2a l2c vdd vss pi
xpi2b s1b s1d s1c s1a pi_i0 pi_i1 l2b l2d vdd vss pi

* OUTPUT PHASE BUFFERS AND THE DUTY TRIM
* A higher dcc code widens ck180 and ck90 and narrows ck0 and ck270, which lowers the skew that the duty
* detector compares (ck0 to ck90 against ck180 to ck270). The 0/180 buffer takes its inputs the other way
* round for that sign.
xbuf2a l2c l2a dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck180 ck0 vdd vss phbuf
xbuf2b l2b l2d dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck90 ck270 vdd vss phbuf

* DETECTORS
xdcd ck0 ck90 ck180 ck270 chop vdp vdn vdd vss dcd
xduty cmp_ck vdp vdn duty_hi vdd vss strongarm
xqed ck1p ck1n ck2p ck2n vqp vqn vdd vss qed
xquad cmp_ck vqp vqn quad_hi vdd vss strongarm

* WIRES BETWEEN BLOCKS
Cw_ckp ckp vss {1f*wire*cscale}
Cw_ckn ckn vss {1f*wire*cscale}
Cw_ck1p ck1p vss {1f*wire*cscale}
Cw_ck1n ck1n vss {1f*wire*cscale}
Cw_ck2p ck2p vss {1f*wire*cscale}
Cw_ck2n ck2n vss {1f*wire*cscale}
Cw_l1a l1a vss {1f*wire*cscale}
Cw_l1b l1b vss {1f*wire*cscale}
Cw_l1c l1c vss {1f*wire*cscale}
Cw_l1d l1d vss {1f*wire*cscale}
Cw_s1a s1a vss {1f*wire*cscale}
Cw_s1b s1b vss {1f*wire*cscale}
Cw_s1c s1c vss {1f*wire*cscale}
Cw_s1d s1d vss {1f*wire*cscale}
Cw_l2a l2a vss {1f*wire*cscale}
Cw_l2b l2b vss {1f*wire*cscale}
Cw_l2c l2c vss {1f*wire*cscale}
Cw_l2d l2d vss {1f*wire*cscale}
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
