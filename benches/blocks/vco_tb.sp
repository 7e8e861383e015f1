Ring oscillator testbench: start from rest, one band and DAC code, ck frequency and block power
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/bias.sp
.include ../../cells/vco.sp
.include ../../cells/idac.sp
.include ../../cells/outbuf.sp

.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.param band=16 code=1100 dvfine=0
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)} b4={floor(band/16)-2*floor(band/32)}
.param upper={floor(code/256)}

* SUPPLY AND BIAS
Vdd vdd 0 pwl(0 0 1n {vdd})
Vmeter_vco vdd vdd_vco 0
Vmeter_dac vdd vdd_dac 0
Vmeter_buf vdd vdd_buf 0
Xbias pbias nbias pring vcm vdd 0 bias

* CONTROLS
* Levels rise with the supply; settle is held until 12 ns, after the bias has settled, so the ring starts from its reset state.
Vband0 band0 0 pwl(0 0 1n {b0*vdd})
Vband1 band1 0 pwl(0 0 1n {b1*vdd})
Vband2 band2 0 pwl(0 0 1n {b2*vdd})
Vband3 band3 0 pwl(0 0 1n {b3*vdd})
Vband4 band4 0 pwl(0 0 1n {b4*vdd})
Vdac_level dac_level 0 pwl(0 0 1n {vdd})
Vsettle settle 0 pwl(0 0 1n {vdd} 12n {vdd} 12.01n 0)
Efine vfine fine_offset vcm 0 1
Vfine fine_offset 0 {dvfine}
Rdac0 dac0 dac_level {1/(floor(code/1)-2*floor(code/2)+1e-9)}
Rdac0l dac0 0 {1/(1-(floor(code/1)-2*floor(code/2))+1e-9)}
Rdac1 dac1 dac_level {1/(floor(code/2)-2*floor(code/4)+1e-9)}
Rdac1l dac1 0 {1/(1-(floor(code/2)-2*floor(code/4))+1e-9)}
Rdac2 dac2 dac_level {1/(floor(code/4)-2*floor(code/8)+1e-9)}
Rdac2l dac2 0 {1/(1-(floor(code/4)-2*floor(code/8))+1e-9)}
Rdac3 dac3 dac_level {1/(floor(code/8)-2*floor(code/16)+1e-9)}
Rdac3l dac3 0 {1/(1-(floor(code/8)-2*floor(code/16))+1e-9)}
Rdac4 dac4 dac_level {1/(floor(code/16)-2*floor(code/32)+1e-9)}
Rdac4l dac4 0 {1/(1-(floor(code/16)-2*floor(code/32))+1e-9)}
Rdac5 dac5 dac_level {1/(floor(code/32)-2*floor(code/64)+1e-9)}
Rdac5l dac5 0 {1/(1-(floor(code/32)-2*floor(code/64))+1e-9)}
Rdac6 dac6 dac_level {1/(floor(code/64)-2*floor(code/128)+1e-9)}
Rdac6l dac6 0 {1/(1-(floor(code/64)-2*floor(code/128))+1e-9)}
Rdac7 dac7 dac_level {1/(floor(code/128)-2*floor(code/256)+1e-9)}
Rdac7l dac7 0 {1/(1-(floor(code/128)-2*floor(code/256))+1e-9)}
* unary line k is set while the code's upper bits exceed k
Rdac_unary0 dac_unary0 dac_level {1/(min(1,max(0,upper-0))+1e-9)}
Rdac_unary0l dac_unary0 0 {1/(1-min(1,max(0,upper-0))+1e-9)}
Rdac_unary1 dac_unary1 dac_level {1/(min(1,max(0,upper-1))+1e-9)}
Rdac_unary1l dac_unary1 0 {1/(1-min(1,max(0,upper-1))+1e-9)}
Rdac_unary2 dac_unary2 dac_level {1/(min(1,max(0,upper-2))+1e-9)}
Rdac_unary2l dac_unary2 0 {1/(1-min(1,max(0,upper-2))+1e-9)}
Rdac_unary3 dac_unary3 dac_level {1/(min(1,max(0,upper-3))+1e-9)}
Rdac_unary3l dac_unary3 0 {1/(1-min(1,max(0,upper-3))+1e-9)}
Rdac_unary4 dac_unary4 dac_level {1/(min(1,max(0,upper-4))+1e-9)}
Rdac_unary4l dac_unary4 0 {1/(1-min(1,max(0,upper-4))+1e-9)}
Rdac_unary5 dac_unary5 dac_level {1/(min(1,max(0,upper-5))+1e-9)}
Rdac_unary5l dac_unary5 0 {1/(1-min(1,max(0,upper-5))+1e-9)}
Rdac_unary6 dac_unary6 dac_level {1/(min(1,max(0,upper-6))+1e-9)}
Rdac_unary6l dac_unary6 0 {1/(1-min(1,max(0,upper-6))+1e-9)}

* BLOCKS
Xvco band0 band1 band2 band3 band4 vfine vcm pring nbias settle pfeed vring ckp ckn vdd_vco 0 vco
Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_unary0 dac_unary1 dac_unary2 dac_unary3 dac_unary4 dac_unary5 dac_unary6 pfeed vring vdd_dac 0 idac
Xbuf ckp ckn ck vdd_buf 0 outbuf

* LOADS
Cload ck 0 4f
Cw_pring pring 0 {1f*wire*cscale}
Cw_nbias nbias 0 {1f*wire*cscale}
Cw_vcm vcm 0 {1f*wire*cscale}
Cw_pfeed pfeed 0 {1f*wire*cscale}
Cw_vring vring 0 {1f*wire*cscale}
Cw_ckp ckp 0 {1f*wire*cscale}
Cw_ckn ckn 0 {1f*wire*cscale}
Cw_ck ck 0 {1f*wire*cscale}

.tran 2p 18n 0 2p uic
.options method=trap
.meas tran t_first when v(ck)={vdd/2} rise=1 td=14n
.meas tran t_last when v(ck)={vdd/2} rise=9 td=14n
.meas tran f_ghz param='8/(t_last-t_first)/1g'
.meas tran vring_avg avg v(vring) from=14n to=18n
.meas tran p_vco_mw avg par('i(vmeter_vco)*vdd*1e3') from=14n to=18n
.meas tran p_dac_mw avg par('i(vmeter_dac)*vdd*1e3') from=14n to=18n
.meas tran p_buf_mw avg par('i(vmeter_buf)*vdd*1e3') from=14n to=18n
.end
