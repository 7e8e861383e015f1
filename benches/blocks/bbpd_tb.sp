Bang-bang detector testbench: decision, ref to early delay and div pin load for div leading and lagging ref
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/bbpd.sp

.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.param skew=20p

* SUPPLY
Vdd vdd 0 {vdd}

* DRIVERS
.subckt drv in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3
Nn1 mid in vss vss nmos_lvt l=20n nfin=3
Np2 out mid vdd vdd pmos_lvt l=20n nfin=6
Nn2 out mid vss vss nmos_lvt l=20n nfin=6
.ends

* REFERENCE AND DIVIDED CLOCK
* div leads ref by skew at 4.5 ns and lags it by skew at 12.5 ns, so early must read 1 then 0.
* early falls at the 8.5 ns edge, where div has long been low.
Vr rin 0 pulse(0 {vdd} 0.49n 20p 20p 1.98n 4n)
Vd din 0 pwl(0 0 {4.49n-skew} 0 {4.51n-skew} {vdd} 6.49n {vdd} 6.51n 0 {12.49n+skew} 0 {12.51n+skew} {vdd} 14.49n {vdd} 14.51n 0)
Xr rin refd vdd 0 drv
Xd din divd vdd 0 drv
Vrs refd ref 0
Vds divd div 0
Cw_ref refd 0 {1f*wire*cscale}
Cw_div divd 0 {1f*wire*cscale}
Cw_early early 0 {1f*wire*cscale}

Xdut ref div early vdd 0 bbpd

.tran 0.5p 16n 0 0.5p
.option method=trap

* MEASUREMENTS
.meas tran tref2 when v(ref)='vdd/2' rise=2
.meas tran tref3 when v(ref)='vdd/2' rise=3
.meas tran tdiv2 when v(div)='vdd/2' rise=1
.meas tran tdiv4 when v(div)='vdd/2' rise=2
.meas tran early_lead find v(early) at=6.4n
.meas tran early_lag find v(early) at=14.4n
.meas tran trise when v(early)='vdd/2' rise=1 td=4.3n
.meas tran tfall when v(early)='vdd/2' fall=1 td=8.3n
.meas tran qdiv integ i(Vds) from=4.2n to=4.7n
.meas tran qref integ i(Vrs) from=4.3n to=4.8n
.meas tran cdiv param='qdiv/vdd'
.meas tran cref param='qref/vdd'
.meas tran set_delay param='trise-tref2'
.meas tran reset_delay param='tfall-tref3'
.end
