pi quadrature two-stage testbench

* The model card, .temp and the corner parameters are placed ahead of this deck by signoff,
* or by tools/header.py for a manual run. The values below are tt defaults only.
.param vdd=0.7 rscale=1 cscale=1 wire=1
.param period=2.5000e-10 theta=75
.include ../../cells/pi.sp
.include ../../cells/phbuf.sp
.include ../serializer.sp

* BENCH DRIVERS
.subckt drv in out vdd vss
Nmp1 m in vdd vdd pmos_lvt l=20n nfin=2 $ real edge shaping
Nmn1 m in vss vss nmos_lvt l=20n nfin=2 $ real edge shaping
Nmp2 out m vdd vdd pmos_lvt l=20n nfin=4 $ drives one pi input pair
Nmn2 out m vss vss nmos_lvt l=20n nfin=4 $ drives one pi input pair
.ends

* SUPPLIES AND BIAS STAND-IN
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vdds vdds 0 {vdd}
Ipb pbias 0 10u
Npd pbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ unit source
Inb vdd nbias 10u
Nnd nbias nbias 0 0 nmos_lvt l=40n nfin=2 $ unit sink
Vc0 c0 0 {vdd} $ pi_i = 1 for N 15 and 16
Vc1 c1 0 {0}

* INPUT PHASES 0, THETA, 180, THETA+180
Vi0 si0 0 pulse(0 {vdd} {2.0e-10+(0)/360*period} 15p 15p {period/2-15p} {period})
Ri0 si0 ri0 100
Xdi0 ri0 i0 vdrv 0 drv
Cwi0 i0 0 {1f*wire*cscale}
Vi1 si1 0 pulse(0 {vdd} {2.0e-10+(theta)/360*period} 15p 15p {period/2-15p} {period})
Ri1 si1 ri1 100
Xdi1 ri1 i1 vdrv 0 drv
Cwi1 i1 0 {1f*wire*cscale}
Vi2 si2 0 pulse(0 {vdd} {2.0e-10+(180)/360*period} 15p 15p {period/2-15p} {period})
Ri2 si2 ri2 100
Xdi2 ri2 i2 vdrv 0 drv
Cwi2 i2 0 {1f*wire*cscale}
Vi3 si3 0 pulse(0 {vdd} {2.0e-10+(theta+180)/360*period} 15p 15p {period/2-15p} {period})
Ri3 si3 ri3 100
Xdi3 ri3 i3 vdrv 0 drv
Cwi3 i3 0 {1f*wire*cscale}

* INTERPOLATOR STAGES
Xp0 i0 i1 c0 c1 pbias nbias p0 vdd 0 pi
Cwp0 p0 0 {1f*wire*cscale}
Xp1 i1 i2 c0 c1 pbias nbias p1 vdd 0 pi
Cwp1 p1 0 {1f*wire*cscale}
Xp2 i2 i3 c0 c1 pbias nbias p2 vdd 0 pi
Cwp2 p2 0 {1f*wire*cscale}
Xp3 i3 i0 c0 c1 pbias nbias p3 vdd 0 pi
Cwp3 p3 0 {1f*wire*cscale}
Xq0 p0 p1 c0 c1 pbias nbias q0 vdd 0 pi
Cwq0 q0 0 {1f*wire*cscale}
Xq1 p1 p2 c0 c1 pbias nbias q1 vdd 0 pi
Cwq1 q1 0 {1f*wire*cscale}
Xq2 p2 p3 c0 c1 pbias nbias q2 vdd 0 pi
Cwq2 q2 0 {1f*wire*cscale}
Xq3 p3 p0 c0 c1 pbias nbias q3 vdd 0 pi
Cwq3 q3 0 {1f*wire*cscale}

