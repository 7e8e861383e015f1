.subckt cavquad ref_in band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_unary0 dac_unary1 dac_unary2 dac_unary3 dac_unary4 dac_unary5 dac_unary6 icp0 icp1 icp2 icp3 icp4 n0 n1 n2 n3 n4 settle dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dly0 dly1 dly2 dly3 dly4 dly5 pi_i0 pi_i1 chop cmp_ck ck0 ck90 ck180 ck270 div_ck ref_ck early duty_hi quad_hi vdd vss

* LOGIC OUTPUTS INTO THE TRANSISTORS
xb_band0 vss vdd band0 b_band0 BUFx2_ASAP7_75t_R
xb_band1 vss vdd band1 b_band1 BUFx2_ASAP7_75t_R
xb_band2 vss vdd band2 b_band2 BUFx2_ASAP7_75t_R
xb_band3 vss vdd band3 b_band3 BUFx2_ASAP7_75t_R
xb_band4 vss vdd band4 b_band4 BUFx2_ASAP7_75t_R
xb_dac0 vss vdd dac0 b_dac0 BUFx2_ASAP7_75t_R
xb_dac1 vss vdd dac1 b_dac1 BUFx2_ASAP7_75t_R
xb_dac2 vss vdd dac2 b_dac2 BUFx2_ASAP7_75t_R
xb_dac3 vss vdd dac3 b_dac3 BUFx2_ASAP7_75t_R
xb_dac4 vss vdd dac4 b_dac4 BUFx2_ASAP7_75t_R
xb_dac5 vss vdd dac5 b_dac5 BUFx2_ASAP7_75t_R
xb_dac6 vss vdd dac6 b_dac6 BUFx2_ASAP7_75t_R
xb_dac7 vss vdd dac7 b_dac7 BUFx2_ASAP7_75t_R
xb_dac_unary0 vss vdd dac_unary0 b_dac_unary0 BUFx2_ASAP7_75t_R
xb_dac_unary1 vss vdd dac_unary1 b_dac_unary1 BUFx2_ASAP7_75t_R
xb_dac_unary2 vss vdd dac_unary2 b_dac_unary2 BUFx2_ASAP7_75t_R
xb_dac_unary3 vss vdd dac_unary3 b_dac_unary3 BUFx2_ASAP7_75t_R
xb_dac_unary4 vss vdd dac_unary4 b_dac_unary4 BUFx2_ASAP7_75t_R
xb_dac_unary5 vss vdd dac_unary5 b_dac_unary5 BUFx2_ASAP7_75t_R
xb_dac_unary6 vss vdd dac_unary6 b_dac_unary6 BUFx2_ASAP7_75t_R
xb_icp0 vss vdd icp0 b_icp0 BUFx2_ASAP7_75t_R
xb_icp1 vss vdd icp1 b_icp1 BUFx2_ASAP7_75t_R
xb_icp2 vss vdd icp2 b_icp2 BUFx2_ASAP7_75t_R
xb_icp3 vss vdd icp3 b_icp3 BUFx2_ASAP7_75t_R
xb_icp4 vss vdd icp4 b_icp4 BUFx2_ASAP7_75t_R
xb_n0 vss vdd n0 b_n0 BUFx2_ASAP7_75t_R
xb_n1 vss vdd n1 b_n1 BUFx2_ASAP7_75t_R
xb_n2 vss vdd n2 b_n2 BUFx2_ASAP7_75t_R
xb_n3 vss vdd n3 b_n3 BUFx2_ASAP7_75t_R
xb_n4 vss vdd n4 b_n4 BUFx2_ASAP7_75t_R
xb_settle vss vdd settle b_settle BUFx2_ASAP7_75t_R
xb_dcc0 vss vdd dcc0 b_dcc0 BUFx2_ASAP7_75t_R
xb_dcc1 vss vdd dcc1 b_dcc1 BUFx2_ASAP7_75t_R
xb_dcc2 vss vdd dcc2 b_dcc2 BUFx2_ASAP7_75t_R
xb_dcc3 vss vdd dcc3 b_dcc3 BUFx2_ASAP7_75t_R
xb_dcc4 vss vdd dcc4 b_dcc4 BUFx2_ASAP7_75t_R
xb_dcc5 vss vdd dcc5 b_dcc5 BUFx2_ASAP7_75t_R
xb_dly0 vss vdd dly0 b_dly0 BUFx2_ASAP7_75t_R
xb_dly1 vss vdd dly1 b_dly1 BUFx2_ASAP7_75t_R
xb_dly2 vss vdd dly2 b_dly2 BUFx2_ASAP7_75t_R
xb_dly3 vss vdd dly3 b_dly3 BUFx2_ASAP7_75t_R
xb_dly4 vss vdd dly4 b_dly4 BUFx2_ASAP7_75t_R
xb_dly5 vss vdd dly5 b_dly5 BUFx2_ASAP7_75t_R
xb_pi_i0 vss vdd pi_i0 b_pi_i0 BUFx2_ASAP7_75t_R
xb_pi_i1 vss vdd pi_i1 b_pi_i1 BUFx2_ASAP7_75t_R
xb_chop vss vdd chop b_chop BUFx2_ASAP7_75t_R
xb_cmp_ck vss vdd cmp_ck b_cmp_ck BUFx2_ASAP7_75t_R

* PLL AND ONE LANE
xpll ref_in b_band0 b_band1 b_band2 b_band3 b_band4 b_dac0 b_dac1 b_dac2 b_dac3 b_dac4 b_dac5 b_dac6 b_dac7 b_dac_unary0 b_dac_unary1 b_dac_unary2 b_dac_unary3 b_dac_unary4 b_dac_unary5 b_dac_unary6 b_icp0 b_icp1 b_icp2 b_icp3 b_icp4 b_n0 b_n1 b_n2 b_n3 b_n4 b_settle ck div_ck ref_ck early vdd vss pll
xqgen ck b_dcc0 b_dcc1 b_dcc2 b_dcc3 b_dcc4 b_dcc5 b_dly0 b_dly1 b_dly2 b_dly3 b_dly4 b_dly5 b_pi_i0 b_pi_i1 b_chop b_cmp_ck ck0 ck90 ck180 ck270 duty_hi quad_hi vdd vss qgen

* WIRES BETWEEN BLOCKS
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
Cw_settle settle vss {1f*wire*cscale}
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
Cw_chop chop vss {1f*wire*cscale}
Cw_cmp_ck cmp_ck vss {1f*wire*cscale}
.ends cavquad
