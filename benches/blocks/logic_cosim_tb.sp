cavquad logic in d_cosim: integral path moving with early from a warm start
* Compile the logic into the run folder first (from the repo root):
*   iverilog -g2012 -s cavquad_cosim -o logic_cosim.vvp -Pcavquad_cosim.WARM=1
*     -Pcavquad_cosim.GEAR0=1 -Pcavquad_cosim.DWELL=15 -Pcavquad_cosim.BAND0=12
*     -Pcavquad_cosim.DAC0=1032 rtl/cavquad_*.sv
* then run ngspice -b in the folder that holds logic_cosim.vvp. Only a printed
* "logic_cosim: PASS" is a pass, since a failed measure leaves the check unprinted.

* STIMULUS
Vclk vclk 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
Vdiv vdiv 0 pulse(0 0.7 2.3n 20p 20p 1.98n 4n)
Vrst vrst 0 pwl(0 0 10n 0 10.02n 0.7)
* early = 1 (ring fast) until 300 ns, then 0
Vearly vearly 0 pwl(0 0.7 300n 0.7 300.02n 0)
Vzero vzero 0 0

* BRIDGES
Ain [vclk vrst vdiv vearly vzero vzero vzero vzero vzero vzero vzero
+ vzero vzero vzero vzero vzero vzero vzero vzero]
+ [clk rst_n div_ck early duty_hi quad_hi we a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0] to_logic
.model to_logic adc_bridge(in_low=0.3 in_high=0.4 rise_delay=2p fall_delay=2p)

* LOGIC
Alogic [clk rst_n div_ck early duty_hi quad_hi we a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0]
+ [b4 b3 b2 b1 b0 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 i4 i3 i2 i1 i0 n4 n3 n2 n1 n0
+ settle lock lol cal_done cal_fail
+ c5 c4 c3 c2 c1 c0 y5 y4 y3 y2 y1 y0 p1 p0 chop cmp_ck r7 r6 r5 r4 r3 r2 r1 r0]
+ logic
* d_cosim delays its outputs by 1 ns unless told
.model logic d_cosim simulation="ivlng" sim_args=["logic_cosim.vvp"] delay=5p

Aout [d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b4 b3 b2 b1 b0 n4 n3 n2 n1 n0 p1 p0]
+ [vd10 vd9 vd8 vd7 vd6 vd5 vd4 vd3 vd2 vd1 vd0 vb4 vb3 vb2 vb1 vb0 vn4 vn3 vn2 vn1 vn0 vp1 vp0]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=2p t_fall=2p)

* CODES AS VOLTAGES (1 V a code)
Bdac dac_code 0 v = (1024*v(vd10) + 512*v(vd9) + 256*v(vd8) + 128*v(vd7) + 64*v(vd6)
+ + 32*v(vd5) + 16*v(vd4) + 8*v(vd3) + 4*v(vd2) + 2*v(vd1) + v(vd0)) / 0.7
Bband band_code 0 v = (16*v(vb4) + 8*v(vb3) + 4*v(vb2) + 2*v(vb1) + v(vb0)) / 0.7
Bn n_code 0 v = (16*v(vn4) + 8*v(vn3) + 4*v(vn2) + 2*v(vn1) + v(vn0)) / 0.7
Bpi pi_code 0 v = (2*v(vp1) + v(vp0)) / 0.7

.control
tran 10p 1u
meas tran dac_preset find v(dac_code) at=15n
meas tran dac_gear1 find v(dac_code) at=70n
meas tran dac_down avg v(dac_code) from=250n to=300n
meas tran dac_up avg v(dac_code) from=900n to=1000n
meas tran band_warm find v(band_code) at=500n
meas tran n_reset find v(n_code) at=500n
meas tran pi_reset find v(pi_code) at=500n
let fall = dac_preset - dac_down
let rise = dac_up - dac_down
print dac_preset dac_gear1 dac_down dac_up band_warm n_reset pi_reset fall rise
* gt and lt, because > in a let line is taken as a redirection
let moved = (fall gt 8) and (fall lt 10) and (rise gt 0.4) and (rise lt 1.0)
let codes = (abs(band_warm - 12) lt 0.01) and (abs(n_reset - 16) lt 0.01) and (abs(pi_reset - 2) lt 0.01)
if moved and codes
  echo "logic_cosim: PASS"
else
  echo "logic_cosim: FAIL"
end
.endc
.end