* PHASE BUFFERS AND DUTY DETECTOR LOAD
Xb0 q0 ck0 vdd 0 phbuf
Cwck0 ck0 0 {1f*wire*cscale}
Cdcd0 ck0 0 1f
Xb1 q1 ck90 vdd 0 phbuf
Cwck90 ck90 0 {1f*wire*cscale}
Cdcd1 ck90 0 1f
Xb2 q2 ck180 vdd 0 phbuf
Cwck180 ck180 0 {1f*wire*cscale}
Cdcd2 ck180 0 1f
Xb3 q3 ck270 vdd 0 phbuf
Cwck270 ck270 0 {1f*wire*cscale}
Cdcd3 ck270 0 1f

* SERIALIZER WITH PRBS7 DATA
* Lane k holds bit 4n+k and changes 135 degrees ahead of its selection window (tt alignment).
Vd0 sd0 0 pwl(0.0000e+00 0.0000 1.1446e-09 0.0000 1.1596e-09 0.7000 1.3946e-09 0.7000 1.4096e-09 0.0000 1.6446e-09 0.0000 1.6596e-09 0.7000 2.1446e-09 0.7000 2.1596e-09 0.0000 2.6446e-09 0.0000 2.6596e-09 0.7000 3.3946e-09 0.7000 3.4096e-09 0.0000 3.6446e-09 0.0000 3.6596e-09 0.7000 3.8946e-09 0.7000 3.9096e-09 0.0000 4.1446e-09 0.0000 4.1596e-09 0.7000 4.3946e-09 0.7000 4.4096e-09 0.0000 4.8946e-09 0.0000 4.9096e-09 0.7000 6.1446e-09 0.7000 6.1596e-09 0.0000 6.3946e-09 0.0000 6.4096e-09 0.7000 6.6446e-09 0.7000 6.6596e-09 0.0000 7.6446e-09 0.0000 7.6596e-09 0.7000 8.3946e-09 0.7000 8.4096e-09 0.0000 9.1446e-09 0.0000 9.1596e-09 0.7000 9.3946e-09 0.7000 9.4096e-09 0.0000 9.8946e-09 0.0000 9.9096e-09 0.7000 1.0145e-08 0.7000 1.0160e-08 0.0000 1.0645e-08 0.0000 1.0660e-08 0.7000 1.1145e-08 0.7000 1.1160e-08 0.0000 1.1395e-08 0.0000 1.1410e-08 0.7000 1.1895e-08 0.7000 1.1910e-08 0.0000 1.2145e-08 0.0000 1.2160e-08 0.7000 1.2395e-08 0.7000 1.2410e-08 0.0000 1.2645e-08 0.0000 1.2660e-08 0.7000)
Rd0 sd0 rd0 100
Xdd0 rd0 d0 vdrv 0 drv
Cwd0 d0 0 {1f*wire*cscale}
Vd1 sd1 0 pwl(0.0000e+00 0.0000 1.2071e-09 0.0000 1.2221e-09 0.7000 1.4571e-09 0.7000 1.4721e-09 0.0000 1.9571e-09 0.0000 1.9721e-09 0.7000 2.2071e-09 0.7000 2.2221e-09 0.0000 2.7071e-09 0.0000 2.7221e-09 0.7000 3.2071e-09 0.7000 3.2221e-09 0.0000 3.4571e-09 0.0000 3.4721e-09 0.7000 3.9571e-09 0.7000 3.9721e-09 0.0000 4.2071e-09 0.0000 4.2221e-09 0.7000 4.4571e-09 0.7000 4.4721e-09 0.0000 4.7071e-09 0.0000 4.7221e-09 0.7000 5.2071e-09 0.7000 5.2221e-09 0.0000 5.4571e-09 0.0000 5.4721e-09 0.7000 6.4571e-09 0.7000 6.4721e-09 0.0000 6.7071e-09 0.0000 6.7221e-09 0.7000 7.2071e-09 0.7000 7.2221e-09 0.0000 7.9571e-09 0.0000 7.9721e-09 0.7000 8.4571e-09 0.7000 8.4721e-09 0.0000 8.7071e-09 0.0000 8.7221e-09 0.7000 8.9571e-09 0.7000 8.9721e-09 0.0000 9.4571e-09 0.0000 9.4721e-09 0.7000 9.7071e-09 0.7000 9.7221e-09 0.0000 9.9571e-09 0.0000 9.9721e-09 0.7000 1.0707e-08 0.7000 1.0722e-08 0.0000 1.0957e-08 0.0000 1.0972e-08 0.7000 1.1707e-08 0.7000 1.1722e-08 0.0000 1.2207e-08 0.0000 1.2222e-08 0.7000 1.2707e-08 0.7000 1.2722e-08 0.0000)
Rd1 sd1 rd1 100
Xdd1 rd1 d1 vdrv 0 drv
Cwd1 d1 0 {1f*wire*cscale}
Vd2 sd2 0 pwl(0.0000e+00 0.0000 7.6958e-10 0.0000 7.8458e-10 0.7000 1.0196e-09 0.7000 1.0346e-09 0.0000 1.5196e-09 0.0000 1.5346e-09 0.7000 1.7696e-09 0.7000 1.7846e-09 0.0000 2.0196e-09 0.0000 2.0346e-09 0.7000 2.7696e-09 0.7000 2.7846e-09 0.0000 3.0196e-09 0.0000 3.0346e-09 0.7000 3.7696e-09 0.7000 3.7846e-09 0.0000 4.2696e-09 0.0000 4.2846e-09 0.7000 4.7696e-09 0.7000 4.7846e-09 0.0000 5.2696e-09 0.0000 5.2846e-09 0.7000 5.5196e-09 0.7000 5.5346e-09 0.0000 5.7696e-09 0.0000 5.7846e-09 0.7000 6.0196e-09 0.7000 6.0346e-09 0.0000 6.2696e-09 0.0000 6.2846e-09 0.7000 6.5196e-09 0.7000 6.5346e-09 0.0000 6.7696e-09 0.0000 6.7846e-09 0.7000 8.5196e-09 0.7000 8.5346e-09 0.0000 1.0020e-08 0.0000 1.0035e-08 0.7000 1.0270e-08 0.7000 1.0285e-08 0.0000 1.1520e-08 0.0000 1.1535e-08 0.7000 1.2020e-08 0.7000 1.2035e-08 0.0000)
Rd2 sd2 rd2 100
Xdd2 rd2 d2 vdrv 0 drv
Cwd2 d2 0 {1f*wire*cscale}
Vd3 sd3 0 pwl(0.0000e+00 0.0000 2.0821e-09 0.0000 2.0971e-09 0.7000 2.3321e-09 0.7000 2.3471e-09 0.0000 3.5821e-09 0.0000 3.5971e-09 0.7000 4.0821e-09 0.7000 4.0971e-09 0.0000 5.0821e-09 0.0000 5.0971e-09 0.7000 5.3321e-09 0.7000 5.3471e-09 0.0000 5.5821e-09 0.0000 5.5971e-09 0.7000 5.8321e-09 0.7000 5.8471e-09 0.0000 6.5821e-09 0.0000 6.5971e-09 0.7000 7.5821e-09 0.7000 7.5971e-09 0.0000 8.0821e-09 0.0000 8.0971e-09 0.7000 8.3321e-09 0.7000 8.3471e-09 0.0000 9.0821e-09 0.0000 9.0971e-09 0.7000 9.3321e-09 0.7000 9.3471e-09 0.0000 9.5821e-09 0.0000 9.5971e-09 0.7000 1.0082e-08 0.7000 1.0097e-08 0.0000 1.0582e-08 0.0000 1.0597e-08 0.7000 1.1332e-08 0.7000 1.1347e-08 0.0000 1.1582e-08 0.0000 1.1597e-08 0.7000 1.1832e-08 0.7000 1.1847e-08 0.0000 1.2082e-08 0.0000 1.2097e-08 0.7000 1.2332e-08 0.7000 1.2347e-08 0.0000 1.2832e-08 0.0000 1.2847e-08 0.7000)
Rd3 sd3 rd3 100
Xdd3 rd3 d3 vdrv 0 drv
Cwd3 d3 0 {1f*wire*cscale}
Xser ck0 ck90 ck180 ck270 d0 d1 d2 d3 dout vdds 0 serializer
Cdout dout 0 4f

