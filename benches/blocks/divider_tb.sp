Divider testbench at 4 GHz: exact period at every N, duty, delay and power
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/divider.sp

.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1
.param fck=4g nsel=16
.param b0={nsel-2*floor(nsel/2)} b1={floor(nsel/2)-2*floor(nsel/4)} b2={floor(nsel/4)-2*floor(nsel/8)}
.param b3={floor(nsel/8)-2*floor(nsel/16)} b4={floor(nsel/16)-2*floor(nsel/32)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* CLOCK DRIVER
Vsrc src 0 pulse(0 {vdd} 20p 10p 10p {0.5/fck-10p} {1/fck})
Nmpd ck src vdd vdd pmos_lvt l=20n nfin=6
Nmnd ck src 0 0 nmos_lvt l=20n nfin=6
Cw_ck ck 0 {1f*wire*cscale}

* DIVISOR
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Vn3 n3 0 {b3*vdd}
Vn4 n4 0 {b4*vdd}

Xdut ck n0 n1 n2 n3 n4 div div_ck vddd 0 divider

* LOADS
Cdiv div 0 {3f*cscale+1f*wire*cscale} $ PFD clock pin and StrongARM input
Cdivck div_ck 0 {1f*cscale+1f*wire*cscale} $ logic clock pin

* The TSPC output nodes float at DC, so a small shunt conductance lets the operating point converge.
.options method=trap rshunt=1e10
.tran 1p 30n 0 1p

.control
let fails = 0
foreach nv 13 14 15 16 17 18 19
  alterparam nsel = $nv
  reset
  run
  let vh = v(vdd)[0] / 2

  * CLOCK PERIOD
  let tc1 = -1
  let tc2 = -1
  meas tran tc1 when v(ck)=$&vh rise=10
  meas tran tc2 when v(ck)=$&vh rise=11
  if tc1 < 0 or tc2 < 0
    echo FAIL N=$nv no clock edges
    quit 1
  end
  let tck = tc2 - tc1

  * OUTPUT EDGES
  let edges = vector(6) * 0 - 1
  let k = 1
  while k < 6
    let tr = -1
    let kk = k + 1
    meas tran tr when v(div)=$&vh rise=$&kk
    let edges[k] = tr
    let k = k + 1
  end
  if edges[1] < 0 or edges[2] < 0 or edges[3] < 0 or edges[4] < 0 or edges[5] < 0
    echo FAIL N=$nv fewer than six div edges
    quit 1
  end

  * EXACT PERIOD
  let k = 1
  while k < 5
    let count = (edges[k+1] - edges[k]) / tck
    if abs(count - $nv) > 0.01
      echo FAIL N=$nv period of $&count input cycles
      let fails = fails + 1
    end
    let k = k + 1
  end

  * DUTY, DELAY, POWER
  let tf = -1
  let t2 = edges[1]
  meas tran tf when v(div)=$&vh fall=1 td=$&t2
  let tc0 = -1
  let tsearch = t2 - 0.9 * tck
  meas tran tc0 when v(ck)=$&vh rise=1 td=$&tsearch
  let iavg = 0
  let t6 = edges[5]
  meas tran iavg avg i(vddd) from=$&t2 to=$&t6
  if tf < 0 or tc0 < 0 or iavg >= 0
    echo FAIL N=$nv duty, delay or power not measured
    quit 1
  end
  let duty = 100 * (tf - t2) / (edges[2] - t2)
  let delay = t2 - tc0
  let power = -iavg * v(vdd)[0]
  echo RESULT N=$nv duty=$&duty % delay=$&delay s power=$&power W
  if delay <= 0 or delay >= tck
    echo FAIL N=$nv ck to div delay not within one clock period
    let fails = fails + 1
  end
  if duty < 40 or duty > 60
    echo FAIL N=$nv duty outside 40 to 60 %
    let fails = fails + 1
  end
end
if fails > 0
  echo FAIL $&fails checks
  quit 1
end
echo PASS
quit 0
.endc
.end
