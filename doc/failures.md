# Design failures

Each entry is a failure met while designing or simulating cavquad, with its cause and the fix. Entries marked
open are not fixed and are tracked in `signoff/pending` where they touch a row.

## Oscillator (vco, idac, outbuf)

- **No operating point with the band capacitors on.** The free ring has several DC solutions (a metastable
  mid-rail point and a latched common-mode pattern), and Newton wandered between them. Fix: the operating
  point is taken with `settle` high, which holds the ring with one edge stored, so it has one DC state. The
  oscillator and loop benches start there and release `settle` in the transient.
- **Ring measured on an unsettled feed.** The first oscillator bench released `settle` at 12 ns from rest, with
  pfeed 3.9 mV (tt) and 17 mV (ss) above pbias, so its range, drift and Kf came from a ring drifting with the
  filter's 1.1 us time constant. Fix: every measuring run starts from the held operating point, and the bench
  fails when pfeed is more than 0.1 mV from its settled level in any measured window.
- **Feed kicked when the ring starts.** When `settle` falls, vring rises from its held level to its running
  level, and the feed device's gate-drain capacitance carries about 1.2% of that step to pfeed (0.4 to 1.4 mV).
  A half-scale DAC step adds about 0.18 mV. Fix: the oscillator bench presets vring at its running level and
  holds one DAC code a run.
- **Settled feed above pbias.** Gate leakage of the 510-fin feed device through the 2 M filter holds pfeed
  0.3 to 1.9 mV above pbias, which slows the ring 0.2 to 1.1%. A check of |pfeed - pbias| at 0.1 mV cannot
  pass on a settled feed, so the oscillator bench checks pfeed against its settled level and prints the
  leakage drop (`feed_leak_mv_*`). Open in the design: the band search runs while pfeed is still moving.
- **Band carries.** A band change that switches many capacitor units (15 to 16) needs 3 to 4 ring periods to
  settle, so a window that skipped one period read band 16 up to 0.2% fast. Fix: windows skip 1 to 4 periods
  by the capacitance switched, and a 0.05% check on the last two periods covers this.
- **The planted band-weight fault stopped the oscillator bench.** With band1 given band4's fins, the bands fall
  out of order, and the band search that the later figures need cannot be judged, so the bench exited with an
  error and signoff took no figure from it (a crash is no catch). Fix: a bank out of order ends the bench after
  its overlap figure (-122.6% at tt), with its reversal (32.8%) printed. A window that moved more than 0.05% is
  then noted rather than failed when it moved under a tenth of the reversal (0.054% here).
- **Numerical drift of pfeed.** With trap at a 2 ps step, pfeed drifts about -0.7 uV/ns in a running ring. The
  drift shrinks with the step, so it comes from the simulator, not the circuit. It is harmless over tens of
  nanoseconds but would move a ring about 0.4% over a microsecond.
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
  and the ring follows it. Measured on a settled feed, a band at the DAC's centre moves 12 to 21% from -40 to
  125 C, against a DAC span of 13 to 15%, so the tracking room is -8.3% (ss) to -15.6% (ff). The same drift
  puts the slowest band at 3.265 GHz (tt) and 3.389 GHz (ff) at 125 C, above the 3.25 GHz of range_low. A
  temperature-flat feed current is needed.
- **Open: Kf at ss is 0.65 GHz/V against a supply pushing of 4.0 GHz/V.** vring sits near 0.47 V, which leaves
  the l=40n feed and the gm mirror close to triode at 125 C and 0.665 V, and pbias follows the supply.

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
- **The divider bench changed N where the counter samples it.** Its windows assumed the counter loads N two
  counts after div rises, but for N = 13 to 15 div rises one cycle after the load. With N changed on whole
  cycles, the left-out period cleared the start of counting by about 3 ps at 7 GHz, and a change right after a
  div edge made N = 14 count 12. Fix: N changes as ck falls, half a cycle from any load.
- **Divider bench at 50 steps a cycle stops at ff.** At 3 GHz a 6.7 ps step stopped ngspice at 2.63 ns with a
  time step too small at ck. Fix: the step stays at 4 ps at 3 GHz.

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
- **Acquisition stalled 3 to 7% off.** In the logic bench's loop with a three-state PFD at the slow corner's
  gain (alpha = 0.055), a warm start 7% off geared down into the 1/256 LSB gear within 30 cycles and stayed
  there: the pump slipped, so the decisions never ran one-sided, and a missed count was flagged only once
  locked. Nothing was flagged before the 4.5 us time-out. Fix: before lock, a missed count or the armed
  one-sided rule sets lol and starts a frequency step (state 10), which counts with the pump off and moves the
  accumulator 128 codes a count of error, then takes the unused band re-step, then flags cal_fail. The pump
  is off there because inside its hold range the count reads exact, and beyond half a period of static phase
  error the decisions take the wrong sign.
- **The reference watchdog fired with the ring near half its target.** A beat that toggled every reference
  cycle read as a steady level when div_ck ran near fref/2. Fix: the beat toggles every four reference cycles
  and the watchdog waits 32 div_ck cycles, which holds from fref/4 to over 3 fref.
- **Open: no lock from 7% off at the slow corner's gain.** The frequency step brings the ring within 0.6% of
  its target, but the gear-down, sized for alpha = 0.13, does not settle at alpha = 0.055, and the sequence
  ends flagged.
- **pi_i defaults ran the wrong way** against the interpolator's table. Fix: 0 for N = 13 and 14, 1 for 15
  and 16, 2 for 17 to 19.
- **dcc left the logic in two's complement**, while the duty corrector's DAC takes offset binary (32 gives
  zero current), so reset and every warm loop run drove the corrector to its negative end. Fix: dcc is offset
  binary from the calibration to the pin and in the register.
