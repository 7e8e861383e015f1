.subckt idac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_unary0 dac_unary1 dac_unary2 dac_unary3 dac_unary4 dac_unary5 dac_unary6 pfeed vring vdd vss

* REFERENCE
* The sinks run at a third of the diode's fin density, so their Vgs sits about 40 mV below the diode's. That
* PTAT share of the sinks' resistor drop widens the span with temperature as the former weak-inversion DAC's
* did, which the ring feed's temperature balance was set against.
Nref nref pfeed vdd vdd pmos_lvt l=40n nfin=16 $ 8 feed units, so the span is 10 times the reference
Ndiode nref nref sref vss nmos_lvt l=20n nfin=3072 $ 3x the sinks' fin density
Rdiode sref vss {2.7k*rscale} $ 0.21 V at tt, sets the span against the sinks' 660k an LSB
Cref nref vss {2p*cscale} $ holds nref against the sinks' Cgd, so vring sees 1 pF at code 0 and 100 MHz

* ELEMENTS
* Each sink is held by its source resistor (0.24 V at tt), so a threshold offset moves its current by
* about 1/0.28 V, and 48 fins an LSB keep the DNL sigma under 0.25 LSB where a unary element takes over
* from the binary bits. A set line turns the switch to vring off and the dump on, so the current left in
* vring rises with the code. The dump is a follower that holds an off sink's drain near vring, so the sink
* never stops and its source and drain hardly move. Sinks switched off instead drew about 25 fC from vring
* at each carry (a test cell of 128-LSB elements at tt), against 3 fC for the former binary DAC. What the
* drains still move couples into nref and settles with its time constant of about 10 ns: after a step of
* half the span the current is within 1.5% of its final value 1 ns later and 0.8% 10 ns later.
Nsink0 sink0 nref src0 vss nmos_lvt l=20n nfin=48 $ 1 LSB at 48 fins an LSB
Rsink0 src0 vss {660k*rscale} $ 1 LSB
Nswitch0 sink0 dac0 vring vdd pmos_slvt l=20n nfin=1 $ one fin, slvt for drive at vring
Ndump0 vdd dac0 sink0 vss nmos_slvt l=20n nfin=1 $ half the switch, so an off drain sits near an on one
Nsink1 sink1 nref src1 vss nmos_lvt l=20n nfin=96 $ 2 LSB at 48 fins an LSB
Rsink1 src1 vss {330k*rscale} $ 2 LSB
Nswitch1 sink1 dac1 vring vdd pmos_slvt l=20n nfin=1 $ one fin, slvt for drive at vring
Ndump1 vdd dac1 sink1 vss nmos_slvt l=20n nfin=1 $ half the switch, so an off drain sits near an on one
Nsink2 sink2 nref src2 vss nmos_lvt l=20n nfin=192 $ 4 LSB at 48 fins an LSB
Rsink2 src2 vss {165k*rscale} $ 4 LSB
Nswitch2 sink2 dac2 vring vdd pmos_slvt l=20n nfin=1 $ one fin, slvt for drive at vring
Ndump2 vdd dac2 sink2 vss nmos_slvt l=20n nfin=1 $ half the switch, so an off drain sits near an on one
Nsink3 sink3 nref src3 vss nmos_lvt l=20n nfin=384 $ 8 LSB at 48 fins an LSB
Rsink3 src3 vss {82.5k*rscale} $ 8 LSB
Nswitch3 sink3 dac3 vring vdd pmos_slvt l=20n nfin=1 $ one fin, slvt for drive at vring
Ndump3 vdd dac3 sink3 vss nmos_slvt l=20n nfin=1 $ half the switch, so an off drain sits near an on one
Nsink4 sink4 nref src4 vss nmos_lvt l=20n nfin=768 $ 16 LSB at 48 fins an LSB
Rsink4 src4 vss {41.25k*rscale} $ 16 LSB
Nswitch4 sink4 dac4 vring vdd pmos_slvt l=20n nfin=2 $ 8 LSB a fin, slvt for drive at vring
Ndump4 vdd dac4 sink4 vss nmos_slvt l=20n nfin=1 $ half the switch, so an off drain sits near an on one
Nsink5 sink5 nref src5 vss nmos_lvt l=20n nfin=1536 $ 32 LSB at 48 fins an LSB
Rsink5 src5 vss {20.625k*rscale} $ 32 LSB
Nswitch5 sink5 dac5 vring vdd pmos_slvt l=20n nfin=4 $ 8 LSB a fin, slvt for drive at vring
Ndump5 vdd dac5 sink5 vss nmos_slvt l=20n nfin=2 $ half the switch, so an off drain sits near an on one
Nsink6 sink6 nref src6 vss nmos_lvt l=20n nfin=3072 $ 64 LSB at 48 fins an LSB
Rsink6 src6 vss {10.3125k*rscale} $ 64 LSB
Nswitch6 sink6 dac6 vring vdd pmos_slvt l=20n nfin=8 $ 8 LSB a fin, slvt for drive at vring
Ndump6 vdd dac6 sink6 vss nmos_slvt l=20n nfin=4 $ half the switch, so an off drain sits near an on one
Nsink7 sink7 nref src7 vss nmos_lvt l=20n nfin=6144 $ 128 LSB at 48 fins an LSB
Rsink7 src7 vss {5.15625k*rscale} $ 128 LSB
Nswitch7 sink7 dac7 vring vdd pmos_slvt l=20n nfin=16 $ 8 LSB a fin, slvt for drive at vring
Ndump7 vdd dac7 sink7 vss nmos_slvt l=20n nfin=8 $ half the switch, so an off drain sits near an on one
Nunit0 unit0 nref usrc0 vss nmos_lvt l=20n nfin=12288 $ 256 LSB at 48 fins an LSB
Runit0 usrc0 vss {2.578125k*rscale} $ 256 LSB
Nuswitch0 unit0 dac_unary0 vring vdd pmos_slvt l=20n nfin=32 $ 8 LSB a fin
Nudump0 vdd dac_unary0 unit0 vss nmos_slvt l=20n nfin=16 $ half the switch, so an off drain sits near an on one
Nunit1 unit1 nref usrc1 vss nmos_lvt l=20n nfin=12288 $ 256 LSB at 48 fins an LSB
Runit1 usrc1 vss {2.578125k*rscale} $ 256 LSB
Nuswitch1 unit1 dac_unary1 vring vdd pmos_slvt l=20n nfin=32 $ 8 LSB a fin
Nudump1 vdd dac_unary1 unit1 vss nmos_slvt l=20n nfin=16 $ half the switch, so an off drain sits near an on one
Nunit2 unit2 nref usrc2 vss nmos_lvt l=20n nfin=12288 $ 256 LSB at 48 fins an LSB
Runit2 usrc2 vss {2.578125k*rscale} $ 256 LSB
Nuswitch2 unit2 dac_unary2 vring vdd pmos_slvt l=20n nfin=32 $ 8 LSB a fin
Nudump2 vdd dac_unary2 unit2 vss nmos_slvt l=20n nfin=16 $ half the switch, so an off drain sits near an on one
Nunit3 unit3 nref usrc3 vss nmos_lvt l=20n nfin=12288 $ 256 LSB at 48 fins an LSB
Runit3 usrc3 vss {2.578125k*rscale} $ 256 LSB
Nuswitch3 unit3 dac_unary3 vring vdd pmos_slvt l=20n nfin=32 $ 8 LSB a fin
Nudump3 vdd dac_unary3 unit3 vss nmos_slvt l=20n nfin=16 $ half the switch, so an off drain sits near an on one
Nunit4 unit4 nref usrc4 vss nmos_lvt l=20n nfin=12288 $ 256 LSB at 48 fins an LSB
Runit4 usrc4 vss {2.578125k*rscale} $ 256 LSB
Nuswitch4 unit4 dac_unary4 vring vdd pmos_slvt l=20n nfin=32 $ 8 LSB a fin
Nudump4 vdd dac_unary4 unit4 vss nmos_slvt l=20n nfin=16 $ half the switch, so an off drain sits near an on one
Nunit5 unit5 nref usrc5 vss nmos_lvt l=20n nfin=12288 $ 256 LSB at 48 fins an LSB
Runit5 usrc5 vss {2.578125k*rscale} $ 256 LSB
Nuswitch5 unit5 dac_unary5 vring vdd pmos_slvt l=20n nfin=32 $ 8 LSB a fin
Nudump5 vdd dac_unary5 unit5 vss nmos_slvt l=20n nfin=16 $ half the switch, so an off drain sits near an on one
Nunit6 unit6 nref usrc6 vss nmos_lvt l=20n nfin=12288 $ 256 LSB at 48 fins an LSB
Runit6 usrc6 vss {2.578125k*rscale} $ 256 LSB
Nuswitch6 unit6 dac_unary6 vring vdd pmos_slvt l=20n nfin=32 $ 8 LSB a fin
Nudump6 vdd dac_unary6 unit6 vss nmos_slvt l=20n nfin=16 $ half the switch, so an off drain sits near an on one

