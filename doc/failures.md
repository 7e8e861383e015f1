# Design failures

Each entry is a failure met while designing or simulating cavquad, with its cause and the fix. Entries marked
open are not fixed and are tracked in `signoff/pending` where they touch a row.

## Oscillator (vco, idac, outbuf)

- **No operating point with the band capacitors on.** The ring has several DC solutions (a metastable mid-rail
  point and a latched common-mode pattern), and Newton wandered between them. Fix: no bench takes an operating
  point of the ring. Benches start from rest with uic, and the codes change inside one transient.
- **Ambiguous start state.** One small kick device on p1 did not fix a unique static state. Fix: two kick
  devices (p1 and n2) under `settle` store exactly one edge in the ring, with matching dummies on n1 and p2.
- **Timestep too small at ff, -40 C.** ngspice named pbias, but the cause was the outbuf's dummy driver, whose
  output carried only 0.15 fF. Fix: a dummy load equal to the ck load.
- **DAC delivered 190 uA of 930 uA.** lvt PMOS switches had only vring (0.43 V) of gate drive. Fix: slvt
  switches sized with the bit weight.
- **Band step of 3.94% at ff.** band1 had 31 fins against two times 15 for band0. Fix: weights of 14, 28, 57,
  114 and 228 fins (largest step 3.61% at ff).
- **Feed filter too slow at power-up.** The 400k/2p filter needed 58 ns for the bias to pull its gate down.
  Fix: 2M/0.5p (159 kHz at tt), bypassed by `settle` during reset.
- **Open: drift over temperature.** The bias unit current is PTAT (7.6, 9.8 and 13.6 uA at -40, 25 and 125 C),
  and the ring follows it, so a band moves by 21 to 103% over the temperature range. The DAC span cannot hold
  3.6% plus that drift. A temperature-flat feed current is needed.
- **Open: Kf at ss is 0.84 GHz/V.** vring sits near 0.47 V, which leaves the l=40n feed and the gm mirror close
  to triode at 125 C and 0.665 V.

## Bias

- **Core mirror in triode at ss.** A unit PMOS diode and a unit NMOS diode need more than 0.665 V together.
  Fix: a weak-inversion core at 1/32 fin density, with unit-density output diodes.
- **Iu went as R^-1.4**, so Icp times Rp moved by 9% over rscale. Fix: the weak-inversion core gives R^-0.94.
- **Start-up switch never released.** It sensed ncore, which sits at only 0.2 V. Fix: it senses nbias.
- **Mismatch of 23% in Iu** (15 mV/sqrt(nfin), 40 seeds). Fix: eight times the core fins and K = 8, giving
  10.6% on the pbias side.
- **vcm fell 42 mV at ss** with the pump's idle current steered into it. Fix: a 2k/2k divider. The remaining
  21 mV at ss comes from the pump's source and sink imbalance (open, see below).

## Charge pump and PFD

- **Steering switches too small.** Four-fin slvt switches dropped 0.47 to 0.6 V at ss. Fix: 48-fin PMOS and
  32-fin NMOS switches.
- **Series enable switches took the PMOS headroom** (-9.2% up/down mismatch at ss). Fix: bits are enabled at
  the mirror gate.
- **Complementary drives crossed late**, so both steering switches were off for 5 to 11 ps. Fix: smaller
  pass gates.
- **Open: net charge at zero error at ss** is 3.6 to 5.3 ps equivalent against the 3 ps budget. The sink is
  5.8% stronger, the reset pulse is 95 ps wide, and dn leads up by 8 ps because the up and dn switch drivers
  see different loads.

## Divider and reference buffer

- **Prescaler divided by 1.5.** Charge sharing from the swallow stack disturbed a dynamic node. Fix: the device
  that changes once a period sits next to the dynamic node.
- **No operating point.** TSPC nodes float at DC. Fix: `.options rshunt=1e10` in every deck that holds the
  divider.
- **A 130 mV bump on div at each ck edge** after the retiming stage was widened. Fix: a small output stage and
  an inverter taper.

## Detectors and comparators

- **Hysteresis of 4.1 ps in the bang-bang detector.** A NAND SR latch loaded the regeneration nodes unequally.
  Fix: an inverter on each node, then a NOR latch (strongarm too).
- **Decision threshold 20 ps late.** A rising full-swing div overpowered the mid-rail side. Fix: the pair sees
  the inverted div through an inverter chain that tracks the sampling aperture.