.control
tran 1p 1.2000e-08 0 1p
let vsup = mean(v(vdd))
let vh = vsup/2
echo supply V: $&vsup
let period = 2.5000e-10
let tstart = 8.4000e-09

* RISING EDGES, FOUR CYCLES AVERAGED
* Every result starts at -1 so that a failed measure is caught below.
let t_i0_1 = -1
meas tran t_i0_1 when v(i0)=$&vh rise=1 td=$&tstart
let t_i0_2 = -1
meas tran t_i0_2 when v(i0)=$&vh rise=2 td=$&tstart
let t_i0_3 = -1
meas tran t_i0_3 when v(i0)=$&vh rise=3 td=$&tstart
let t_i0_4 = -1
meas tran t_i0_4 when v(i0)=$&vh rise=4 td=$&tstart
let t_i1_1 = -1
meas tran t_i1_1 when v(i1)=$&vh rise=1 td=$&tstart
let t_i1_2 = -1
meas tran t_i1_2 when v(i1)=$&vh rise=2 td=$&tstart
let t_i1_3 = -1
meas tran t_i1_3 when v(i1)=$&vh rise=3 td=$&tstart
let t_i1_4 = -1
meas tran t_i1_4 when v(i1)=$&vh rise=4 td=$&tstart
let t_i2_1 = -1
meas tran t_i2_1 when v(i2)=$&vh rise=1 td=$&tstart
let t_i2_2 = -1
meas tran t_i2_2 when v(i2)=$&vh rise=2 td=$&tstart
let t_i2_3 = -1
meas tran t_i2_3 when v(i2)=$&vh rise=3 td=$&tstart
let t_i2_4 = -1
meas tran t_i2_4 when v(i2)=$&vh rise=4 td=$&tstart
let t_i3_1 = -1
meas tran t_i3_1 when v(i3)=$&vh rise=1 td=$&tstart
let t_i3_2 = -1
meas tran t_i3_2 when v(i3)=$&vh rise=2 td=$&tstart
let t_i3_3 = -1
meas tran t_i3_3 when v(i3)=$&vh rise=3 td=$&tstart
let t_i3_4 = -1
meas tran t_i3_4 when v(i3)=$&vh rise=4 td=$&tstart
let t_p0_1 = -1
meas tran t_p0_1 when v(p0)=$&vh rise=1 td=$&tstart
let t_p0_2 = -1
meas tran t_p0_2 when v(p0)=$&vh rise=2 td=$&tstart
let t_p0_3 = -1
meas tran t_p0_3 when v(p0)=$&vh rise=3 td=$&tstart
let t_p0_4 = -1
meas tran t_p0_4 when v(p0)=$&vh rise=4 td=$&tstart
let t_p1_1 = -1
meas tran t_p1_1 when v(p1)=$&vh rise=1 td=$&tstart
let t_p1_2 = -1
meas tran t_p1_2 when v(p1)=$&vh rise=2 td=$&tstart
let t_p1_3 = -1
meas tran t_p1_3 when v(p1)=$&vh rise=3 td=$&tstart
let t_p1_4 = -1
meas tran t_p1_4 when v(p1)=$&vh rise=4 td=$&tstart
let t_p2_1 = -1
meas tran t_p2_1 when v(p2)=$&vh rise=1 td=$&tstart
let t_p2_2 = -1
meas tran t_p2_2 when v(p2)=$&vh rise=2 td=$&tstart
let t_p2_3 = -1
meas tran t_p2_3 when v(p2)=$&vh rise=3 td=$&tstart
let t_p2_4 = -1
meas tran t_p2_4 when v(p2)=$&vh rise=4 td=$&tstart
let t_p3_1 = -1
meas tran t_p3_1 when v(p3)=$&vh rise=1 td=$&tstart
let t_p3_2 = -1
meas tran t_p3_2 when v(p3)=$&vh rise=2 td=$&tstart
let t_p3_3 = -1
meas tran t_p3_3 when v(p3)=$&vh rise=3 td=$&tstart
let t_p3_4 = -1
meas tran t_p3_4 when v(p3)=$&vh rise=4 td=$&tstart
let t_ck0_1 = -1
meas tran t_ck0_1 when v(ck0)=$&vh rise=1 td=$&tstart
let t_ck0_2 = -1
meas tran t_ck0_2 when v(ck0)=$&vh rise=2 td=$&tstart
let t_ck0_3 = -1
meas tran t_ck0_3 when v(ck0)=$&vh rise=3 td=$&tstart
let t_ck0_4 = -1
meas tran t_ck0_4 when v(ck0)=$&vh rise=4 td=$&tstart
let t_ck90_1 = -1
meas tran t_ck90_1 when v(ck90)=$&vh rise=1 td=$&tstart
let t_ck90_2 = -1
meas tran t_ck90_2 when v(ck90)=$&vh rise=2 td=$&tstart
let t_ck90_3 = -1
meas tran t_ck90_3 when v(ck90)=$&vh rise=3 td=$&tstart
let t_ck90_4 = -1
meas tran t_ck90_4 when v(ck90)=$&vh rise=4 td=$&tstart
let t_ck180_1 = -1
meas tran t_ck180_1 when v(ck180)=$&vh rise=1 td=$&tstart
let t_ck180_2 = -1
meas tran t_ck180_2 when v(ck180)=$&vh rise=2 td=$&tstart
let t_ck180_3 = -1
meas tran t_ck180_3 when v(ck180)=$&vh rise=3 td=$&tstart
let t_ck180_4 = -1
meas tran t_ck180_4 when v(ck180)=$&vh rise=4 td=$&tstart
let t_ck270_1 = -1
meas tran t_ck270_1 when v(ck270)=$&vh rise=1 td=$&tstart
let t_ck270_2 = -1
meas tran t_ck270_2 when v(ck270)=$&vh rise=2 td=$&tstart
let t_ck270_3 = -1
meas tran t_ck270_3 when v(ck270)=$&vh rise=3 td=$&tstart
let t_ck270_4 = -1
meas tran t_ck270_4 when v(ck270)=$&vh rise=4 td=$&tstart
let t_i0 = (t_i0_1 + t_i0_2 + t_i0_3 + t_i0_4 - 6*period)/4
let t_i1 = (t_i1_1 + t_i1_2 + t_i1_3 + t_i1_4 - 6*period)/4
let t_i2 = (t_i2_1 + t_i2_2 + t_i2_3 + t_i2_4 - 6*period)/4
let t_i3 = (t_i3_1 + t_i3_2 + t_i3_3 + t_i3_4 - 6*period)/4
let t_p0 = (t_p0_1 + t_p0_2 + t_p0_3 + t_p0_4 - 6*period)/4
let t_p1 = (t_p1_1 + t_p1_2 + t_p1_3 + t_p1_4 - 6*period)/4
let t_p2 = (t_p2_1 + t_p2_2 + t_p2_3 + t_p2_4 - 6*period)/4
let t_p3 = (t_p3_1 + t_p3_2 + t_p3_3 + t_p3_4 - 6*period)/4
let t_ck0 = (t_ck0_1 + t_ck0_2 + t_ck0_3 + t_ck0_4 - 6*period)/4
let t_ck90 = (t_ck90_1 + t_ck90_2 + t_ck90_3 + t_ck90_4 - 6*period)/4
let t_ck180 = (t_ck180_1 + t_ck180_2 + t_ck180_3 + t_ck180_4 - 6*period)/4
let t_ck270 = (t_ck270_1 + t_ck270_2 + t_ck270_3 + t_ck270_4 - 6*period)/4
let bad = 0
if t_i0_1 < 0
  echo ERROR missing edge i0 1
  let bad = 1
