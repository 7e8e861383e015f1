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
| lane | the interpolator's charging current over its ramp (two stages), its self-biased inverter above the bias loop's corner, and phbuf against a 20 ps edge | charging state, trip points |

Each density is split into W + K/f. Through the ISF s (rad/C), a node contributes
S_phi(f) = [mean(s^2 W) + mean(s sqrt K)^2 / f] / (2 pi f)^2, the white part through the ISF's rms and
the flicker part through its dc value (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators"), with the bias points' densities taking the noise's cyclostationary shape. Current into vring
becomes frequency noise through the measured Hz/A.

**Loop.** Per reference cycle the proportional path removes alpha = Kf Icp Rp / fout of the error and the
integral path adds beta = dfi Kbb Tref / fout to its frequency, with Kbb = sqrt(2/pi)/sigma and dfi a 1/256 LSB
step. Kf comes from the gm cell's transconductance (AC) and the Hz/A, Icp from operating points at each N, and
the LSB from the DAC's current at codes 0 and 1024. The oscillator's sources are high-passed by 1/(1+L), the
reference's low-passed by L/(1+L), and the pump's pass through the proportional path alone. The jitter at the
bang-bang detector is the error (oscillator less reference, over 1+L) integrated to fref/2, and because beta
depends on it, sigma is iterated to a fixed point. The ring's fractional-frequency noise measured at band 16 is
taken for every N. The random jitter is the output's timing density plus the lane's, integrated from 10 kHz to
125 MHz, at the worst of N = 13, 16 and 19.

Not included: the PFD, divider and StrongARM noise, and the outbuf's own additive jitter.

## Result at ss

Run: the CI run of commit 810877a (`signoff run`, ss, 0.665 V, 125 C), schematic, cpu_s 238. The ring feed's
filter is 400 kOhm with 3.2 pF.

| Figure | N = 13 | N = 16 | N = 19 |
|---|---|---|---|
| rj_ps (specification 4.0) | 3.64 | 3.20 | 2.88 |
| sigma at the detector (ps) | 3.61 | 3.16 | 2.84 |
| sigma above the loop bandwidth (ps) | 1.81 | 1.65 | 1.53 |
| alpha | 0.101 | 0.124 | 0.145 |
| beta at the fixed point | 3.2e-4 | 3.7e-4 | 4.1e-4 |

| Kick run | ss |
|---|---|
| ring at band 16, code 1024 | 3.786 GHz |
| ISF dc, rms | 3.48e12, 6.65e12 rad/C |
| fit residual | 8.1% of the rms |
| 2 fC kicks against twice the 1 fC fit | 1.05 |
| each node's kicks about the common ISF | 5.6 to 14.7% of its rms (p3 and ckp highest) |
| current into vring | 1.035 MHz/uA |
| Kf, DAC LSB | 1.48 GHz/V, 0.343 uA (355 kHz) |

Shares of the variance at N = 13: feed and its filter 45.6%, DAC 29.5%, bias 10.3%, ring 9.4%, lane 2.7%,
gm cell 1.6%, pump 0.9%, reference under 0.1%. The phase noise by source at N = 16 is in
`doc/plots/phase_noise_ss.png` (`tools/plot_noise.py`, from that run's `phase_noise.txt`).

The estimate meets the specification's 4.0 ps with 0.36 ps to spare, and misses the 3.5 ps stretch row. The
feed's filter still leads. Its resistor's thermal noise reaches the ring through the feed mirror's gm below
the filter's pole (86 kHz at ss), where only the proportional path acts and the bang-bang path's gain is low.

The model takes `sigma_detector_ps` (the least over N, 2.84 ps at ss) as its detector jitter, through
`model/detector_jitter.txt`, since a smaller sigma gives the higher bang-bang gain. Most of that sigma is slow
wander below the loop bandwidth, while the model draws its jitter afresh every cycle.

## Other corners

The bench runs at every corner under `signoff run` for the stretch row, and the random jitter row is judged at
ss only. From the same CI run, schematic, worst N = 13:

| Corner | ring (GHz) | rj_ps | sigma, least over N (ps) | feed share | cpu_s |
|---|---|---|---|---|---|
| tt | 4.013 | 5.42 | 3.96 | 72% | 236 |
| ff | 3.980 | 8.25 | 5.83 | 86% | 188 |

At tt and ff the filter's R and C carry a smaller spread than at ss (1.0 and 0.8 against 1.2), so its pole
sits higher and more of its noise falls where the loop cannot follow it.

## Filter choices

The first budget ran on a 2 MOhm, 0.5 pF filter and gave 8.94 ps at ss, 92% of it from the filter's resistor.
The same ISF and kick run, with the noise decks rerun on copies of the ring cell, gave at ss, worst N:

| Filter or step | rj_ps | sigma, least over N (ps) | feed share |
|---|---|---|---|
| 2 MOhm, 0.5 pF | 8.94 | 6.34 | 92% |
| same, tracking step 1/64 LSB instead of 1/256 | 6.25 | 4.51 | 87% |
| 0.5 MOhm, 2 pF | 4.64 | 3.41 | 73% |
| 2 MOhm, 2 pF | 3.26 | 2.53 | 56% |
| 2 MOhm, 5 pF | 2.37 | 1.93 | 19% |

The filter in the cell, 400 kOhm with 3.2 pF, was chosen for the gate leakage's offset and the feed's settling
after `settle` falls (see `doc/failures.md`, Ring feed and fine path). A 1/512 LSB tracking step raised the
estimate to 4.06 ps at ss, as the weaker integral path follows less of the feed's noise.
