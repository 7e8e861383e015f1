.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 pbias nbias vfine vcm vdd vss

* CODE INVERTERS
Nci0p icpb0 icp0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nci0n icpb0 icp0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nci1p icpb1 icp1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nci1n icpb1 icp1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nci2p icpb2 icp2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nci2n icpb2 icp2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nci3p icpb3 icp3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nci3n icpb3 icp3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nci4p icpb4 icp4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nci4n icpb4 icp4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum

* SOURCE BANK
* A disabled bit has its mirror gate parked at the rail, so no enable switch sits in series with the
* mirror and the whole headroom goes to the mirror and the steering switch.
Nps0 sp pg0 vdd vdd pmos_lvt l=40n nfin=2 m=1 $ one unit
Nps1 sp pg1 vdd vdd pmos_lvt l=40n nfin=2 m=2 $ two units
Nps2 sp pg2 vdd vdd pmos_lvt l=40n nfin=2 m=4 $ four units
Nps3 sp pg3 vdd vdd pmos_lvt l=40n nfin=2 m=8 $ eight units
Nps4 sp pg4 vdd vdd pmos_lvt l=40n nfin=2 m=16 $ sixteen units
Npg0 pg0 icp0 pbias vss nmos_lvt l=20n nfin=1 $ gate pass, no dc current
Npg1 pg1 icp1 pbias vss nmos_lvt l=20n nfin=1 $ gate pass, no dc current
Npg2 pg2 icp2 pbias vss nmos_lvt l=20n nfin=1 $ gate pass, no dc current
Npg3 pg3 icp3 pbias vss nmos_lvt l=20n nfin=1 $ gate pass, no dc current
Npg4 pg4 icp4 pbias vss nmos_lvt l=20n nfin=1 $ gate pass, no dc current
Npo0 pg0 icp0 vdd vdd pmos_rvt l=20n nfin=1 $ parks gate high, low leakage
Npo1 pg1 icp1 vdd vdd pmos_rvt l=20n nfin=1 $ parks gate high, low leakage
Npo2 pg2 icp2 vdd vdd pmos_rvt l=20n nfin=1 $ parks gate high, low leakage
Npo3 pg3 icp3 vdd vdd pmos_rvt l=20n nfin=1 $ parks gate high, low leakage
Npo4 pg4 icp4 vdd vdd pmos_rvt l=20n nfin=1 $ parks gate high, low leakage

* SINK BANK
Nns0 sn ng0 vss vss nmos_lvt l=40n nfin=2 m=1 $ one unit
Nns1 sn ng1 vss vss nmos_lvt l=40n nfin=2 m=2 $ two units
Nns2 sn ng2 vss vss nmos_lvt l=40n nfin=2 m=4 $ four units
Nns3 sn ng3 vss vss nmos_lvt l=40n nfin=2 m=8 $ eight units
Nns4 sn ng4 vss vss nmos_lvt l=40n nfin=2 m=16 $ sixteen units
Nng0 ng0 icpb0 nbias vdd pmos_lvt l=20n nfin=1 $ gate pass, no dc current
Nng1 ng1 icpb1 nbias vdd pmos_lvt l=20n nfin=1 $ gate pass, no dc current
Nng2 ng2 icpb2 nbias vdd pmos_lvt l=20n nfin=1 $ gate pass, no dc current
Nng3 ng3 icpb3 nbias vdd pmos_lvt l=20n nfin=1 $ gate pass, no dc current
Nng4 ng4 icpb4 nbias vdd pmos_lvt l=20n nfin=1 $ gate pass, no dc current
Nno0 ng0 icpb0 vss vss nmos_rvt l=20n nfin=1 $ parks gate low, low leakage
Nno1 ng1 icpb1 vss vss nmos_rvt l=20n nfin=1 $ parks gate low, low leakage
Nno2 ng2 icpb2 vss vss nmos_rvt l=20n nfin=1 $ parks gate low, low leakage
Nno3 ng3 icpb3 vss vss nmos_rvt l=20n nfin=1 $ parks gate low, low leakage
Nno4 ng4 icpb4 vss vss nmos_rvt l=20n nfin=1 $ parks gate low, low leakage

* STEERING
* An idle bank is steered into vcm rather than switched off, so its drain stays near vfine and no
* charge is shared at the edges. The vfine and vcm switches are sized alike for that reason.
Nsup vfine upb sp vdd pmos_slvt l=20n nfin=48 $ wide, gate drive is only about vdd/2
Nsui vcm up sp vdd pmos_slvt l=20n nfin=48 $ matches the vfine switch
Nsdn vfine dn sn vss nmos_slvt l=20n nfin=32 $ wide, gate drive is only about vdd/2
Nsdi vcm dnb sn vss nmos_slvt l=20n nfin=32 $ matches the vfine switch

* PROPORTIONAL FILTER
Rp vfine vcm {1.6k*rscale}
Cp2 vfine vcm {1.2p*cscale}

* WIRE LOADS
Cw_sp sp vss {0.15f*wire*cscale}
Cw_sn sn vss {0.15f*wire*cscale}
Cw_pg0 pg0 vss {0.15f*wire*cscale}
Cw_pg1 pg1 vss {0.15f*wire*cscale}
Cw_pg2 pg2 vss {0.15f*wire*cscale}
Cw_pg3 pg3 vss {0.15f*wire*cscale}
Cw_pg4 pg4 vss {0.15f*wire*cscale}
Cw_ng0 ng0 vss {0.15f*wire*cscale}
Cw_ng1 ng1 vss {0.15f*wire*cscale}
Cw_ng2 ng2 vss {0.15f*wire*cscale}
Cw_ng3 ng3 vss {0.15f*wire*cscale}
Cw_ng4 ng4 vss {0.15f*wire*cscale}
Cw_icpb0 icpb0 vss {0.15f*wire*cscale}
Cw_icpb1 icpb1 vss {0.15f*wire*cscale}
Cw_icpb2 icpb2 vss {0.15f*wire*cscale}
Cw_icpb3 icpb3 vss {0.15f*wire*cscale}
Cw_icpb4 icpb4 vss {0.15f*wire*cscale}

.ends cp