end
if t_i0_2 < 0
  echo ERROR missing edge i0 2
  let bad = 1
end
if t_i0_3 < 0
  echo ERROR missing edge i0 3
  let bad = 1
end
if t_i0_4 < 0
  echo ERROR missing edge i0 4
  let bad = 1
end
if t_i1_1 < 0
  echo ERROR missing edge i1 1
  let bad = 1
end
if t_i1_2 < 0
  echo ERROR missing edge i1 2
  let bad = 1
end
if t_i1_3 < 0
  echo ERROR missing edge i1 3
  let bad = 1
end
if t_i1_4 < 0
  echo ERROR missing edge i1 4
  let bad = 1
end
if t_i2_1 < 0
  echo ERROR missing edge i2 1
  let bad = 1
end
if t_i2_2 < 0
  echo ERROR missing edge i2 2
  let bad = 1
end
if t_i2_3 < 0
  echo ERROR missing edge i2 3
  let bad = 1
end
if t_i2_4 < 0
  echo ERROR missing edge i2 4
  let bad = 1
end
if t_i3_1 < 0
  echo ERROR missing edge i3 1
  let bad = 1
end
if t_i3_2 < 0
  echo ERROR missing edge i3 2
  let bad = 1
end
if t_i3_3 < 0
  echo ERROR missing edge i3 3
  let bad = 1