* WIRE LOADS
Cw_nref nref vss {0.15f*wire*cscale}
Cw_sref sref vss {0.15f*wire*cscale}
Cw_sink0 sink0 vss {0.15f*wire*cscale}
Cw_sink1 sink1 vss {0.15f*wire*cscale}
Cw_sink2 sink2 vss {0.15f*wire*cscale}
Cw_sink3 sink3 vss {0.15f*wire*cscale}
Cw_sink4 sink4 vss {0.15f*wire*cscale}
Cw_sink5 sink5 vss {0.15f*wire*cscale}
Cw_sink6 sink6 vss {0.15f*wire*cscale}
Cw_sink7 sink7 vss {0.15f*wire*cscale}
Cw_src0 src0 vss {0.15f*wire*cscale}
Cw_src1 src1 vss {0.15f*wire*cscale}
Cw_src2 src2 vss {0.15f*wire*cscale}
Cw_src3 src3 vss {0.15f*wire*cscale}
Cw_src4 src4 vss {0.15f*wire*cscale}
Cw_src5 src5 vss {0.15f*wire*cscale}
Cw_src6 src6 vss {0.15f*wire*cscale}
Cw_src7 src7 vss {0.15f*wire*cscale}
Cw_unit0 unit0 vss {0.15f*wire*cscale}
Cw_unit1 unit1 vss {0.15f*wire*cscale}
Cw_unit2 unit2 vss {0.15f*wire*cscale}
Cw_unit3 unit3 vss {0.15f*wire*cscale}
Cw_unit4 unit4 vss {0.15f*wire*cscale}
Cw_unit5 unit5 vss {0.15f*wire*cscale}
Cw_unit6 unit6 vss {0.15f*wire*cscale}
Cw_usrc0 usrc0 vss {0.15f*wire*cscale}
Cw_usrc1 usrc1 vss {0.15f*wire*cscale}
Cw_usrc2 usrc2 vss {0.15f*wire*cscale}
Cw_usrc3 usrc3 vss {0.15f*wire*cscale}
Cw_usrc4 usrc4 vss {0.15f*wire*cscale}
Cw_usrc5 usrc5 vss {0.15f*wire*cscale}
Cw_usrc6 usrc6 vss {0.15f*wire*cscale}
.ends