- **Quadrature filters did not settle.** One-fin XOR gates had an on-resistance close to the 8k filter
  resistor. Fix: three-fin gates and a 16k/62.5 fF first stage.
- **Open: duty detector ripple** is 1.2 mV at tt and 4.6 mV at ff, 3.25 GHz, with two poles of about 1 ns.
- **Open: the bang-bang flip point moves 0.6 ps** with how long div was low, likely from an unprecharged tail.

## Duty corrector and delay line

- **A 10 uA DAC unit was far too coarse** for a resistor-feedback inverter. Fix: the switched units sum into a
  32-unit diode whose one-unit copy feeds the loop, so an LSB is Iu/32.
- **Duty step varied five times over corners.** Fix: a series 16k ahead of the coupling capacitor slows the
  edges and raises the loop gain.
- **6.5% offset at ss** from an averaging tap with its own rise and fall asymmetry. Fix: the tap is a replica
  of the ckn driver.
- **Ideal bank capacitors cannot reach the range at ss and ff together** (delay ratio 2.2). Fix: MOS-gate bank
  devices, which do not follow cscale.
- **Open: the delayed chain loses 2 to 3.5% of duty** at mid codes, which the duty trim cannot remove.
- **Open: theta folds back above code 48 at ss, 4.75 GHz.**

## Interpolator, phase buffer and serializer

- **Integrating ramp not linear.** Switching kicks moved the shared mirror gates. Fix: a local RC filter on
  the gates in each pi.
- **Integrating node centred at 0.36 of vdd.** Fix: slvt switches, P 8 fins against N 3 fins.
- **Coupling node settled in 10 ns**, too slow for trim decisions 8 ns apart. Fix: 250k with 4 fF.

## Logic

- **The Icarus link of d_cosim moves at most 32 bits a port.** Fix: outputs in two vectors, in one bracket
  of the instance (a third bracket is read as bidirectional).
- **d_cosim delays its outputs 1 ns by default.** Fix: `delay=5p`.
- **Start-up raised lol with 32 cycles a gear** in the logic bench's behavioural loop (1.5 ps rms at the
  detector): the 1/2 LSB gear overshoots and 32 cycles at 1/16 leave about 2 LSB. The bench writes a 64-cycle
  dwell, with which it locks without lol. Open for the architecture.
- **One band re-step takes 4.8 us**, past the 4.5 us time-out (open).
- **pi_i defaults ran the wrong way** against the interpolator's table. Fix: 0 for N = 13 and 14, 1 for 15
  and 16, 2 for 17 to 19.

## Closed-loop deck

- **No operating point of the whole IP**, for the ring's reasons above. The deck starts from rest with uic.
- **Kit buffers crawled while the supply ramped.** With a supply PWL from 0, eight kit BUFx2 cells took over
  a minute for 2 ns; with the supply on from the start they take under a second. Fix: the supply is on at
  t = 0, and reset holds `settle` high while the bias starts.
- **Initial conditions on the bias lines under uic collapsed pbias** within 1 ps, and ngspice then stopped
  after 28 points with exit code 0. Fix: no initial conditions in the loop deck, and every run checks that
  its table reaches the stop time.
- **ngspice stopped without a message at 1.6 ns** (exit code 0, no error line). Removing blocks one at a time
  showed the cause: the serializer's output node had only transistor drains on it. Fix: the bench loads dout
  with 4 fF, as the line driver's input would.
- **Interface buffers stopped the first time steps.** With the kit's extracted BUFx2 netlists on the logic's
  outputs, a run stopped at 10 ps with "timestep too small" at a buffer's inner node. Fix: the interface
  buffers are simulated from the kit's CDL netlist of the same cell, and the bridges rise in 20 ps.
- **Time step too small at 7.2 ns, while reset holds the ring.** The quadrature chain, AC-coupled at every
  stage, idles near mid-rail without a clock and wanders through its thresholds; with the serializer on its
  outputs, ngspice failed there at a 5 ps maximum step (a 2 ps step ran through, at 3.5 times the cost).
  Fix: reltol of 1e-4 in the loop deck, which ran through the 25 ns start at about twice the default cost.
- **uic charged capacitors to the supply from 0 V.** A node set by .ic next to a capacitor to vdd jumped by
  vdd at t = 0. Fix: the supply is listed in .ic wherever .ic is used.
