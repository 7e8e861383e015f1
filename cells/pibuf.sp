.subckt pibuf inp inn outp outn vdd vss

* The buffer between the interpolator stages: it slices a first-stage interpolator's two loads and
* restores rail-to-rail edges for the second stage. outp follows inp and outn follows inn. Its slicers'
* thresholds move the edges of a pulse by equal times in opposite directions, and the second stage
* interpolates the pulses' centres, so it needs no trim.

* INPUT COUPLING AND SELF-BIAS
* Each side is AC-coupled and held at the mean of its own slicer output, so an input at any DC level
* is sliced about its own mean, and a slicer's threshold moves both of its edges by the same time in
* opposite directions, leaving the pulse's centre in place.
Ccp inp xp {10f*cscale}
Ccn inn xn {10f*cscale}
Rfp yp xp {100k*rscale} $ 1 ns with Ccp, far below 3.25 GHz
Rfn yn xn {100k*rscale} $ same as Rfp

* SLICERS
Nmp1p yp xp vdd vdd pmos_lvt l=20n nfin=6 $ p/n ratio puts the trip near vdd/2
Nmn1p yp xp vss vss nmos_lvt l=20n nfin=4 $ p/n ratio puts the trip near vdd/2
Nmp1n yn xn vdd vdd pmos_lvt l=20n nfin=6 $ same as the p side
Nmn1n yn xn vss vss nmos_lvt l=20n nfin=4 $ same as the p side

* CROSS PAIR
* Ties yp's rise to yn's fall, so the two sides switch together where inp and inn cross.
Nxp1 yp yn vdd vdd pmos_lvt l=40n nfin=1 $ weak, so it aligns the sides without latching
Nxn1 yp yn vss vss nmos_lvt l=40n nfin=1 $ weak, so it aligns the sides without latching
Nxp2 yn yp vdd vdd pmos_lvt l=40n nfin=1 $ weak, so it aligns the sides without latching
Nxn2 yn yp vss vss nmos_lvt l=40n nfin=1 $ weak, so it aligns the sides without latching

* OUTPUT DRIVERS
Nmp2p zp yp vdd vdd pmos_lvt l=20n nfin=5 $ with the driver, 5/3 and 9/7 give equal rise and fall delays through both stages
Nmn2p zp yp vss vss nmos_lvt l=20n nfin=3 $ restores the edges
Nmp2n zn yn vdd vdd pmos_lvt l=20n nfin=5 $ same as the p side
Nmn2n zn yn vss vss nmos_lvt l=20n nfin=3 $ restores the edges
Nmp3p outp zn vdd vdd pmos_lvt l=20n nfin=9 $ drives two interpolator gates, or the serializer and detector
Nmn3p outp zn vss vss nmos_lvt l=20n nfin=7 $ drives two interpolator gates, or the serializer and detector
Nmp3n outn zp vdd vdd pmos_lvt l=20n nfin=9 $ same as the p side
Nmn3n outn zp vss vss nmos_lvt l=20n nfin=7 $ same as the p side

* WIRE LOADS
Cw_xp xp vss {0.15f*wire*cscale}
Cw_xn xn vss {0.15f*wire*cscale}
Cw_yp yp vss {0.15f*wire*cscale}
Cw_yn yn vss {0.15f*wire*cscale}
Cw_zp zp vss {0.15f*wire*cscale}
Cw_zn zn vss {0.15f*wire*cscale}
.ends
