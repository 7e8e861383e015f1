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

Run: `signoff sim signoff/cavquad.toml noise --corner ss` (ss, 0.665 V, 125 C), schematic, cpu_s 175.

| Figure | N = 13 | N = 16 | N = 19 |
|---|---|---|---|
| rj_ps (specification 4.0) | 8.94 | 7.41 | 6.35 |
| sigma at the detector (ps) | 8.94 | 7.40 | 6.34 |
| sigma above the loop bandwidth (ps) | 1.63 | 1.46 | 1.33 |
| alpha | 0.094 | 0.115 | 0.136 |
| beta at the fixed point | 8.7e-5 | 1.05e-4 | 1.22e-4 |

| Kick run | ss |
|---|---|
| ring at band 16, code 1024 | 3.885 GHz |
| ISF dc, rms | 3.41e12, 6.55e12 rad/C |
| fit residual, between nodes | 8.4% of the rms |
| 2 fC kicks against twice the 1 fC fit | 1.04 |
| each node's kicks about the common ISF | 5.4 to 13.6% of its rms (p3 and ckp highest) |
| current into vring | 1.006 MHz/uA |
| Kf, DAC LSB | 1.41 GHz/V, 0.241 uA (242 kHz) |

Shares of the variance at N = 13: feed and its filter 92.3%, bias 2.9%, DAC 2.4%, ring 1.6%, lane 0.4%, gm
cell 0.3%, pump 0.1%, reference under 0.01%. The phase noise by source at N = 16 is in
`doc/plots/phase_noise_ss.png` (`tools/plot_noise.py`, from that run's `phase_noise.txt`).

The estimate misses the specification's 4.0 ps. The feed filter's resistor dominates: its thermal noise
(2 M at ss, 2.3 nA/sqrt(Hz) into vring below the filter's pole near 100 kHz) reaches the ring through the feed
mirror's gm, and the loop removes little of it near 50 kHz, where the proportional path alone acts and the
bang-bang path's gain is low because sigma is large. The free-running ring is 30 dB below that feed noise at
100 kHz. The DAC's LSB here (242 kHz at band 16) is about six times the 40.7 kHz that the model bench's fit
printed at ss in the last CI run.

The model's detector jitter should take `sigma_detector_ps_nN` at each N, or `sigma_detector_ps` (the least over
N, 6.34 ps at ss) where one value serves every N, since a smaller sigma gives the higher bang-bang gain. Most
of that sigma is slow wander below the loop bandwidth, so a model that draws sigma afresh every cycle should
be read with that in mind.

## Other corners

The bench runs at every corner under `signoff run`, and the random jitter row is judged at ss only. By hand
(`python3 benches/noise.py --corner tt` and `--corner ff`), schematic, worst N = 13:

| Corner | ring (GHz) | rj_ps | sigma, least over N (ps) | feed share | cpu_s |
|---|---|---|---|---|---|
| tt | 4.132 | 14.41 | 10.04 | 96% | 173 |
| ff | 4.104 | 21.52 | 14.94 | 98% | 486 |

The feed's filter resistor dominates at every corner. At tt and ff the filter's R and C carry a smaller spread
than at ss (1.0 and 0.8 against 1.2), so its pole sits higher and more of its noise falls where the loop
cannot follow it.

## What would bring it under 4 ps

The same ISF and kick run, with the noise decks rerun on a copy of the ring cell (analysis only, nothing
changed in `cells/`), gives at ss, worst N:

| Change | rj_ps | sigma, least over N (ps) | feed share |
|---|---|---|---|
| none | 8.94 | 6.34 | 92% |
| tracking step 1/64 LSB instead of 1/256 | 6.25 | 4.51 | 87% |
| Rfilter 0.5 M, Cfilter 2 pF (same time constant) | 4.64 | 3.41 | 73% |
| Cfilter 2 pF | 3.26 | 2.53 | 56% |
| Cfilter 5 pF | 2.37 | 1.93 | 19% |

Lowering the filter's pole is what helps, since the loop cannot follow the noise between 10 kHz and the pole.
A larger Cfilter also lengthens the feed's settling after `settle` falls, which the bias wait and the band
search must then allow for.
