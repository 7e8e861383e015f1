.subckt dcc ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 pbias nbias ckp ckn vdd vss
* INPUT COUPLING
* The series resistor slows the edges at x so the feedback can pull the crossing, which gives the
* loop enough gain to hold the output duty against the input duty.
Rs ck ck1 {16k*rscale}
Cc ck1 x {10f*cscale}
Cx x vss {10f*cscale}

* FEEDBACK FROM REPLICA OUTPUT
R1 x fb {100k*rscale}
Cf fb vss {60f*cscale}
R3 fb d {12k*rscale}
R2 d f {5.5k*rscale}

* SELF-BIASED INVERTER AND SLICER
Np1 y x vdd vdd pmos_lvt l=20n nfin=2 $ small, x swings little
Nn1 y x vss vss nmos_lvt l=20n nfin=2 $ matched to Np1
Np2 z y vdd vdd pmos_lvt l=20n nfin=2 $ squares up y
Nn2 z y vss vss nmos_lvt l=20n nfin=2 $ matched to Np2

* OUTPUT SPLIT
Np3 a z vdd vdd pmos_lvt l=20n nfin=2 $ inverting branch
Nn3 a z vss vss nmos_lvt l=20n nfin=2 $ inverting branch
Ntn z vdd b vss nmos_lvt l=20n nfin=2 $ pass gate matches one inverter delay
Ntp z vss b vdd pmos_lvt l=20n nfin=2 $ pass gate matches one inverter delay
Npx a b vdd vdd pmos_lvt l=20n nfin=1 $ weak cross pair aligns a and b
Nnx a b vss vss nmos_lvt l=20n nfin=1 $ weak cross pair aligns a and b
Npy b a vdd vdd pmos_lvt l=20n nfin=1 $ weak cross pair aligns a and b
Nny b a vss vss nmos_lvt l=20n nfin=1 $ weak cross pair aligns a and b
Np4 ckp a vdd vdd pmos_lvt l=20n nfin=4 $ drives two delay chains
Nn4 ckp a vss vss nmos_lvt l=20n nfin=4 $ drives two delay chains
Np5 ckn b vdd vdd pmos_lvt l=20n nfin=4 $ same as ckp driver
Nn5 ckn b vss vss nmos_lvt l=20n nfin=4 $ same as ckp driver

* REPLICA OF CKN DRIVER
* f copies ckn so the loop averages a waveform equal to ckn without loading it, and a dummy gate
* pair on a keeps the load on a equal to the load on b.
Np6 f b vdd vdd pmos_lvt l=20n nfin=4 $ replica of Np5
Nn6 f b vss vss nmos_lvt l=20n nfin=4 $ replica of Nn5
Np7 vdd a vdd vdd pmos_lvt l=20n nfin=4 $ dummy load matching Np6
Nn7 vss a vss vss nmos_lvt l=20n nfin=4 $ dummy load matching Nn6

* DUTY DAC
* Offset binary, code 32 gives zero current. The switched unit sinks sum into a 32-unit diode whose
* single-unit copy feeds d, so one LSB is Iu/32 against a fixed one-unit sink.
Npg g g vdd vdd pmos_lvt l=40n nfin=2 m=32 $ 32 units, divides the sum by 32
Npo d g vdd vdd pmos_lvt l=40n nfin=2 $ one unit copy of the sum
Nno d nbias vss vss nmos_lvt l=40n nfin=2 $ one unit, cancels code 32
Nsw0 g dcc0 s0 vss nmos_lvt l=20n nfin=2 $ switch sized with its sink
Nsw1 g dcc1 s1 vss nmos_lvt l=20n nfin=2 m=2 $ switch sized with its sink
Nsw2 g dcc2 s2 vss nmos_lvt l=20n nfin=2 m=4 $ switch sized with its sink
Nsw3 g dcc3 s3 vss nmos_lvt l=20n nfin=2 m=8 $ switch sized with its sink
Nsw4 g dcc4 s4 vss nmos_lvt l=20n nfin=2 m=16 $ switch sized with its sink
Nsw5 g dcc5 s5 vss nmos_lvt l=20n nfin=2 m=32 $ switch sized with its sink
Nd0 s0 nbias vss vss nmos_lvt l=40n nfin=2 $ 1 unit
Nd1 s1 nbias vss vss nmos_lvt l=40n nfin=2 m=2 $ 2 units
Nd2 s2 nbias vss vss nmos_lvt l=40n nfin=2 m=4 $ 4 units
Nd3 s3 nbias vss vss nmos_lvt l=40n nfin=2 m=8 $ 8 units
Nd4 s4 nbias vss vss nmos_lvt l=40n nfin=2 m=16 $ 16 units
Nd5 s5 nbias vss vss nmos_lvt l=40n nfin=2 m=32 $ 32 units

* WIRE LOADS
Cw_ck1 ck1 vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_fb fb vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_f f vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
Cw_z z vss {0.15f*wire*cscale}
Cw_a a vss {0.15f*wire*cscale}
Cw_b b vss {0.15f*wire*cscale}
Cw_g g vss {0.15f*wire*cscale}
Cw_s0 s0 vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_s2 s2 vss {0.15f*wire*cscale}
Cw_s3 s3 vss {0.15f*wire*cscale}
Cw_s4 s4 vss {0.15f*wire*cscale}
Cw_s5 s5 vss {0.15f*wire*cscale}
.ends
