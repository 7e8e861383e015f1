.subckt phbuf inp inn b0 b1 b2 b3 b4 b5 outp outn vdd vss

* An output phase buffer: it slices a second-stage interpolator's two loads and drives two output
* phases, outp following inp and outn following inn. A slicer's threshold moves the edges of its
* pulse by equal times in opposite directions, so the buffer's own error is the difference of its two
* widths. The 6-bit balance code b (offset binary, 32 balanced) moves the two sides' slicing levels
* apart: a higher code widens outp and narrows outn.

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

* BALANCE DAC
* Binary-weighted resistors from the code bits into xp, and from their complements into xn, shift the
* two self-biased levels apart by about 16 mV at full scale (0.045 of the code's swing against Rf),
* a reach of about 9 degrees of skew at tt, beyond the duty detector's offset under mismatch.
Nbp0 b0n b0 vdd vdd pmos_lvt l=20n nfin=1 $ static complement, minimum
Nbn0 b0n b0 vss vss nmos_lvt l=20n nfin=1 $ static complement, minimum
Nbp1 b1n b1 vdd vdd pmos_lvt l=20n nfin=1 $ static complement, minimum
Nbn1 b1n b1 vss vss nmos_lvt l=20n nfin=1 $ static complement, minimum
Nbp2 b2n b2 vdd vdd pmos_lvt l=20n nfin=1 $ static complement, minimum
Nbn2 b2n b2 vss vss nmos_lvt l=20n nfin=1 $ static complement, minimum
Nbp3 b3n b3 vdd vdd pmos_lvt l=20n nfin=1 $ static complement, minimum
Nbn3 b3n b3 vss vss nmos_lvt l=20n nfin=1 $ static complement, minimum
Nbp4 b4n b4 vdd vdd pmos_lvt l=20n nfin=1 $ static complement, minimum
Nbn4 b4n b4 vss vss nmos_lvt l=20n nfin=1 $ static complement, minimum
Nbp5 b5n b5 vdd vdd pmos_lvt l=20n nfin=1 $ static complement, minimum
Nbn5 b5n b5 vss vss nmos_lvt l=20n nfin=1 $ static complement, minimum
Rp0 b0 xp {139.2meg*rscale} $ 1 unit
Rp1 b1 xp {69.6meg*rscale} $ 2 units
Rp2 b2 xp {34.8meg*rscale} $ 4 units
Rp3 b3 xp {17.4meg*rscale} $ 8 units
Rp4 b4 xp {8.7meg*rscale} $ 16 units
Rp5 b5 xp {4.35meg*rscale} $ 32 units
Rn0 b0n xn {139.2meg*rscale} $ 1 unit
Rn1 b1n xn {69.6meg*rscale} $ 2 units
Rn2 b2n xn {34.8meg*rscale} $ 4 units
Rn3 b3n xn {17.4meg*rscale} $ 8 units
Rn4 b4n xn {8.7meg*rscale} $ 16 units
Rn5 b5n xn {4.35meg*rscale} $ 32 units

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
Cw_b0n b0n vss {0.15f*wire*cscale}
Cw_b1n b1n vss {0.15f*wire*cscale}
Cw_b2n b2n vss {0.15f*wire*cscale}
Cw_b3n b3n vss {0.15f*wire*cscale}
Cw_b4n b4n vss {0.15f*wire*cscale}
Cw_b5n b5n vss {0.15f*wire*cscale}
.ends