- **A duty or delay search under its override ran to an end** (the comparator saw the written code) and set
  cal_fail. Fix: a calibration started under an override skips that search. A duty search that ends at 0 or 63
  in either chop state now sets cal_fail too, where only the mean was judged before.

## Closed-loop deck

The entries below up to the time-step failure at 7.2 ns were met on the first whole-IP deck, which started
from rest and ran 40 cycles on transistors. Its tt run stopped at 126.8 ns, and the loop bench now takes the
specification's two-run form.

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

## Settling run

- **The logic was clocked twice a reference cycle.** The bridges into the logic had in_low 0.4 vdd and
  in_high 0.6 vdd, so every edge passed through the unknown level, and a posedge fires on 0 to x and again on
  x to 1. Each gear lasted 8 reference cycles instead of 15. The first whole-IP deck had the same bridges.
  Fix: one threshold at vdd/2.
- **Time step too small at the PFD's reset.** With the behavioural ring, the settling deck stopped with "cause
  unrecorded" at 1 to 50 ns, always as the kit flip-flops of the PFD were resetting or clocking. Trap at a 5 or
  10 ps step, a plain view of the flip-flops, KLU and a longer Newton limit all stopped at the same points; gear
  with reltol 1e-4 ran further. Fix: gear, reltol 1e-4 and chgtol 1e-16 at a 10 ps step, which ran every
  corner to its end.
- **d_cosim output delay.** At 5 ps, under a 5 to 10 ps analog step, d_cosim truncates steps to place its
  outputs. Fix: 30 ps, near the logic's own clock-to-output delay with its buffers.
- **No operating point with the divider.** With `settle` holding the ring, ck sits at mid-rail and the TSPC
  nodes have no DC solution. Fix: the free runs hold the divider's inner nodes at 0 through `.ic` during the
  operating point and release them in the transient.
- **A ring pinned by a source runs differently from one on its own feed.** The fit from a ring with vring held
  by an ideal source put the model's code for 4 GHz 0.17% (tt) to 0.27% (ff) off the free-running PLL, because
  the real vring carries its own ripple. Fix: the model's curves take their shape from the pinned ring and pass
  through the free-running preset point, where the DAC's current is taken from an operating point at the
  measured vring.
- **Quadratic through three running points.** A fit of the load through three running points 4 mV apart gave
  a curvature ten times the pinned one and a second, false operating point near vring = 0, where the deck
  started. Fix: shapes from the pinned ring over +-20 mV, straight lines beyond +-25 mV.
- **The pump's idle current moves vcm.** An enabled bank steers into vcm while idle, and the source and sink
  imbalance moves vcm by -1.6 mV (tt), -10 mV (ss) and +1.2 mV (ff). The gm cell sees vfine against ground, so
  the settled code with the pump on lies 9 (tt) to 30 (ss) codes from the preset taken with the pump idle, and
  the ss run started 30 codes off instead of 8. Fix in the bench: the settled code adds the shift times the gm
  cell's gain over the DAC's step, from operating points. Open in the design: vcm taken from the bias and a
  differential gm cell would remove the shift.
- **Quadrature pair of the divided phase.** Integrating cos and sin of the divided phase made its error depend
  on the step. Fix: the model integrates the phase in cycles, whose rate changes slowly, and takes the div
  waveform from its sine and cosine.

## Quadrature generator lane

- **The lane's operating point did not converge.** The self-biased interpolator outputs and the phase buffers
  sit at mid-rail with high gain at DC, and the MOS-gate delay banks (drain and source on one node) left
  singular internal nodes when switched on. Fix (bench): the operating point is taken with every code low and
  the interpolator outputs held by `.ic`, and the codes step in at 50 to 100 ps. With mismatch (seed 2) the
  duty corrector copies failed the same way, so the duty corrector's outputs are held as well.
- **Time step too small on the code and clock nodes** with a 4 or 5 ps step limit (trap and gear alike), at
  dcc0 and at ck behind 100 ohm. Fix: a 2 ps limit on the lane and a 1 kohm clock source. The detector decks
  run with 5 ps, which gave the same decisions as 2 ps in the one deck compared.
- **The interpolators restore the duty, so the duty trim cannot move what its detector sees.** Each pi's
  AC-coupled self-biased inverter centres its output at about 50%. In tt probe runs at 50% input duty the
  interpolator input moved +0.19% per dcc LSB while the duty that the detector compares (ck0 against ck180)
  moved -0.012% per LSB, with the opposite sign. The qgen bench shows it as model_duty_error_pct. A
  calibration on transistors would drive dcc to an end. Open in the architecture.
- **The quadrature error comes from the diametric spacings, which no detector sees.** At tt the 180 to 270
  spacing error was 1.3, 2.3 and 3.3 degrees at dcc 16, 32 and 48, and the diametric pairs balance near
  dcc 16, where ck1p is at 46% and ck2p at 44%. The delayed chain still loses 2 to 3% of duty against the
  reference chain, which the stage-1 interpolators turn into this error. Open.
- **The interpolator chain rings for about 8 ns** after a start or a code step, so each lane run lasts 12 ns
  and a qgen point costs about 6.5 CPU-minutes at tt against the 3 planned. Open.
- **A mismatch draw written into a subcircuit is shared by all its instances** (eight pi, two comparators).
  Fix (bench): one copy of its cell for every instance of the lane before the draw.
- **The delay line stops at dly 63 at ss and 4.75 GHz** (N = 19): the delayed chain with every bank on no
  longer toggles, and ck2p stays near vdd, so the qgen bench has no θ at code 63 and fails there. It extends
  the fold-back listed under the duty corrector and delay line. Open.
