# Noise budget

The random jitter row is judged on an estimate, not on a simulation of random jitter: ngspice has no periodic
noise analysis and its devices are silent in a transient. `benches/noise.py` combines the ring's impulse
sensitivity function (ISF), taken from one noiseless transient, with `.noise` of every source at its own bias
points, and passes the result through a linear model of the loop. Every figure below is from the schematic.

## Method

**ISF.** The bench runs the oscillator bench's circuit (vco with its idac, bias and outbuf) at band 16 and DAC
code 1024, released from the held operating point after the bias. A 3 ns run first finds the period and each
node's rising edge. The kick run then places 20 charge kicks of 1 fC (triangles 2 ps wide) on the ring's eight
nodes in turn, at phases stratified over the period, seven periods apart, and 6 kicks of 2 fC between them to
check linearity. Each kick's phase shift is the step in a fit through four output edges before it and four
after it (the first two after it are left out while the amplitude recovers), with a slow drift term. The ISF
in rad/C is fitted as a Fourier series of order 4 to the small kicks, with the phase taken from each node's own
rising edge, so one curve serves all eight nodes by symmetry. Three or four kicks a node cannot fix a curve
of their own, so each node's rms departure from the common curve is printed as a check (`isf_residual_pct_*`). The same run ends with a 20 uA step into vring,
which gives the ring's frequency per unit of current into vring.

**Sources.** `.noise` runs on the sparse solver (KLU breaks it). A node under study is held by a noiseless source
through a sense source, and a CCVS turns the sense current into the output, so each output is the
short-circuit current noise into that node.

| Group | Referred to | Bias points |
|---|---|---|
| ring devices | each ring node, per device by the node its channel enters | 12 points over one quiet period, every node |
| feed and its filter (Nfeed, Rfilter, Nsettle, decap), DAC, gm cell, bias, Rp through vfine | current into vring | the cycle's mean, as vring ripples 9 mV |
| pump and its bias, both halves on for the PFD's reset pulse | current into vfine, gated by 92 ps a cycle (the model bench's reset pulse at ss) | N = 13, 16 and 19 |
| reference | stated floor of -150 dBc/Hz at 250 MHz, plus refbuf's input noise against a 40 ps input edge | trip point |
| lane: each interpolator's loads, pairs and tails, and each pibuf and phbuf slicer | the interpolator's differential output, and the slicer's yp − yn | the output's crossing in a transient of both stages at each N, and the slicers' self-biased point |

Each density is split into W + K/f. Through the ISF s (rad/C), a node contributes
S_phi(f) = [mean(s^2 W) + mean(s sqrt K)^2 / f] / (2 pi f)^2, the white part through the ISF's rms and
the flicker part through its dc value (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators"), with the bias points' densities taking the noise's cyclostationary shape. Current into vring
becomes frequency noise through the measured Hz/A.

**Lane.** Each output phase passes two interpolator stages, one pibuf and one phbuf, so the lane adds four
independent timing errors to every edge. A transient at each N gives the slopes. It copies qgen from the delay
line's outputs on (xpi1a to xbuf2b with qgen's names and wire loads), fed four ideal phases 90 degrees apart
at N times 250 MHz with 12 ps edges (the delay line's own take 9 to 10 ps from 10 to 90%, about 12 ps end to
end, at tt and dly 24 in a qgen_hold run by hand), pi_i at its default for N and the balance code at 32. The
bench reads the last rising crossing of each stage's output (l1a − l1c and l2a − l2c) after sixteen periods,
and refuses a slope that still moved more than 1% over the last period.

The crossing is not where both pairs are half-steered. The output crosses a few picoseconds after the later
input does, so the earlier input's pair is fully steered and the later one's partly (at tt and N = 16, stage 1
saw 0.54 and 0.16 V on that pair in a run by hand). The noise deck holds each pi's inputs at the levels read
at the crossing, with its own buffer as the load, and takes two noise runs a stage: the pi's output and the
buffer's slicer outputs (yp − yn), each split by device. An interpolator's error is its own devices' noise at
its output over the output's slope. A buffer's error is its own devices' noise at yp − yn over the slope
there, which is the same as its input-referred noise over the interpolator's slope when the noise is referred
to the input through slope_y / slope_in, the gain that the edge itself sees. The small-signal gain is no
substitute, because the self-bias loop and the slicer's pole make it a band-pass that peaks near 3.5 GHz (28
against an edge gain of 9.4 at tt and N = 16, in a run by hand).

The slicer need not cross after its input. Its AC coupling and self-bias lead the phase, and at ff and N = 13
both slicers cross about 31 ps ahead of their pi's zero crossing (`lane_*_delay_ps_*`). Each output crossing
is therefore paired with the slicer's nearest crossing of the right sense within a quarter period. Where the
slicer leads, the pi's slope at its zero crossing is not the slope at the decision, so the bench also prints
each pi's noise carried to the slicer over the slicer's slope (`lane_pi*_at_slicer_sigma_fs_*`) as a check on
the interpolators' figure.

