Reference buffer testbench: 250 MHz through 50 ohm, delay, edges and duty
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/refbuf.sp

.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=1

* SOURCE
Vdd vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 0.5n 40p 40p 1.96n 4n)
Rsrc src ref_in 50

Xdut ref_in ref ref_ck vdd 0 refbuf

* LOADS
Cref ref 0 {5f*cscale+1f*wire*cscale} $ PFD clock pin and StrongARM clock
Crefck ref_ck 0 {1f*cscale+1f*wire*cscale} $ logic clock pin

.options method=trap
.tran 1p 9n 0 1p

.control
run
let vh = v(vdd)[0] / 2
let vlo = 0.1 * v(vdd)[0]
let vhi = 0.9 * v(vdd)[0]

* DELAY AND EDGES AFTER THE SECOND INPUT PERIOD
let dr = -1
let df = -1
let drck = -1
let dfck = -1
let tr = -1
let tf = -1
let trck = -1
let tfck = -1
let p1 = -1
let p2 = -1
let f1 = -1
meas tran dr trig v(ref_in) val=$&vh rise=2 targ v(ref) val=$&vh rise=2
meas tran df trig v(ref_in) val=$&vh fall=2 targ v(ref) val=$&vh fall=2
meas tran drck trig v(ref_in) val=$&vh rise=2 targ v(ref_ck) val=$&vh rise=2
meas tran dfck trig v(ref_in) val=$&vh fall=2 targ v(ref_ck) val=$&vh fall=2
meas tran tr trig v(ref) val=$&vlo rise=2 targ v(ref) val=$&vhi rise=2
meas tran tf trig v(ref) val=$&vhi fall=2 targ v(ref) val=$&vlo fall=2
meas tran trck trig v(ref_ck) val=$&vlo rise=2 targ v(ref_ck) val=$&vhi rise=2
meas tran tfck trig v(ref_ck) val=$&vhi fall=2 targ v(ref_ck) val=$&vlo fall=2
meas tran p1 when v(ref)=$&vh rise=1
meas tran p2 when v(ref)=$&vh rise=2
meas tran f1 when v(ref)=$&vh fall=1
if dr < 0 or df < 0 or drck < 0 or dfck < 0 or tr < 0 or tf < 0 or trck < 0 or tfck < 0 or p1 < 0 or p2 < 0 or f1 < 0
  echo FAIL missing edge
  quit 1
end
let duty = 100 * (f1 - p1) / (p2 - p1)
echo RESULT ref delay_rise=$&dr delay_fall=$&df edge_rise=$&tr edge_fall=$&tf duty=$&duty
echo RESULT ref_ck delay_rise=$&drck delay_fall=$&dfck edge_rise=$&trck edge_fall=$&tfck
if duty < 48 or duty > 52
  echo FAIL ref duty
  quit 1
end
echo PASS
quit 0
.endc
.end
