.subckt dcc ck ckp ckn vdd vss
* The input duty corrector: its loop holds ckp and ckn near 50% whatever the input duty. It takes no
* code: the lane's duty trim acts at the output phase buffers (phbuf), where the lane's residual
* duty error arises.
* INPUT COUPLING
* The series resistor slows the edges at x so the feedback can pull the crossing, which gives the
* loop enough gain to hold the output duty against the input duty.
Rs ck ck1 {16k*rscale}
Cc ck1 x {10f*cscale}
Cx x vss {10f*cscale}

* FEEDBACK FROM REPLICA OUTPUT
R1 x fb {100k*rscale}
Cf fb vss {30f*cscale} $ the loop settles within about 5 ns at ss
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
.ends