Each voltage density is split into K/f, fitted below 10 MHz, and the rest, which is integrated over the sweep
(1 kHz to 1 THz, where it must have fallen under 1% of its peak). Over the squared slope, the rest gives the
per-edge variance and K the flicker. The lane's timing density is 2 sigma^2 / fout, summed over the four
stages, plus their flicker over f. Counting every stage at full weight is conservative. Stage 2 takes its edge
from two first-stage paths at weights w and 1 − w, so their errors add with w^2 + (1 − w)^2, which is at most
one. The interpolators' low-frequency noise is counted too, though the next buffer's AC coupling and self-bias
take it away.

**Loop.** Per reference cycle the proportional path removes alpha = Kf Icp Rp / fout of the error and the
integral path adds beta = dfi Kbb Tref / fout to its frequency, with Kbb = sqrt(2/pi)/sigma and dfi a 1/256 LSB
step. Kf comes from the gm cell's transconductance (AC) and the Hz/A, Icp from operating points at each N, and
the LSB from the DAC's current at codes 0 and 1024. The oscillator's sources are high-passed by 1/(1+L), the
reference's low-passed by L/(1+L), and the pump's pass through the proportional path alone. The jitter at the
bang-bang detector is the error (oscillator less reference, over 1+L) integrated to fref/2, and because beta
depends on it, sigma is iterated to a fixed point. The ring's fractional-frequency noise measured at band 16 is
taken for every N. The random jitter is the output's timing density plus the lane's, integrated from 10 kHz to
125 MHz, at the worst of N = 13, 16 and 19.

Not included: the PFD, divider and StrongARM noise, the outbuf's own additive jitter, the lane's duty corrector
and delay line, and the inverters after each buffer's slicer.

## Result

Runs: the noise bench inside `signoff run` in the CI run of commit f0cd9c1, one a corner, schematic. The ring
feed's filter is 200 kOhm with 28 pF (28 kHz at tt, 20 kHz at ss, 44 kHz at ff), the bias's feed leg runs at
four times its former current, and the DAC is the segmented one (7 unary elements over 8 binary bits,
source-degenerated).

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, worst N = 13 (specification 4.0) | 2.01 | 1.84 | 2.25 |
| rj_ps at N = 16 and 19 | 1.88, 1.75 | 1.71, 1.59 | 2.07, 1.90 |
| sigma at the detector, N = 13 (ps) | 1.89 | 1.77 | 2.16 |
| sigma, least over N (ps) | 1.62 | 1.51 | 1.80 |
| sigma above the loop bandwidth, N = 13 (ps) | 1.24 | 1.23 | 1.21 |
| alpha, N = 13 | 0.128 | 0.102 | 0.130 |
| beta at the fixed point, N = 13 | 7.3e-4 | 6.7e-4 | 6.8e-4 |
| cpu_s | 210 | 225 | 209 |

| Kick run | tt | ss | ff |
|---|---|---|---|
| ring at band 16, code 1024 (GHz) | 4.003 | 3.774 | 3.979 |
| ISF dc, rms (1e12 rad/C) | 4.09, 6.55 | 3.64, 6.77 | 3.78, 5.67 |
| fit residual, % of the rms | 9.9 | 6.5 | 8.5 |
| 2 fC kicks against twice the 1 fC fit | 0.92 | 1.02 | 1.06 |
| each node's kicks about the common ISF, % of its rms | 3.8 to 14.4 (p2) | 2.2 to 13.0 (p3) | 3.9 to 11.4 (ckp) |
| current into vring (MHz/uA) | 1.199 | 1.035 | 1.102 |
| Kf (GHz/V), DAC LSB | 2.53, 0.369 uA (443 kHz) | 1.48, 0.348 uA (360 kHz) | 3.11, 0.427 uA (470 kHz) |

Shares of the variance at N = 13, in %:

| Source | tt | ss | ff |
|---|---|---|---|
| bias | 28.9 | 25.8 | 23.2 |
| ring | 24.1 | 38.2 | 16.7 |
| feed and its filter | 18.7 | 11.6 | 38.8 |
| lane | 14.1 | 10.5 | 9.9 |
| gm cell | 5.8 | 6.1 | 4.3 |
| pump | 4.5 | 3.5 | 4.0 |
| DAC | 3.6 | 4.0 | 2.9 |
| reference | 0.18 | 0.17 | 0.14 |

