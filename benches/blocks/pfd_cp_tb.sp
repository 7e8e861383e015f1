pfd_cp_tb: phase detector and charge pump, charge transfer and pump currents
* The corner header (models, .temp, vdd, rscale, cscale, wire) is placed ahead of this deck.
.param vdd=0.7 rscale=1 cscale=1 wire=1
.param tref=4n tfirst=1n estart=-140p estep=20p rpin=1
.include ../../build/kit/asap7_cells.sp
.include ../../cells/pfd.sp
.include ../../cells/cp.sp

* SUPPLY, BIAS STAND-INS AND VCM
Vdd vdd 0 {vdd}
Ipb pbias 0 10u
Npb pbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ unit source diode
Inb vdd nbias 10u
Nnb nbias nbias 0 0 nmos_lvt l=40n nfin=2 $ unit sink diode
Vcm vcm 0 {vdd/2}

* CLOCKS
* div runs estep slower than ref, so the phase error steps by estep every cycle from estart.
Vref_src ref_src 0 pulse(0 {vdd} {tfirst} 20p 20p {tref/2-20p} {tref})
Vdiv_src div_src 0 pulse(0 {vdd} {tfirst+estart} 20p 20p {tref/2-20p} {tref+estep})
* A 10 ohm source resistance carries each input's charge; the net's wire load is left off so that the
* measured charge is the detector's own.
Rref_sense ref_src ref 10
Rdiv_sense div_src div 10

* DETECTOR AND PUMP
Xpfd ref div up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb c0 c1 c2 c3 c4 pbias nbias vfine vcm vdd 0 cp
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 {vdd}

* Output pinned at vcm through a sense source, so the pump works at one voltage and its charge is counted.
Vpin_sense vfine pin 0
Rpin pin vcm {rpin}

* STATIC PUMPS FOR CURRENT SWEEPS
* Three copies share the code and the output voltage: one idle, one sourcing, one sinking.
Xcp_idle 0 vdd 0 vdd s0 s1 s2 s3 s4 pbias nbias fidle vcm vdd 0 cp
Xcp_up vdd 0 0 vdd s0 s1 s2 s3 s4 pbias nbias fup vcm vdd 0 cp
Xcp_dn 0 vdd vdd 0 s0 s1 s2 s3 s4 pbias nbias fdn vcm vdd 0 cp
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 {vdd}
Vsweep sweep vcm 0
Vidle_sense fidle sweep 0
Vup_sense fup sweep 0
Vdn_sense fdn sweep 0

* WIRE LOADS
Cw_up up 0 {1f*wire*cscale}
Cw_upb upb 0 {1f*wire*cscale}
Cw_dn dn 0 {1f*wire*cscale}
Cw_dnb dnb 0 {1f*wire*cscale}
Cw_vfine vfine 0 {1f*wire*cscale}

.options method=trap

.control
* Every figure is kept in a shell variable; the final block counts the ones that arrived and the run
* exits with code 1 if any is missing, because ngspice keeps a failed measure's old value.
let sentinel = 1e30
let tref = 4n
let tfirst = 1n
op
let vhigh = v(vdd)
let vhalf = v(vdd)/2
set vh = "$&vhigh"
set half = "$&vhalf"

* PUMP CURRENT AGAINST CODE
echo "code  Iup_uA  Idn_uA  mismatch_%"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = $vh*(floor($code/1) - 2*floor($code/2))
  let bit1 = $vh*(floor($code/2) - 2*floor($code/4))
  let bit2 = $vh*(floor($code/4) - 2*floor($code/8))
  let bit3 = $vh*(floor($code/8) - 2*floor($code/16))
  let bit4 = $vh*(floor($code/16) - 2*floor($code/32))
  alter vs0 dc = $&bit0
  alter vs1 dc = $&bit1
  alter vs2 dc = $&bit2
  alter vs3 dc = $&bit3
  alter vs4 dc = $&bit4
  op
  let iupk = i(vup_sense) - i(vidle_sense)
  let idnk = i(vidle_sense) - i(vdn_sense)
  set iup = "$&iupk"
  let iupua = $iup*1e6
  let idnua = idnk*1e6
  let mism = 200*($iup - idnk)/($iup + idnk + 1e-15)
  echo "$code $&iupua $&idnua $&mism"
  if $code = 16
    set fig_iup16 = "$&iupua"
    set fig_idn16 = "$&idnua"
    set fig_mis16 = "$&mism"
  end
  if $code = 1
    set fig_iup1 = "$&iupua"
    set fig_idn1 = "$&idnua"
  end
  if $code = 31
    set fig_iup31 = "$&iupua"
    set fig_idn31 = "$&idnua"
  end
end