end
if t_i3_4 < 0
  echo ERROR missing edge i3 4
  let bad = 1
end
if t_p0_1 < 0
  echo ERROR missing edge p0 1
  let bad = 1
end
if t_p0_2 < 0
  echo ERROR missing edge p0 2
  let bad = 1
end
if t_p0_3 < 0
  echo ERROR missing edge p0 3
  let bad = 1
end
if t_p0_4 < 0
  echo ERROR missing edge p0 4
  let bad = 1
end
if t_p1_1 < 0
  echo ERROR missing edge p1 1
  let bad = 1
end
if t_p1_2 < 0
  echo ERROR missing edge p1 2
  let bad = 1
end
if t_p1_3 < 0
  echo ERROR missing edge p1 3
  let bad = 1
end
if t_p1_4 < 0
  echo ERROR missing edge p1 4
  let bad = 1
end
if t_p2_1 < 0
  echo ERROR missing edge p2 1
  let bad = 1
end
if t_p2_2 < 0
  echo ERROR missing edge p2 2
  let bad = 1
end
if t_p2_3 < 0
  echo ERROR missing edge p2 3
  let bad = 1
end
if t_p2_4 < 0
  echo ERROR missing edge p2 4
  let bad = 1
end
if t_p3_1 < 0
  echo ERROR missing edge p3 1
  let bad = 1
