.subckt pi ap an bp bn pi_i0 pi_i1 outp outn vdd vss

* A current-mode interpolator. Its inputs are rail-to-rail complementary pairs; each pair steers a
* resistor tail into one of two resistor loads, and the two pairs' currents add there. The loads'
* RC makes the sum ramp between the two inputs' crossings, so the outputs cross midway between them,
* and they hold a DC level Iu*RL below vdd whatever the input duty: nothing integrates, so nothing
* drifts to a rail. outp follows a and b; outn is its complement.

* CURRENT-STEERING PAIRS
Nap outn ap sa vss nmos_slvt l=20n nfin=24 $ wide, so its threshold spread moves the switching instant little
Nan outp an sa vss nmos_slvt l=20n nfin=24 $ matched to Nap
Nbp outn bp sb vss nmos_slvt l=20n nfin=24 $ same as pair a, so the weights are equal
Nbn outp bn sb vss nmos_slvt l=20n nfin=24 $ same as pair a, so the weights are equal

* TAILS
* A switched pair's source sits a Vgs below the high input, so each tail carries (vdd - Vgs)/Rt. A
* resistor has no threshold spread, so the two pairs' weights match far better than mirrored tails
* would (about 7% sigma for 16 fins in moderate inversion), and the swing (vdd - Vgs)*RL/Rt holds
* against rscale. pi_i adds tail current as N rises, holding the swing as the loads' pole cuts the
* fundamental at the higher frequencies.
Rta sa vss {5k*rscale} $ about 80 uA at tt
Rtb sb vss {5k*rscale} $ same as Rta
Rta0 sa ta0 {20k*rscale} $ 20 uA more, code bit 0
Rtb0 sb tb0 {20k*rscale} $ 20 uA more, code bit 0
Nsa0 ta0 pi_i0 vss vss nmos_lvt l=20n nfin=8 $ switch, wide so it drops little against 20k
Nsb0 tb0 pi_i0 vss vss nmos_lvt l=20n nfin=8 $ switch, wide so it drops little against 20k
Rta1 sa ta1 {10k*rscale} $ 40 uA more, code bit 1
Rtb1 sb tb1 {10k*rscale} $ 40 uA more, code bit 1
Nsa1 ta1 pi_i1 vss vss nmos_lvt l=20n nfin=8 $ switch, wide so it drops little against 10k
Nsb1 tb1 pi_i1 vss vss nmos_lvt l=20n nfin=8 $ switch, wide so it drops little against 10k

* LOADS
* RL*CL, with the drains and the phase buffer's coupling, is about 40 ps at tt: the loads ramp across
* the 62 ps between the two inputs' crossings instead of resting between them.
RLp vdd outp {1.5k*rscale} $ swing about 0.12 V a side at tt
RLn vdd outn {1.5k*rscale} $ same as RLp
CLp outp vss {20f*cscale}
CLn outn vss {20f*cscale}

* WIRE LOADS
Cw_sa sa vss {0.15f*wire*cscale}
Cw_sb sb vss {0.15f*wire*cscale}
Cw_ta0 ta0 vss {0.15f*wire*cscale}
Cw_tb0 tb0 vss {0.15f*wire*cscale}
Cw_ta1 ta1 vss {0.15f*wire*cscale}
Cw_tb1 tb1 vss {0.15f*wire*cscale}
.ends
