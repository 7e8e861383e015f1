Duty and quadrature detector testbench: dcd skew gates and qed filters into two StrongARM comparators at 4 GHz
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/dcd.sp
.include ../../cells/qed.sp
.include ../../cells/strongarm.sp

.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.param fck=4g skew=2 phase=95 chopv=0

* SUPPLY
Vdd vdd 0 {vdd}

* DRIVERS
.subckt drv in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3
Nn1 mid in vss vss nmos_lvt l=20n nfin=3
Np2 out mid vdd vdd pmos_lvt l=20n nfin=6
Nn2 out mid vss vss nmos_lvt l=20n nfin=6
.ends

* CLOCKS
* ck90 is late and ck270 early by half of skew (degrees), so vdp - vdn moves by vdd/360 a degree.
V0 s0 0 pulse(0 {vdd} 0.1n 15p 15p {0.5/fck-15p} {1/fck})
V90 s90 0 pulse(0 {vdd} {0.1n+(90+skew/2)/360/fck} 15p 15p {0.5/fck-15p} {1/fck})
V180 s180 0 pulse(0 {vdd} {0.1n+0.5/fck} 15p 15p {0.5/fck-15p} {1/fck})
V270 s270 0 pulse(0 {vdd} {0.1n+(270-skew/2)/360/fck} 15p 15p {0.5/fck-15p} {1/fck})
V1 s1 0 pulse(0 {vdd} 0.1n 15p 15p {0.5/fck-15p} {1/fck})
V2 s2 0 pulse(0 {vdd} {0.1n+phase/360/fck} 15p 15p {0.5/fck-15p} {1/fck})
Vck sck 0 pulse(0 {vdd} 20n 20p 20p 3.98n 8n)
Vc chop 0 {chopv*vdd}
X0 s0 ck0 vdd 0 drv
X90 s90 ck90 vdd 0 drv
X180 s180 ck180 vdd 0 drv
X270 s270 ck270 vdd 0 drv
X1 s1 ck1p vdd 0 drv
X2 s2 ck2p vdd 0 drv
Xck sck cmp_ck vdd 0 drv

* DETECTORS
Xdcd ck0 ck90 ck180 ck270 chop vdp vdn vdd 0 dcd
Xqed ck1p ck2p vqp vqn vdd 0 qed
Xsd cmp_ck vdp vdn duty_hi vdd 0 strongarm
Xsq cmp_ck vqp vqn quad_hi vdd 0 strongarm

* WIRE LOADS
Cw_ck0 ck0 0 {1f*wire*cscale}
Cw_ck90 ck90 0 {1f*wire*cscale}
Cw_ck180 ck180 0 {1f*wire*cscale}
Cw_ck270 ck270 0 {1f*wire*cscale}
Cw_ck1p ck1p 0 {1f*wire*cscale}
Cw_ck2p ck2p 0 {1f*wire*cscale}
Cw_cmp_ck cmp_ck 0 {1f*wire*cscale}
Cw_vdp vdp 0 {1f*wire*cscale}
Cw_vdn vdn 0 {1f*wire*cscale}
Cw_vqp vqp 0 {1f*wire*cscale}
Cw_vqn vqn 0 {1f*wire*cscale}
Cw_duty_hi duty_hi 0 {1f*wire*cscale}
Cw_quad_hi quad_hi 0 {1f*wire*cscale}

.tran 1p 30n 0 1p
.option method=trap

* MEASUREMENTS
.meas tran dduty avg par('v(vdp)-v(vdn)') from=16n to=20n
.meas tran dquad avg par('v(vqp)-v(vqn)') from=16n to=20n
.meas tran ripple_vdp pp v(vdp) from=18n to=20n
.meas tran ripple_vqp pp v(vqp) from=18n to=20n
.meas tran duty_hi_at find v(duty_hi) at=26n
.meas tran quad_hi_at find v(quad_hi) at=26n
.end