end
if t_p3_2 < 0
  echo ERROR missing edge p3 2
  let bad = 1
end
if t_p3_3 < 0
  echo ERROR missing edge p3 3
  let bad = 1
end
if t_p3_4 < 0
  echo ERROR missing edge p3 4
  let bad = 1
end
if t_ck0_1 < 0
  echo ERROR missing edge ck0 1
  let bad = 1
end
if t_ck0_2 < 0
  echo ERROR missing edge ck0 2
  let bad = 1
end
if t_ck0_3 < 0
  echo ERROR missing edge ck0 3
  let bad = 1
end
if t_ck0_4 < 0
  echo ERROR missing edge ck0 4
  let bad = 1
end
if t_ck90_1 < 0
  echo ERROR missing edge ck90 1
  let bad = 1
end
if t_ck90_2 < 0
  echo ERROR missing edge ck90 2
  let bad = 1
end
if t_ck90_3 < 0
  echo ERROR missing edge ck90 3
  let bad = 1
end
if t_ck90_4 < 0
  echo ERROR missing edge ck90 4
  let bad = 1
end
if t_ck180_1 < 0
  echo ERROR missing edge ck180 1
  let bad = 1
end
if t_ck180_2 < 0
  echo ERROR missing edge ck180 2
  let bad = 1
end
if t_ck180_3 < 0
  echo ERROR missing edge ck180 3
  let bad = 1