* CURRENT AGAINST OUTPUT VOLTAGE, CODE 16
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = $vh
dc vsweep -0.15 0.15 0.01
let iupv = i(vup_sense) - i(vidle_sense)
let idnv = i(vidle_sense) - i(vdn_sense)
let offset = v(sweep) - v(vcm)
let npts = length(offset)
let jj = 0
let iupmid = iupv[15]
let idnmid = idnv[15]
let lo = 1
let hi = -1
let worst = 0
echo "vfine-vcm_mV  Iup_uA  Idn_uA  mismatch_%"
while jj < npts
  let offmv = offset[jj]*1e3
  let iupua = iupv[jj]*1e6
  let idnua = idnv[jj]*1e6
  let mism = 200*(iupv[jj] - idnv[jj])/(iupv[jj] + idnv[jj] + 1e-15)
  echo "$&offmv $&iupua $&idnua $&mism"
  if abs(mism) > worst
    let worst = abs(mism)
  end
  if abs(iupv[jj]/iupmid - 1) < 0.1 and abs(idnv[jj]/idnmid - 1) < 0.1
    if offset[jj] < lo
      let lo = offset[jj]
    end
    if offset[jj] > hi
      let hi = offset[jj]
    end
  end
  let jj = jj + 1
end
if hi > lo
  let lomv = lo*1e3
  let himv = hi*1e3
  set fig_headlo = "$&lomv"
  set fig_headhi = "$&himv"
end
set fig_misworst = "$&worst"
echo "headroom: both currents within 10% of their vcm value from $fig_headlo to $fig_headhi mV about vcm"
echo "worst mismatch over vcm +-150 mV: $fig_misworst %"

* CHARGE AGAINST PHASE ERROR
* Each cycle's window opens 1 ns before its ref edge and closes 2 ns after it.
let ncyc = 13
let tstop = tfirst + ncyc*tref + 1n
tran 1p $&tstop 0 2p
let tref = 4n
let tfirst = 1n
let ncyc = 13
let tstop = tfirst + ncyc*tref + 1n
let sentinel = 1e30
let cyc = 0
let missing = 0
let errs = vector(13)
let qnet = vector(13)
echo "cycle  error_ps  charge_fC  up_width_ps  dn_width_ps"
while cyc < ncyc
  let t1 = tfirst + cyc*tref - 1n
  let t2 = t1 + 3n
  if t2 > tstop
    let missing = missing + 1
  end
  let tr = sentinel
  let td = sentinel
  let qk = sentinel
  let wu1 = sentinel
  let wu2 = sentinel
  let wd1 = sentinel
  let wd2 = sentinel
  meas tran tr when v(ref)=$half rise=1 td=$&t1
  meas tran td when v(div)=$half rise=1 td=$&t1
  meas tran qk integ i(vpin_sense) from=$&t1 to=$&t2
  meas tran wu1 when v(up)=$half rise=1 td=$&t1
  meas tran wu2 when v(up)=$half fall=1 td=$&t1
  meas tran wd1 when v(dn)=$half rise=1 td=$&t1
  meas tran wd2 when v(dn)=$half fall=1 td=$&t1
  if tr > 1 or td > 1 or qk > 1 or wu1 > 1 or wu2 > 1 or wd1 > 1 or wd2 > 1
    echo "ERROR: measurement missing in cycle $&cyc"
    let missing = missing + 1
  end
  if abs(tr - t1 - 1n) > 200p
    echo "ERROR: ref edge of cycle $&cyc not where the stimulus puts it"
    let missing = missing + 1
  end
  if wu1 > t2 or wd1 > t2 or wu2 < wu1 or wd2 < wd1
    echo "ERROR: pump pulse outside cycle $&cyc"
    let missing = missing + 1
  end
  let errs[cyc] = td - tr
  let qnet[cyc] = qk
  let errps = (td - tr)*1e12
  let qfc = qk*1e15
  let wup = (wu2 - wu1)*1e12
  let wdn = (wd2 - wd1)*1e12
  echo "$&cyc $&errps $&qfc $&wup $&wdn"
  if cyc = 7
    set fig_width_up = "$&wup"
    set fig_width_dn = "$&wdn"
    set fig_q0 = "$&qfc"
    set fig_e0 = "$&errps"
  end
  if cyc = 6
    set fig_qm20 = "$&qfc"
    set fig_em20 = "$&errps"
  end
  if cyc = 8
    set fig_qp20 = "$&qfc"
    set fig_ep20 = "$&errps"
  end
  let cyc = cyc + 1
end

* INPUT LOADS
* Cycle 0 has div 140 ps ahead of ref, so each input's edge is measured alone.
let qdr = sentinel
let qdf = sentinel
let qrr = sentinel
let qrf = sentinel
let tdr = sentinel
let trr = sentinel
meas tran tdr when v(div)=$half rise=1 td=0
meas tran trr when v(ref)=$half rise=1 td=0
let idiv = (v(div_src) - v(div))/10
let iref = (v(ref_src) - v(ref))/10
let ta = tdr - 60p
let tb = tdr + 60p
meas tran qdr integ idiv from=$&ta to=$&tb
let ta = trr - 60p
let tb = trr + 60p
meas tran qrr integ iref from=$&ta to=$&tb
let ta = tdr + tref/2 - 60p
let tb = tdr + tref/2 + 60p
meas tran qdf integ idiv from=$&ta to=$&tb
let ta = trr + tref/2 - 60p
let tb = trr + tref/2 + 60p
meas tran qrf integ iref from=$&ta to=$&tb
if tdr < 1 and trr < 1 and abs(qdr) < 1 and abs(qrr) < 1 and abs(qdf) < 1 and abs(qrf) < 1
  let cdr = qdr/$vh*1e15
  let cdf = -qdf/$vh*1e15
  let crr = qrr/$vh*1e15
  let crf = -qrf/$vh*1e15
  set fig_cdiv = "$&cdr"
  echo "input load, charge over vdd: div rise $&cdr fF fall $&cdf fF, ref rise $&crr fF fall $&crf fF"
