* bias cell testbench
.include ../../cells/bias.sp
.param vdd=0.7 rscale=1 cscale=1 wire=1
.param cload=3p

* SUPPLY
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 100p {vdd})

* BLOCK
X1 pbias nbias pring vcm vdd 0 bias

* LOADS
* 3 pF of gate load on each bias line, and one unit source, sink and feed unit read at vds = vdd/2
Cpload pbias vdd {cload}
Cnload nbias 0 {cload}
Npunit pout pbias vdd vdd pmos_lvt l=40n nfin=2
Vpunit pout 0 {vdd/2}
Nnunit nout nbias 0 0 nmos_lvt l=40n nfin=2
Vnunit nout 0 {vdd/2}
Nfunit fout pring vdd vdd pmos_lvt l=40n nfin=2
Vfunit fout 0 {vdd/2}

* PUMP RETURN
* One unbalanced pump pulse (31 units for 30 ps) into vfine at 350 ns
Rpump vfine vcm {1.6k*rscale}
Cpump vfine vcm {2p*cscale}
Cvfine vfine 0 10f
Ipump 0 vfine pulse(0 310u 350n 5p 5p 25p 1u)

.control
* Results kept across analyses live in the const plot. A check that cannot be evaluated
* takes its else branch, so the run passes only when every check has passed.
let passes = 0
let vnom = 0
let ipf = 0
let nspots = 0
let ipslow = -1
let iulo = -1

* OPERATING POINT
op
* the output diodes are 8 units of 2 fins
let iu_p = -@n.x1.nmp3[ids]/(@n.x1.nmp3[nfin]/2)
let iu_n = @n.x1.nmn4[ids]/(@n.x1.nmn4[nfin]/2)
let iu_pm = i(vpunit)
let iu_nm = -i(vnunit)
let iu_feed = i(vfunit)
* supply current of the cell alone, without the unit source probe
let idd = -i(vdd) - i(vpunit) - i(vfunit)
let vp = v(pbias)
let vn = v(nbias)
let vc = v(vcm)
let vkick = v(x1.kick)
let vncore = v(x1.ncore)
let vpcore = v(x1.pcore)
let vsrc = v(x1.src)
let const.vnom = v(vdd)
print iu_p iu_n iu_pm iu_nm iu_feed vp vn vc idd vkick vncore vpcore vsrc
if vkick < 0.1 and iu_p > 0 and iu_n > 0 and iu_feed > 0
  let const.passes = const.passes + 1
else
  echo "FAIL: bias not running or start-up switch still driven"
end

* SATURATION MARGINS
let sats = vector(12)
let sats[0] = v(vdd) - v(x1.ncore) - @n.x1.nmp1[vdssat]
let sats[1] = v(vdd) - v(x1.pcore) - @n.x1.nmp2[vdssat]
let sats[2] = v(vdd) - v(pbias) - @n.x1.nmp3[vdssat]
let sats[3] = v(vdd) - v(nbias) - @n.x1.nmp4[vdssat]
let sats[4] = v(x1.ncore) - @n.x1.nmn1[vdssat]
let sats[5] = v(x1.pcore) - v(x1.src) - @n.x1.nmn2[vdssat]
let sats[6] = v(pbias) - @n.x1.nmn3[vdssat]
let sats[7] = v(nbias) - @n.x1.nmn4[vdssat]
let sats[8] = v(vdd) - v(x1.ctd) - @n.x1.nctsrc[vdssat]
let sats[9] = v(pring) - @n.x1.nfptat[vdssat]
let sats[10] = v(pring) - v(x1.ctg) - @n.x1.nctfol[vdssat]
let sats[11] = v(vdd) - v(vcm) - @n.x1.nvcmpull[vdssat]
let sat_min = vecmin(sats)
print sats sat_min
if sat_min > 0
  let const.passes = const.passes + 1
else
  echo "FAIL: a core or output device is out of saturation"
end

* SUPPLY +-5%
alter @vdd[dc] = 0.95*$&vnom
op
let iu_lo = -@n.x1.nmp3[ids]/(@n.x1.nmp3[nfin]/2)
let const.iulo = iu_lo
print iu_lo
alter @vdd[dc] = 1.05*$&vnom
op
let iu_hi = -@n.x1.nmp3[ids]/(@n.x1.nmp3[nfin]/2)
print iu_hi
alter @vdd[dc] = $&vnom
if iu_hi > const.iulo and const.iulo > 0
  let const.passes = const.passes + 1
else
  echo "FAIL: supply points missing"
end

* LINE NOISE
* Spot noise of pbias and nbias at 10 kHz, 100 kHz, 1 MHz and 10 MHz, to be scaled by the consumer's own gm
noise v(pbias) Vdd dec 10 1k 100Meg
setplot previous
let vn_p = onoise_spectrum[10,40]
let const.nspots = length(vn_p)
print vn_p[0] vn_p[10] vn_p[20] vn_p[30]
noise v(nbias) Vdd dec 10 1k 100Meg
setplot previous
let vn_n = onoise_spectrum[10,40]
let spots = frequency[10,40]
let const.nspots = const.nspots + length(vn_n)
print spots[0] spots[10] spots[20] spots[30]
print vn_n[0] vn_n[10] vn_n[20] vn_n[30]
if const.nspots = 62
  let const.passes = const.passes + 1
else
  echo "FAIL: noise spectra missing"
end

* POWER-UP FROM REST
* Every node starts at 0 V and vdd steps up in 100 ps.
tran 5p 500n uic
let ipf = -1
let inf = -1
let vcf = -1
meas tran ipf avg i(vpunit) from=300n to=349n
meas tran inf avg i(vnunit) from=300n to=349n
meas tran vcf avg v(vcm) from=300n to=349n
let perr = abs(i(vpunit)/ipf - 1)
let nerr = abs(i(vnunit)/inf - 1)
let cerr = abs(v(vcm)/vcf - 1)
let t_p = -1
let t_n = -1
let t_c = -1
meas tran t_p when perr=0.01 cross=LAST from=0 to=349n
meas tran t_n when nerr=0.01 cross=LAST from=0 to=349n
meas tran t_c when cerr=0.01 cross=LAST from=0 to=349n
let const.ipf = ipf
print t_p t_n t_c
if t_p > 0 and t_n > 0 and t_c > 0 and ipf > 0
  let const.passes = const.passes + 1
else
  echo "FAIL: a settling time was not measured"
end

* PUMP PULSE ON VCM
let dvc = v(vcm) - vcf
let dv_pk = -1
meas tran dv_pk max dvc from=350n to=360n
let t_10 = -1
meas tran t_10 when dvc=0.1*dv_pk fall=LAST from=350n to=500n
let t_pulse = t_10 - 350n
print dv_pk t_pulse
if dv_pk > 0 and t_10 > 350n
  let const.passes = const.passes + 1
else
  echo "FAIL: vcm pulse response not measured"
end

* SLOW RAMP
alter @vdd[pwl] = [ 0 0 1u $&vnom ]
tran 50p 1.5u uic
let ips = -1
meas tran ips avg i(vpunit) from=1.4u to=1.5u
let const.ipslow = ips
print ips
if abs(const.ipslow/const.ipf - 1) < 0.01
  let const.passes = const.passes + 1
else
  echo "FAIL: slow ramp settles elsewhere"
end

echo "bias_tb done, checks passed:" $&const.passes "of 7"
if const.passes = 7
  quit 0
end
quit 1
.endc
.end