The estimate meets the specification's 4.0 ps at every corner, and the 3.5 ps stretch row too. With the
segmented DAC, whose sinks are source-degenerated, the DAC's share fell from about half of the variance (41.7
to 54.4% on the binary DAC, `signoff sim` runs at commit 31f7787: 2.80 / 2.67 / 2.99 ps) to 3 to 4%, and the
bias, the ring and the feed now lead. The filter's share is largest at ff, whose R and C spread of 0.8 puts
the pole highest. The phase noise by source at ss and N = 16 is in `doc/plots/phase_noise_ss.png`
(`tools/plot_noise.py`, from the ss run's `phase_noise.txt`).

The model takes `sigma_detector_ps` (the least over N) as its detector jitter through
`model/detector_jitter.txt`, since a smaller sigma gives the higher bang-bang gain. Most of that sigma is slow
wander below the loop bandwidth, while the model draws its jitter afresh every cycle.

## Current lane

The tables above are from the former lane, whose interpolators integrated a current on a node with a
self-biased inverter. The current lane (current-mode interpolators and AC-coupled pibuf and phbuf) was run
with the noise bench by hand at each corner (`benches/noise.py --corner C --dir build/noise_C`, commit
5681b03, schematic). The other sources read as in the CI run above (sigma at the detector 1.62, 1.51 and 1.80
ps, least over N), and the worst N is still 13. Per-edge figures are for one output phase's path at N = 13.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, worst N = 13 | 1.86 | 1.75 | 2.14 |
| rj_ps, former lane (CI run of commit f0cd9c1) | 2.01 | 1.84 | 2.25 |
| rj_ps at N = 16 and 19 | 1.72, 1.59 | 1.61, 1.48 | 1.95, 1.77 |
| lane's share of the variance (%) | 0.43 | 1.52 | 0.27 |
| lane's jitter, 10 kHz to 125 MHz (fs) | 122 | 216 | 111 |
| per-edge sigma of the path (fs) | 441 | 779 | 400 |
| pi1, pibuf, pi2, phbuf (fs) | 142, 301, 102, 271 | 117, 530, 146, 540 | 120, 262, 66, 269 |
| pi1 and pi2 carried to the slicer (fs) | 191, 169 | 301, 313 | 182, 174 |
| pi1 and pi2 slopes at the crossing (mV/ps) | 5.24, 7.21 | 6.37, 5.21 | 6.31, 10.8 |
| pibuf and phbuf edge gains | 10.8, 8.7 | 6.8, 8.2 | 8.3, 4.7 |
| slicer crossing after the pi's (ps) | 6.0, 6.0 | 13.6, 13.8 | −30.8, −31.8 |
| pi noise from loads, tails, pairs, both stages (%) | 79, 17, 4 | 80, 16, 4 | 75, 15, 10 |

The lane's share fell from 10 to 14% to under 2%, and the estimate meets the specification at every corner
with more margin than before. Of the path's own variance, 84 to 94% is the two slicers'. In each slicer about
three quarters of the noise at yp − yn is the first inverters' channel noise, about 15% the 100k feedback
resistors' and about 10% the cross pair's (from the same runs' device lists). Of each interpolator's noise,
the 1.5k load resistors give three quarters. Taking the interpolators' noise as carried to the slicer instead,
1.3 to 2.7 times the figure at their own outputs, would give 0.51, 1.89 and 0.34% of the variance and change
rj_ps by under 0.01 ps.

## Filter choices

The first budget ran on a 2 MOhm, 0.5 pF filter and gave 8.94 ps at ss, 92% of it from the filter's resistor.
Below the filter's pole the resistor's noise reaches the ring through the feed mirror's gm, and only the
proportional path acts there. The same ISF and kick run, with the noise decks rerun on copies of the ring
cell, gave at ss, worst N:

| Filter or step | rj_ps | sigma, least over N (ps) | feed share |
|---|---|---|---|
| 2 MOhm, 0.5 pF | 8.94 | 6.34 | 92% |
| same, tracking step 1/64 LSB instead of 1/256 | 6.25 | 4.51 | 87% |
| 0.5 MOhm, 2 pF | 4.64 | 3.41 | 73% |
| 2 MOhm, 2 pF | 3.26 | 2.53 | 56% |
| 2 MOhm, 5 pF | 2.37 | 1.93 | 19% |

A 1/512 LSB tracking step raised the estimate to 4.06 ps at ss, as the weaker integral path follows less of
the feed's noise. The later filters, each from the noise bench at a corner, schematic:

| Filter | tt | ss | ff | Run |
|---|---|---|---|---|
| 400 kOhm, 3.2 pF | 5.42 ps, feed 72% | 3.64 ps, feed 46% | 8.25 ps, feed 86% | CI run of commit 8757ab5 |
| 400 kOhm, 14 pF | 2.92 ps, feed 18% | not run | 3.38 ps, feed 41% | by hand, 10-fin settle switch and the former feed leg |
| 200 kOhm, 28 pF | 2.80 ps, feed 11% | 2.67 ps, feed 6% | 2.99 ps, feed 25% | `signoff sim`, commit 31f7787, binary DAC |
| 200 kOhm, 28 pF | 2.01 ps, feed 19% | 1.84 ps, feed 12% | 2.25 ps, feed 39% | CI run of commit f0cd9c1, segmented DAC |

The 400k/3.2p filter met ss only through its spread. 14 pF at 400k met every corner in the estimate, but
the gate leakage of the feed device settles across the resistor with the filter's time constant after
release, and at 8 us that drift kept the model from holding lock at ss. Halving R and doubling C keeps the
pole and halves the drift, and its lower resistance also lowers the noise. The filter's settling in the
bias wait is described in `doc/failures.md` (Ring feed and fine path).