end
if t_ck180_4 < 0
  echo ERROR missing edge ck180 4
  let bad = 1
end
if t_ck270_1 < 0
  echo ERROR missing edge ck270 1
  let bad = 1
end
if t_ck270_2 < 0
  echo ERROR missing edge ck270 2
  let bad = 1
end
if t_ck270_3 < 0
  echo ERROR missing edge ck270 3
  let bad = 1
end
if t_ck270_4 < 0
  echo ERROR missing edge ck270 4
  let bad = 1
end

* SPACINGS IN DEGREES
define wrap(x) (x - 360*floor(x/360 + 0.5))
let e_in_0 = wrap((t_i1 - t_i0)/period*360 - 90)
let e_in_1 = wrap((t_i2 - t_i1)/period*360 - 90)
let e_in_2 = wrap((t_i3 - t_i2)/period*360 - 90)
let e_in_3 = wrap((t_i0 - t_i3)/period*360 - 90)
echo in spacing error deg: $&e_in_0 $&e_in_1 $&e_in_2 $&e_in_3
let e_s1_0 = wrap((t_p1 - t_p0)/period*360 - 90)
let e_s1_1 = wrap((t_p2 - t_p1)/period*360 - 90)
let e_s1_2 = wrap((t_p3 - t_p2)/period*360 - 90)
let e_s1_3 = wrap((t_p0 - t_p3)/period*360 - 90)
echo s1 spacing error deg: $&e_s1_0 $&e_s1_1 $&e_s1_2 $&e_s1_3
let e_s2_0 = wrap((t_ck90 - t_ck0)/period*360 - 90)
let e_s2_1 = wrap((t_ck180 - t_ck90)/period*360 - 90)
let e_s2_2 = wrap((t_ck270 - t_ck180)/period*360 - 90)
let e_s2_3 = wrap((t_ck0 - t_ck270)/period*360 - 90)
echo s2 spacing error deg: $&e_s2_0 $&e_s2_1 $&e_s2_2 $&e_s2_3
let e_s2_max = abs(e_s2_0)
if abs(e_s2_1) > e_s2_max
  let e_s2_max = abs(e_s2_1)
end
if abs(e_s2_2) > e_s2_max
  let e_s2_max = abs(e_s2_2)
end
if abs(e_s2_3) > e_s2_max
  let e_s2_max = abs(e_s2_3)
end
let e_in_max = abs(e_in_0)
if abs(e_in_1) > e_in_max
  let e_in_max = abs(e_in_1)
end
if abs(e_in_2) > e_in_max
  let e_in_max = abs(e_in_2)
end
if abs(e_in_3) > e_in_max
  let e_in_max = abs(e_in_3)
end
let reduction = e_in_max/e_s2_max
echo theta error reduction over two stages: $&reduction

* INTEGRATING NODE AND POWER
let xmax = -1
let xmin = -1
let iqg = 1
let iser = 1
meas tran xmax max v(xp0.x) from=$&tstart
meas tran xmin min v(xp0.x) from=$&tstart
meas tran iqg avg i(vdd) from=$&tstart
meas tran iser avg i(vdds) from=$&tstart
if xmax < 0 | xmin < 0 | iqg > 0 | iser > 0
  echo ERROR missing node or supply measure
  let bad = 1
end
let xhi = xmax/vsup
let xlo = xmin/vsup
let pqg = -iqg*vsup*1e3
let pser = -iser*vsup*1e3
echo stage 1 integrating node, fraction of vdd: $&xlo to $&xhi
echo power of 8 pi and 4 phbuf mW: $&pqg, serializer mW: $&pser
if bad > 0
  echo FAIL missing measurement
  quit 1
end
if e_s2_max > 0.5
  echo FAIL quadrature spacing error above 0.5 deg
else
  echo PASS quadrature spacing within 0.5 deg
end
if xlo < 0.2 | xhi > 0.8
  echo FAIL integrating node outside 0.2 to 0.8 of vdd
end
.endc

.end
