* dcc and dcdl block bench, 4 GHz, input duty 45%
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/dcc.sp
.include ../../cells/dcdl.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.param fck=4g duty=0.45 dcc_code=31 dly_code=30

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ip vp 0 10u
Npb vp vp vdrv vdrv pmos_lvt l=40n nfin=2
In vdrv vn 10u
Nnb vn vn 0 0 nmos_lvt l=40n nfin=2

* CLOCK SOURCE
* The driver inverts, so the pulse low time is the high time of ck.
Vin ckin 0 pulse({vdd} 0 20p 10p 10p {duty/fck-10p} {1/fck})
Npi ck ckin vdrv vdrv pmos_lvt l=20n nfin=4
Nni ck ckin 0 0 nmos_lvt l=20n nfin=4
Cwck ck 0 {1f*wire*cscale}

* CODES
Vc0 dcc0 0 {vdd*(floor(dcc_code/1)-2*floor(dcc_code/2))}
Vc1 dcc1 0 {vdd*(floor(dcc_code/2)-2*floor(dcc_code/4))}
Vc2 dcc2 0 {vdd*(floor(dcc_code/4)-2*floor(dcc_code/8))}
Vc3 dcc3 0 {vdd*(floor(dcc_code/8)-2*floor(dcc_code/16))}
Vc4 dcc4 0 {vdd*(floor(dcc_code/16)-2*floor(dcc_code/32))}
Vc5 dcc5 0 {vdd*(floor(dcc_code/32)-2*floor(dcc_code/64))}
* The delay bits step up after start so the operating point is found with the banks off.
Vd0 dls0 0 pwl(0 0 50p 0 100p {vdd*(floor(dly_code/1)-2*floor(dly_code/2))})
Vd1 dls1 0 pwl(0 0 50p 0 100p {vdd*(floor(dly_code/2)-2*floor(dly_code/4))})
Vd2 dls2 0 pwl(0 0 50p 0 100p {vdd*(floor(dly_code/4)-2*floor(dly_code/8))})
Vd3 dls3 0 pwl(0 0 50p 0 100p {vdd*(floor(dly_code/8)-2*floor(dly_code/16))})
Vd4 dls4 0 pwl(0 0 50p 0 100p {vdd*(floor(dly_code/16)-2*floor(dly_code/32))})
Vd5 dls5 0 pwl(0 0 50p 0 100p {vdd*(floor(dly_code/32)-2*floor(dly_code/64))})
Rd0 dls0 dly0 300
Rd1 dls1 dly1 300
Rd2 dls2 dly2 300
Rd3 dls3 dly3 300
Rd4 dls4 dly4 300
Rd5 dls5 dly5 300

* BLOCKS AND LOADS
Xdcc ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vp vn ckp ckn vdd 0 dcc
Cwp ckp 0 {1f*wire*cscale}
Cwn ckn 0 {1f*wire*cscale}
Xdcdl ckp ckn dly0 dly1 dly2 dly3 dly4 dly5 ck1p ck1n ck2p ck2n vdd 0 dcdl
* two interpolator inputs on each phase, the xor on ck1p and ck2p, 1 fF of wire
C1p ck1p 0 {5f*cscale+1f*wire*cscale}
C1n ck1n 0 {4f*cscale+1f*wire*cscale}
C2p ck2p 0 {5f*cscale+1f*wire*cscale}
C2n ck2n 0 {4f*cscale+1f*wire*cscale}

.nodeset v(vn)={vdd/2} v(vp)={vdd/2}
.options method=trap itl1=800 itl2=800 itl4=200
.tran 1p 8n

* MEASUREMENTS
* Edges are taken after 7 ns, when the duty loop has settled. Every measure starts at zero, so a
* failed one is caught below and the run exits with an error.
.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.csparam fclk={fck}
.control
run
let tc1 = 0
let tc2 = 0
let tp1 = 0
let tp2 = 0
let tp3 = 0
let t1 = 0
let t1f = 0
let t2 = 0
let t2f = 0
let idd = 0
meas tran tc1 when v(ck)=$&vhalf rise=1 from=7n
meas tran tc2 when v(ck)=$&vhalf fall=1 from=tc1
meas tran tp1 when v(ckp)=$&vhalf rise=1 from=7n
meas tran tp2 when v(ckp)=$&vhalf fall=1 from=tp1
meas tran tp3 when v(ckp)=$&vhalf rise=1 from=tp2
meas tran t1 when v(ck1p)=$&vhalf rise=1 from=7n
meas tran t1f when v(ck1p)=$&vhalf fall=1 from=t1
meas tran t2 when v(ck2p)=$&vhalf rise=1 from=t1
meas tran t2f when v(ck2p)=$&vhalf fall=1 from=t2
meas tran idd avg i(vdd) from=7n to=8n
let missing = (tc1 eq 0) + (tc2 eq 0) + (tp1 eq 0) + (tp2 eq 0) + (tp3 eq 0) + (t1 eq 0) + (t1f eq 0) + (t2 eq 0) + (t2f eq 0) + (idd eq 0)
if missing > 0
  echo "ERROR: $&missing measurements failed"
  quit 1
end
let period = tp3 - tp1
let duty_ck = (tc2 - tc1) * fclk
let duty_ckp = (tp2 - tp1) / period
let duty_ck1p = (t1f - t1) / period
let duty_ck2p = (t2f - t2) / period
let theta = (t2 - t1) / period * 360
let power = -idd * vsup
print duty_ck duty_ckp duty_ck1p duty_ck2p theta power
quit 0
.endc
.end