end

* Zero error falls in cycle 7; its edges give the crossing alignment.
let t1 = tfirst + 7*tref - 1n
let xu1 = sentinel
let xu2 = sentinel
let xd1 = sentinel
let xd2 = sentinel
let xu3 = sentinel
let xu4 = sentinel
let xd3 = sentinel
let xd4 = sentinel
meas tran xu1 when v(up)=$half rise=1 td=$&t1
meas tran xu2 when v(upb)=$half fall=1 td=$&t1
meas tran xu3 when v(up)=$half fall=1 td=$&t1
meas tran xu4 when v(upb)=$half rise=1 td=$&t1
meas tran xd1 when v(dn)=$half rise=1 td=$&t1
meas tran xd2 when v(dnb)=$half fall=1 td=$&t1
meas tran xd3 when v(dn)=$half fall=1 td=$&t1
meas tran xd4 when v(dnb)=$half rise=1 td=$&t1
if xu1 > 1 or xu2 > 1 or xu3 > 1 or xu4 > 1 or xd1 > 1 or xd2 > 1 or xd3 > 1 or xd4 > 1
  echo "ERROR: crossing measurement missing"
  let missing = missing + 1
end
let sk1 = (xu2 - xu1)*1e12
let sk2 = (xu4 - xu3)*1e12
let sk3 = (xd2 - xd1)*1e12
let sk4 = (xd4 - xd3)*1e12
echo "crossing skew ps (complement minus true): up on $&sk1 off $&sk2, dn on $&sk3 off $&sk4"
let sk5 = (xd1 - xu1)*1e12
let sk6 = (xd3 - xu3)*1e12
echo "dn minus up at zero error, ps: rise $&sk5 fall $&sk6"
set fig_skew = "$&sk1"

* Least-squares line over the cycles from -100 ps to +100 ps.
let ex = errs[2,12]
let qy = qnet[2,12]
let exm = mean(ex)
let qym = mean(qy)
let slope = mean((ex - exm)*(qy - qym))/mean((ex - exm)*(ex - exm))
let icept = qym - slope*exm
let resid = qy - (icept + slope*ex)
let rmax = vecmax(abs(resid))*1e15
let slopeua = slope*1e6
let icfc = icept*1e15
let offps = -icept/slope*1e12
echo "transfer: slope $&slopeua uA (fC/ns), charge at zero error $&icfc fC, zero-charge phase $&offps ps, worst residual $&rmax fC"
if missing = 0
  set fig_slope = "$&slopeua"
  set fig_resid = "$&rmax"
  set fig_offps = "$&offps"
end

* SPUR RIPPLE WITH THE FILTER FREE
alterparam rpin=1g
alterparam estart=0
alterparam estep=0
reset
let tstop2 = 1n + 6*4n
tran 1p $&tstop2 0 2p
let t1 = 1n + 5*4n - 1n
let t2 = t1 + 4n
let vmax = 1e30
let vmin = 1e30
let vavg = 1e30
let vdev = v(vfine) - v(vcm)
meas tran vmax max vdev from=$&t1 to=$&t2
meas tran vmin min vdev from=$&t1 to=$&t2
meas tran vavg avg vdev from=$&t1 to=$&t2
if vmax < 1 and vmin < 1 and vavg < 1
  let ripple = (vmax - vmin)*1e3
  let vmean = vavg*1e6
  set fig_ripple = "$&ripple"
  set fig_vmean = "$&vmean"
end
echo "free vfine at zero error: ripple $fig_ripple mV p-p, mean offset $fig_vmean uV"

* FIGURE CHECK
let present = 0
let expected = 0
foreach fig $fig_iup16 $fig_idn16 $fig_mis16 $fig_iup1 $fig_idn1 $fig_iup31 $fig_idn31 $fig_headlo $fig_headhi $fig_misworst $fig_width_up $fig_width_dn $fig_q0 $fig_qm20 $fig_qp20 $fig_skew $fig_slope $fig_resid $fig_offps $fig_ripple $fig_vmean $fig_cdiv
  let figv = 1e30
  let figv = $fig
  if abs(figv) < 1e29
    let present = present + 1
  end
end
if present < 22
  echo "ERROR: only $&present of 22 figures were measured"
  quit 1
end
if $fig_slope < 50
  echo "ERROR: charge transfer slope $fig_slope uA is too small or of the wrong sign"
  quit 1
end
echo "pfd_cp_tb complete: 22 figures"
.endc

.end
