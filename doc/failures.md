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
  leakage drop (`feed_leak_mv_*`). The offset's settling after release held back lock (see Ring feed and
  fine path), and the filter is now 200k/28p, which leaves a tenth of it (0.02 to 0.19 mV).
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
  Fix: 2M/0.5p (159 kHz at tt), bypassed by `settle` during reset. The filter is now 200k/28p, which the
  bias settles through the bypass within the 192 ns bias wait at every corner (see Ring feed and fine path).
- **Open: drift over temperature.** The bias unit current is PTAT (7.6, 9.8 and 13.6 uA at -40, 25 and 125 C),
  and the ring follows it. Measured on a settled feed, a band at the DAC's centre moves 12 to 21% from -40 to
  125 C, against a DAC span of 13 to 15%, so the tracking room is -8.3% (ss) to -15.6% (ff). The same drift
  puts the slowest band at 3.265 GHz (tt) and 3.389 GHz (ff) at 125 C, above the 3.25 GHz of range_low. A
  temperature-flat feed current is needed. The compensated feed and what it leaves are under Ring feed and
  fine path.
- **Open: Kf at ss is 0.65 GHz/V against a supply pushing of 4.0 GHz/V.** vring sits near 0.47 V, which leaves
  the l=40n feed and the gm mirror close to triode at 125 C and 0.665 V, and pbias follows the supply. The
  differential gm cell and the feed's supply pushing are under Ring feed and fine path.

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
- **Duty detector ripple** was 1.2 mV at tt and 4.6 mV at ff, 3.25 GHz, with two poles of about 1 ns. Fix: a
  third pole (under the quadrature generator lane).
- **Open: the bang-bang flip point moves 0.6 ps** with how long div was low, likely from an unprecharged tail.

## Pump and detector balance

The balance bench (`benches/balance.py`) puts refbuf, PFD, pump, detector and bias on transistors as the top
connects them, drives div through the divider's own output drivers and sweeps the skew (div less ref at the
detectors' inputs, positive when div lags). It finds the skew where the pump's net charge a reference cycle
into vfine (held at vcm) crosses zero and the skew where the detector's decision flips. Figures below are
schematic runs of `python3 benches/balance.py --corner C` unless named otherwise.

- **Open: the pump decides 6.5 ps off the detector at ss.** On commit a020def (signoff sim) the pump's zero
  lay at -2.92 / +6.41 / -4.82 ps and the detector flipped at -1.18 / -0.13 / -0.93 ps (tt / ss / ff), so
  the balance was 1.74 / 6.55 / 3.90 ps. Two causes add at ss. The up drivers are slower than the dn drivers,
  because up and upb carry 48-fin PMOS switch gates against 32-fin NMOS gates on dn and dnb, and yu sees the
  up load through the pass gate: at zero skew up turned on 9.5 ps after dn and off 4.4 ps after it, so its
  pulse was 4.7 ps narrower. The sink is also 9.7% stronger than the source at vfine = vcm at ss (173.5
  against 156.7 uA at code 16, -1.2% at tt, +2.2% at ff), because vcm sits at 0.360 V on a 0.665 V supply
  and the source bank is left about 0.25 V. The three attempts below changed only the PFD's up driver.
  - Attempt 1, up driver sized 1.5 times the dn driver for its load (Nu1 3 fins, Nu2 5, pass gate 3): 1.58 /
    4.64 / 4.29 ps at ss / tt / ff (zero -1.72 / -5.89 / -5.79 ps). Up now turned on 11.7 ps before dn at ss
    and 8.2 ps at tt, so the stage overshot.
  - Attempt 2, attempt 1 with the dn driver's first pull-down (Nd1na) at 1 fin, so that dn ends later: the
    pump's charge stayed negative over the whole sweep at tt and ss (zero beyond +16 ps at tt), so the bench
    failed; withdrawn.
  - Attempt 3, attempt 1 with the up driver's first pull-down (Nu1n) at 4 fins, so that up ends earlier:
    3.00 / 1.25 / 2.30 ps (zero +2.87 / -2.49 / -3.17 ps, flip -0.13 / -1.25 / -0.87 ps), the ss figure
    0.0002 ps over the row. Nu1n was chosen from sweeps of the pump alone: at tt 3, 4 and 6 fins put the
    zero at -5.89, -2.49 and +1.12 ps, and 5 fins put it at +5.75 ps at ss and -1.57 ps at ff. These are the
    cells now. In `benches/blocks/pfd_cp_tb.sp` at ss the up and dn pulses at zero error are 99.8 and 98.7 ps
    wide (93.3 and 97.7 before), the zero-charge phase is 1.89 ps (5.26), the slope 158.0 uA (159.0) and the
    free vfine ripple 0.95 mV p-p (1.43). Up now leads dn by 11.1 ps as they turn on and 9.9 ps as they turn
    off, where dn led by 8.3 and 3.9 ps, so the widths match at the cost of the edges' alignment. The loop
    bench on these cells (`python3 benches/loop.py --corner C`, commit 9c3a120) gave sign_errors 0 at tt, ss
    and ff (3 late and 6 early decisions judged at each), count_errors 0 at all three, spur -44.3 / -48.5 /
    -42.5 dBc and model_error 20.4 / 15.5 / 15.5% (tt / ss / ff).
  Every lever in the driver is a delay, which grows by about half at ss, while the sink's excess is largest
  at ss, so the pump's zero less the detector's flip still spans 4.4 ps from ss to ff and no driver size
  brings all three corners under 3 ps with margin. The next step is a pump whose source and sink match at
  vfine at every corner (a replica-biased sink or cascoded banks), after which the driver timing alone sets
  the balance. With attempt 3 every run at ff stops with a time step too small at a 5 ps maximum step and
  runs at 4 ps, so the bench tries 5, 4 and 3 ps in turn.
- **The detector sat near mid-rail at its read.** With attempt 3 at ff one bisection step at -0.90 ps left
  early at 0.50 to 0.60 V for the whole 1.8 ns to the read, being within femtoseconds of the flip. Fix: the
  bench reads the decision at half the supply, as the logic's bridge does, and marks such a step.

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
- **cal_fail from a code at the end of its range rose a cycle after cal_done** once the calibration had its
  own module, so a status read could see done without its failure. Fix: cal_done is shown once the sequencer
  has left the trim states, in the same cycle as that cal_fail.
- **An 80 ps hold margin stopped clock tree synthesis** (RSZ-0060, the resizer's buffer limit) after asking
  for over 600 hold buffers, where 40 ps took 65. Fix: 55 ps.
- **Open: the flow takes about 20 CPU-minutes** against the 6 of the CPU table. Detailed routing is 72% of it:
  ASAP7's router makes two full passes of about 5 to 6 CPU-minutes each over some 3,200 instances. Of these,
  307 are tie cells, since the kit's only flop with an asynchronous reset (DFFASRHQNx1) also has a set input to
  tie, and 280 are hold buffers for the 55 ps margin. With routing stopped at M5 and those buffers added,
  routing took 880 CPU-seconds against 981 before, one run each, so neither effect is known alone.

- **Gear 0 ended on the proportional path's ringing.** Four reversals of the decisions ended acquisition while
  the 4 LSB gear still swung about 70 to 100 codes each way (tt and ss, N = 16), so the 1/2 and 1/16 LSB gears
  started tens of codes off and their 32 cycles could not remove it. Fix: after a cold acquisition each of
  gears 0, 1 and 2 ends only at a decision reversal that follows an earlier one, both counted after half the
  dwell and the second after the whole dwell, and the accumulator, fraction included, is loaded with the mean
  of the two reversal levels, the centre of the swing. The dwell register sets that minimum. A warm start
  (the loop bench's WARM = 1, GEAR0 = 1, DWELL = 15) still steps down after exactly the dwell in gears 1 and 2.
- **The tracking gear cannot follow the feed filter's settling.** After release the ring slows by 0.42% (tt)
  to 0.71% (ss) with tau = 1.2 to 1.6 us, still 0.017 LSB a cycle at tt and 0.047 at ss at 3 us, against
  1/256 LSB a cycle, so the decisions ran one-sided until the rule set lol. Fix: for the first 1024 tracking
  cycles after a cold gear-down, a run of four or more equal decisions goes on at gear 2's step (1/16 LSB)
  until it ends. The assist's own overshoot would outlast it, so over its last 512 cycles its step halves
  every 128 cycles down to the tracking step. Warm starts, including the model's jitter-transfer runs, never
  use it, so the peaking rows still measure the plain 1/256 LSB gear. The circuit should still remove the
  settling (the leakage through the 2 Mohm feed resistor), since the assist leaves a swing of about 0.5 LSB
  while it acts.
- **The one-sided rule fired before lock after a restart.** A warm restart loses the accumulator's fraction,
  and the tracking gear needs about 50 one-sided decisions to remove 0.2 LSB, past the rule's 32. Fix: the
  rule arms once lock is declared, which itself needs 64 tracking cycles. Before lock a missed count still
  starts a frequency step, and the 4.5 us time-out still flags a loop that never balances.
- **The slow corner did not hold lock from a cold start.** With alpha = 0.044 to 0.063 the proportional
  path takes about 20 cycles to answer a frequency step, so the assist's runs reach the rule's 32 decisions,
  and without the assist the tracking gear cannot follow the feed's 0.047 LSB a cycle at 3 us. With the feed's
  settling removed from the ss fit and no assist, N = 13, 16 and 19 lock in 4.0 to 4.5 us (diagnostic runs).
  Fix: the fine path's redesign raised alpha at ss to about 0.12, the feed filter now leaves about a fifth
  of the settling (see Ring feed and fine path), and the DAC's wider span makes that 17 LSB at ss (see the
  assist below).
- **The assist ended while the feed still moved, then outlasted its use.** On the 400k/3.2p filter and the
  former DAC the ring still slowed by 0.15% at ss (24 LSB) with tau = 2.2 us. With the assist's 1024 cycles,
  N = 17 at ss locked at 3.25 us and lost lock at 7.33 us, when the one-sided rule fired on a drift of about
  0.4 LSB/us, 0.4 of the tracking gear's slew (model on the fit of the ss model bench run, diagnostic). An
  assist of 2048 cycles held every N to 14 us at every corner. With the DAC's 1.48 times wider span the same
  settling is 17 LSB at ss and the tracking gear slews 1.48 times faster, while the assist's steps grow as
  much: the 2048-cycle assist then kept N = 13 at ss in a limit cycle of about 2.5 ps and lost lock at
  9.17 us, where the 1024-cycle one held lock at every N and corner to 14 us with seeds 1, 2, 3, 5 and 7
  (diagnostic runs of the model bench's fits, 105 runs, lock times unchanged). The assist stays at 1024
  cycles.
- **Open: acquisition from 7% off still drives the ring further off.** In one diagnostic logic-bench run,
  acquisition waited for a count with the pump on and the accumulator held: that count read within 64 +- 1 in
  both 7% cases, since the proportional path holds the ring while div leads by more than its high time, and
  the detector's wrong-sign decisions then drove the ring off as before. The wait alone put the case where
  every search count reads one low at 4.51 us to cal_done, past the time-out, so we did not keep it. A count
  with the pump off would see the error but costs the same 0.27 us. The static error that holds a ring 7% off
  is about 0.07 Tref / alpha, 2.2 to 2.7 ns at tt, beyond div's high time when div leads and beyond its low
  time when it lags, so the detector's level sample takes the wrong sign both ways while the pump still holds
  the count. A detector whose sign held to half a period would remove the case; that is for the circuit.
- **Constants in DAC LSBs after the span grew 1.48 times.** The band re-step's 5% of fout was 731 codes of the
  former 14% span, and the frequency step's 128 codes a count were about half of a count's 1.6%. Fix: 494
  codes (5% at a span of 20.7%) and 64 codes a count (about 0.45 of a count).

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

## Real-number model

- **Divider edges went missing.** The divided phase could reach an edge's phase at another event of the same
  instant (a PFD set), and the next edge was then taken one period later. Fix: the model keeps the next
  edge's phase as a count instead of deriving it from the phase.
- **Ring windows read before vring settled.** vring settles with a time constant near 1 ns after a DAC or vfine
  step, so 0.4 ns skips gave a DAC transfer 1.2% off its own fit and Kf of 3.06 GHz/V instead of 1.73 (tt).
  Fix: 2.5 ns after a vfine step and 3.5 ns after a DAC step; the bands are measured at one code and scaled.
- **Warm starts left lock.** A warm start took the feed filter as just released, and its settling (-0.42% at
  tt over 1.2 us) drove the detector one-sided until lol. The accumulator's fraction was also set while the
  reset synchroniser still held it, which left 2.6 ps of static error at N = 13. Fix: the modulated runs start
  on the settled feed, and the fraction is set three cycles after reset.
- **Noisy jitter transfer, first step.** A plain projection over 1024 cycles let the bang-bang path's slow wander into the
  bin, and the peaking at tt, N = 16 read 0.8 to 1.5 dB over three seeds. Fix: a Hann window (1.0 to 1.25 dB).
- **Icarus is slow with real arithmetic** (about 45 us an event, 0.45 ms a reference cycle). Fix: the edge
  is solved only when it falls before the next other event, and the detector's decision is taken at the
  logic's event; the jitter transfer uses 1024 cycles a frequency.
- **No held lock from a cold start at any corner.** Acquisition ended on four reversals of the decisions,
  which the proportional path's phase ringing gives while the ring is still about 24 LSB off (tt, N = 16), and
  32 cycles each of 1/2 and 1/16 LSB left about 6 LSB, about -16 ps at the detector, for the tracking gear.
  The one-sided rule then fired near 3.0 us at every N. The feed filter's settling after release (-0.42% at
  tt, -0.71% at ss, over 1.2 to 1.6 us) moves the ring faster than the tracking gear can follow and added to
  it. Fix, in the logic (see Logic): swing-centred gear-down, a tracking assist while the feed settles, and the
  one-sided rule armed at lock. tt and ff now lock at every N within 3.95 us and hold to 8 us, also at 0.5
  and 1 ps at N = 13 and with seeds 1, 2, 3 and 5 in diagnostic runs. ss is still open (see Logic).
- **The lane's duty followed dcc as two's complement**, while the logic and the duty corrector use offset
  binary, so every duty trim on the nominal lane ended at 63 with cal_fail. Fix: the duty follows dcc - 32.
- **The divider stayed at N0** whatever the logic's n, so the logic bench forced it. Fix: the model takes the
  ratio from n at div's rising edge (at once while the ring is held) and the pump's values from n.
- **Open: peaking at ss.** Kf at ss is 0.61 GHz/V, so alpha falls to 0.044 at N = 13 against the same integral
  step, and the model gives 5.3 dB of peaking at 0.3 ps of detector jitter (3.0 dB at 0.5 ps, 1.8 dB at 1 ps).
  At tt the worst is 1.94 dB (N = 13).
- **Peaking at ss after the DAC's span grew.** The tracking gear's 1/256 LSB step grew 1.48 times in
  frequency with the DAC, and the ss peaking at the assumed 0.3 ps rose from 1.65 dB to 2.24 dB (N = 13) and
  2.05 dB (N = 14). A 9-bit fraction with a 1/512 LSB tracking step brought it to 1.25 dB (model bench by hand
  at ss), but the noise budget then read 4.06 ps at ss against 3.64, over the 4.0 ps row, because the weaker
  integral path leaves more of the feed's noise below the loop bandwidth. Not landed. Fix: the model takes
  the noise budget's jitter at the detector (2.84 ps at ss) in place of the assumed 0.3 ps, as the plan gives
  it, which puts the peaking at 0.29 dB at ss with lock still held at every N. The peaking at 0.3 ps stays
  printed at N = 13 as a diagnostic.
- **The feed run misread the filter's fast settle.** With a 20 ns step limit, gear put pfeed 0.3 mV below
  pring at release on a 2.5 pF filter at ss, where a run at a 1 ns limit showed it settled within 0.01 mV.
  Fix: the feed run steps at 1 ns at most (about 13 CPU-seconds).
- **Noisy jitter transfer, second step.** Even windowed, one run per frequency moved the peaking by about
  0.5 dB between seeds. Fix: two runs with one seed and opposite modulation, subtracted, so the loop's own
  wander drops out.

## Logic bench around the model

The logic bench runs fourteen cases at once on the model with the tt fit, 0.3 ps rms at the detector and seed 7.
The figures below come from one run before the changes in Logic and one after.

- **No lock held from a cold start at tt.** At N = 13, 16 and 19 the sequence ran acquisition, gear-down and
  lock detection, then the one-sided rule or the count set lol and a frequency step started (state 10),
  repeating until cal_fail at 4.5 us; the same followed a reset in the duty trim, the reference's return
  after holdover, an accepted N write and both counts off by one. With the model's dcc read as two's
  complement every warm start also set cal_fail after its duty trim. Fix: the logic's gear-down and lock
  monitor and the model's dcc (see Logic and Real-number model). The run now gives 183 passed and 2 failed,
  against 153 and 32 before, and the dac_wrap fault still fails the full-scale and zero checks.
- **Open: acquisition from 7% off first drives the ring further off.** With every band moved 7% as acquisition
  begins at N = 16, the pump stays on and the sequencer acquires until lol, but the ring's error grows from
  7.5% to 12.4% (fast) and from 6.5% to 11.0% (slow) before the flag (12.4% and 10.6% after the changes). In the fast case the DAC climbed from 1024
  to 1612 in 740 ns, so the slipping detector's decisions took the wrong sign. The frequency step then brings
  the error below half its start.
- **The fit behind the 7% cases predated the fine path's redesign.** The committed tt fit gave alpha = 0.11 at
  N = 16. Remade on the present circuit with the 400k/3.2p feed filter it gave 0.159, and the fast case,
  which then started 6.25% off, acquired with the right sign and passed, while the slow case started 7.65%
  off and grew to 14.33% before the flag. On the fit with the 1.48 times wider DAC (alpha 0.135 to 0.196)
  both pass: the slow case starts 6.96% off and its error never grows, the fast one goes from 7.05% to 7.24%
  before lock. On the ss fit (diagnostic) the slow case still grows from 7.27% to 11.59%. The static error that holds a ring x off is about
  x / alpha of a period, so the detector keeps its sign up to about alpha times div's high time when fast and
  alpha times its low time when slow: 8.0% and 7.9% at N = 16, 5.9 to 10.8% over N and sign at tt, and
  4.6 to 8.3% at ss (fits of the model bench runs). The logic cannot see the wrong sign within the case's 1% while the pump is
  on. The count reads 64 as long as the proportional path holds the ring, and normal cold acquisitions show
  one-sided runs of up to 54 decisions (about 1.6% at tt) after their first reversal (diagnostic runs at
  every corner), so a run limit would flag good starts. Open for the circuit at ss: a higher alpha or a
  detector whose sign holds to half a period.
- **Open: the 7% slow case fails again on the remade tt fit.** The committed tt fit was remade once the
  segmented DAC, the 200k/28p feed filter and the loop bench's fit corrections had landed (alpha 0.167 at
  N = 16). On it the slow case starts 6.93% off and grows to 15.52% before the flag: acquisition drives the
  DAC from 1012 to 172 at band 16, the re-step then takes band 17 (slower) from the DAC's side, and only the
  frequency step after the gear-down's count turns it round, with cal_fail, to lock at band 17. A count taken
  in acquisition with the pump on reads 63 to 64 all the way to 15% off, so it cannot flag the case. On that
  fit the case passes with either the former fit's band table or its feed settling, so it sits on the edge of
  the detector's sign range described above. The check stays in the bench as a listed miss
  (`tests/logic/misses.txt`), and the fast case passes. Open for the circuit, as above.
- **The full-scale case assumed the former DAC span.** It moved every band so that band 0 ran 10% under
  the target, 2.8% beyond the DAC's reach at its former span; with the span 1.48 times wider the DAC reached
  the target at code 2034. Fix: the bands move so that band 0 with the DAC at full scale runs 2.8% under the
  target, taken from the fit's transfer.

## Ring feed and fine path

- **Every band drifted with the PTAT unit.** The feed mirrored the constant-gm unit, which rises 75% from
  -40 to 125 C, while a ring fed by a fixed current slows by only 2 to 12% over that range. Fix: the feed
  diode sums a PTAT share (4.5 bias units) and a share that falls with temperature (an slvt Vgs across
  Rct), about 54:46 at 25 C, and the pump keeps the constant-gm current. The ratio was set from short
  transients of band 16 at the DAC centre and then checked on the oscillator bench.
- **The drift left depends on the supply.** At a fixed feed current the ring at tt slows by 12% from -40 to
  125 C at 0.665 V and by 7% at 0.735 V, because the band and fixed MOS capacitors sit near their
  threshold at the low supply. A feed made of bias currents cannot follow that, so the balanced mix leaves
  about -5% at ss and +5 to 6% at ff, against under 2% at tt. On the oscillator bench the tracking room was
  then 3.65% (tt), -0.93% (ss) and -0.06% (ff) with DAC spans of 15.4%, 12.9% and 16.7% of fout. Fix: the
  DAC's diode has 29 fins instead of 41 and its switches twice their fins, so the span is 1.48 times wider
  (22.7%, 19.1% and 24.7% of fout) and the tracking room 6.71%, 2.41% and 2.24% (one oscillator bench run a
  corner, schematic). The LSB grows with it, to 0.0111%, 0.0093% and 0.0121% of fout.
- **Fixed load moved to vring, reverted.** Tying Nfix to vring instead of vdd narrowed the corner spread of
  band 16 from 10% to 7%, but the fast bands then drifted about 5% against the slow ones and the DAC span
  fell by 15%, so the tracking room at ss fell from -1.1% to -2.8%.
- **Feed diode held at vring's level, reverted.** A cascode that held the drain of Nfd at vring cut the
  supply pushing to -1.1 GHz/V (tt) and 2.5 GHz/V (ss), but pring then followed vring through the feed
  filter, which puts a doublet near 160 kHz into both the DAC and the fine path. A version that took the
  level from vcm did not track vring over temperature (0.54 to 0.63 V against 0.46 to 0.48 V).
- **Feed mirror close to triode at ss.** At 0.665 V and 125 C, vdd - vring is 0.19 V against a Vdsat of
  0.28 V for the feed unit, so the ring still follows the supply at ss (3.4 GHz/V). Halving the unit's
  current density cut the feed's supply sensitivity at ss, 125 C from 2.6 to 1.8 per volt (operating
  points), but the DAC's reference device would have to change with it. Open.
- **vcm pulled by the pump's idle imbalance.** With a 4-unit follower, vcm fell 29 mV at ss when the pump
  was enabled at N = 16 (operating points with the pump idle). Fix: 24 units of pull-up and a 96-fin
  follower, which leave -0.6 / -6.4 / +0.7 mV (tt / ss / ff). The differential gm cell sees that shift
  as common mode and moves the ring current by 0.07% at ss.
- **Feed operating point without a solution.** With settle low the free ring has several DC states, and
  Newton failed at tt, -40 C (on the gm cell's mirror node) and at ff, 125 C (on vcm). Fix: the oscillator
  bench takes that point with a 1e12 ohm shunt on every node and retries once at 1e11 ohm, which carries
  under 2% of the filter's leakage current.
- **ck carried its wire load three times.** The PLL, quadrature and cavquad tops each loaded ck with 1 fF.
  Fix: ck keeps the PLL top's load only, and the oscillator's port nets (ckp, ckn, pfeed) carry no local
  load of their own.
- **The feed filter's leakage offset settled through lock detection.** Gate leakage on pfeed (the 255-unit
  feed device and the DAC's reference) through the 2 M filter resistor moved pfeed from pring at release to
  0.5 mV (tt) and 1.4 mV (ss) above it with tau = 1.2 to 1.6 us, so the ring slowed by 0.43% (tt) and 0.74%
  (ss, 117 LSB) while the band search, the gear-down and lock detection ran. In the model on the CI run's fits,
  that settling scaled by 0.25, 0.125, 0.1 or 0 let every N lock at every corner in 3.2 to 4.1 us, where the
  full settling left N = 18 at tt on the time-out and no N at ss holding lock. Fix: 400k and 3.2 pF (124 kHz at
  tt, 86 kHz at ss and 194 kHz at ff), with the settle switch widened to 10 fins for the larger capacitor.
  The model bench's feed runs then gave -0.090% (tt), -0.154% (ss) and -0.038% (ff) with tau = 1.5 to
  2.2 us, and -0.095%, -0.162% and -0.040% with the DAC's wider span. The leakage offset grew when hot and so offset part of the ring's drift: on the oscillator bench
  at tt (one diagnostic run with its start released at 118 ns, see below) feed_leak_mv fell from 0.38 /
  0.75 / 1.59 mV to 0.08 / 0.15 / 0.32 mV at -40 / 25 / 125 C, the drift grew from 1.95% to 2.10% and the
  tracking room fell from 3.65% to 3.27%, while Kf (2.14 GHz/V), pushing (0.36 GHz/V) and the range (3.00
  to 6.46 GHz) barely moved. ss and ff were not run. Attempts on the way, from feed runs and the model on
  them:
  - 250k and 5 pF: the bias does not settle the capacitor in the bias wait at ss, so pfeed sat 0.7 mV
    above pring once the switch opened, a -0.5% step of feed current at release, worse than the leakage.
  - 500k and 2.5 pF: -0.26% of feed current at ss; in the model on the CI run's ss fit with that settling,
    N = 14 and 17 lost lock after it was declared.
  - 400k and 3.2 pF with the former DAC: every N locked at tt and ff, and at ss N = 17 lost lock at
    7.33 us unless the assist lasted 2048 cycles (see the assist under Logic); with that assist, 3.60 /
    3.63 / 3.47 us at worst (tt / ss / ff).
  - 400k and 3.2 pF with the DAC's 1.48 times wider span and the 1024-cycle assist: 3.50 / 3.52 / 3.36 us
    at worst, lock held at every N (model bench by hand at each corner).
- **The oscillator bench's start from rest released settle before the filter had settled.** It
  ramps the supply in 1 ns and releases `settle` at 12 ns, while the logic releases it after the bias wait,
  about 118 ns from reset. The bias pulls the 3.2 pF filter down through the bypass within the bias wait
  but not within 12 ns: pfeed still sat 167 mV above pring at tt, and the ring did not start in the run's
  2.5 ns (a 1 pF filter sat 139 mV off at ss, the former 0.5 pF 27 mV). Released at 118 ns, the ring
  starts at every corner (3.80, 3.61 and 3.76 GHz at tt, ss and ff, pfeed within 0.03 mV of pring;
  diagnostic runs, 72 to 91 CPU-seconds each). Fix: the start run releases `settle` at 118 ns, where the
  logic does. In the CI run of commit 8757ab5 the ring started at 3.53 / 3.38 / 3.47 GHz (tt / ss / ff) with
  pfeed within 0.03 mV of pring at release. The start run now releases at 210 ns, after the 48-cycle bias
  wait, and compares pfeed with pring's settled level (an operating point with settle low), since at
  release pring itself still carries the filter's pull (at ss, 125 C with 400k and 14 pF, pfeed sat
  0.016 mV from pring but 0.041 mV from its settled level). The bench fails over 0.1 mV.
- **A 14 pF filter did not settle in the bias wait.** With 14 pF on the 400k filter, the 10-fin lvt settle
  switch (0.7 to 1.2 kOhm at its 0.4 V of gate drive) and the 8-unit feed diode (pring at 0.8 to 1.7 kOhm),
  pfeed was still 24 mV (tt) and 73 to 96 mV (ss) above pring at the 118 ns release (model bench's feed run
  by hand). Both parts of the settling were too slow: the pull of pfeed down from vdd by the feed leg's
  sinks (about 40 uA at ss), and the tail, C times 1.5 to 3 kOhm. Fix: the bias's feed leg at four times
  its current (32 feed units, 18 bias units and a quarter of Rct, at the same densities, so that pring and
  the ring current stay where they were: 2.911 mA at tt, 2.749 mA at ss, operating points with vring at
  0 V), which brings pring to 0.2 to 0.4 kOhm, a 96-fin slvt settle switch (0.1 kOhm), and a bias wait of
  48 cycles (192 ns, 210 ns from power-up in the benches). With 28 pF (see below) pfeed comes within
  0.1 mV of its level 61 to 171 ns after power-up (ff at -40 C to ss at 125 C), and at the 210 ns release
  it is within 0.012 mV of it at every corner and both temperature ends (feed runs and oscillator start runs
  by hand). The bias draws 0.17 mW more at tt (0.15 at ss, 0.21 at ff, operating points of the bias
  alone), in every copy of it, the lanes' included.
- **A settle-time sink on pring, dropped.** A 16-fin sink on pring, gated by `settle`, that pulled pring
  down while a sense device on pfeed carried less than one PTAT unit, sped the first pull from vdd by about
  20 ns but let go 70 to 100 mV above the settled level, because the feed unit's current is 0.8 to 1.3
  times the PTAT unit over temperature, so the tail still set the time (0.6 against 2.0 mV at 118 ns at ss,
  125 C, on 28 pF). Its feed runs also stopped with a time step too small during the supply ramp (in the bias
  core or on `settle`) at six of the nine corner and temperature points in one version, and at tt or ff in
  the others. A sink that copied the whole feed leg during `settle` would have to match it to about 1e-4 to
  leave no offset at release. The stronger feed leg does the work without a sink.
- **The settle switch left charge on pfeed.** As it opens, the 48-fin switch left 0.05 mV (tt) to 0.07 mV
  (ff) on a 14 pF filter, which the filter keeps for microseconds. Fix: a half-size dummy on pfeed, turned on
  by an inverter as `settle` falls, which takes the charge back: 0.009 to 0.016 mV. With 96 fins on 28 pF,
  0.011 to 0.025 mV remain.
- **The leakage drop held back lock at ss with 400k and 14 pF.** The gate leakage of Nfeed (0.18 nA at -40 C
  to 0.78 nA at 125 C) settles across Rfilter after release with the filter's time constant, which grew to
  8 to 11 us at ss, so at ss and 125 C the ring still slowed by about 1 LSB/us (-0.18% in all) when the
  tracking assist ended near 7 us, against the tracking gear's 0.98 LSB/us. In the model bench by hand on
  that circuit every N at ss lost lock at 7.97 us, the error at the detector held about 1.8 ps to one side
  since the assist ended, while tt and ff locked in 3.73 and 3.45 us at worst. With that settling scaled by 0.5 (seeds 1, 2, 3 and 7) or 0.7 (seeds 1 and 7), every N
  at ss held lock to 14 us (diagnostic model runs on the ss fit). The drift's rate is the leakage over C,
  so R is halved and C doubled: 200k with 28 pF keeps the 28 kHz pole with half the drop (0.18 mV at ss,
  125 C), and the model bench's feed fit reads -0.073% of ring frequency at ss with tau = 8.05 us.
- **The feed fit read the settle edge as the release.** On a filter that had settled at release, the step
  of the feed current at the settle edge (the switch's charge) and a bump of about 60 nA over 0.3 us are as
  large as the settling left, and the fit through three points from release failed or read 17 us and
  -0.17% where the filter's time constant is 8 us and the drop 0.096% of current. A 4 us run also fixes the
  end of an 8 us settling poorly. Fix: the settled change is an operating point with `settle` low less the
  held one, and one exponential towards it is fitted by least squares from 5 ns after release.

## Transistor run

- **div rose once as the divider's holds were released.** The operating point held every inner net of the
  divider at 0, the static buffers between the retiming stage and div included, so div fell and rose again
  about 50 ps into the transient. In a deck whose pump is on, that edge sets the PFD's dn until the first
  reference edge, about 4 ns later. Fix: the buffers after the retiming stage are left to the operating
  point, found from the netlist as the nets that reach div through static inverters only, and div starts at
  the level the held stage gives.
- **No operating point of the whole IP.** With the ring held, ck sits at mid-rail and the lane's
  AC-coupled stages all sit at their thresholds; gmin and source stepping failed after 3 CPU-minutes. Fix: the
  interpolator outputs are held in quadrature through the operating point, as the lane's own bench does, and
  the operating point then converges in about 30 CPU-seconds.
- **The logic's outputs were 0 through the operating point.** d_cosim delivers the logic's first outputs only
  after its 30 ps output delay, so the operating point saw every code, icp, n and settle at 0: the ring was
  not held, and at 30 to 50 ps every control switched at once, which stopped gear at the default tolerance
  with a time step too small. Fix: each logic output holds its reset level from the operating point to
  95 ps, when its bridge already gives that level, and the bench fails if the two differ there. The
  settling run keeps the old start, which its 44 cycles outlast.
- **The start run cannot set the code.** The ring speeds up for about 4 ns after its release (3.975 GHz in
  its first 2 ns, 4.015 GHz from 4.5 ns at tt), so a code set from a 5 ns start run came out 0.23% fast,
  and the error fell through zero to -74 ps within the ten cycles with only two late cycles outside the
  dead band. A 10 ns start run read 0.13% below the same ring in the whole IP. The settling run's settled
  code, in contrast, predicted the whole IP within a few codes: the run at 41 codes above it drifted
  12.5 ps a cycle, against 12.9 ps from the DAC step. Fix: the code is the settled code plus the codes
  that make the ring drift 4 ps a reference cycle (13 at tt, 15 at ss), which puts the zero crossing
  near the fourth cycle for proportional gains from 0.03 to 0.12; the start run gives only the first div
  edge, which the code moves by about 1 ps for 40 codes in its first 4 ns. On the differential fine path the
  settling runs take 0.12 (ss) to 0.17 (tt) of the error a cycle, so the drift is now 3 ps a cycle (9 codes
  at tt, 11 at ss), which keeps about four cycles of each sign outside the dead band at those gains.
- **Gear at the default tolerance slowed the ring** by 0.6% on the PLL alone and moved the divider's first
  edge. The transistor run and its start run integrate with trap at a 5 ps step and reltol 1e-4.
- **Trap at the default tolerance** stopped with a time step too small at a kit buffer's inner node 0.5 ns
  into the transistor run. Fix: reltol 1e-4, as on the first whole-IP deck.
- **No operating point at reltol 1e-4.** On the temperature-flat feed and the differential fine path, the
  start run (the PLL alone with `settle` holding the ring) found no operating point at tt, DAC code 1125:
  gmin stepping, source stepping and the transient operating point all failed in about 5 CPU-minutes, with
  singular-matrix warnings at the band switches' inner nodes. Operating points of the same deck showed the
  cause. The kit buffer on `settle` and the divider's output hold were not it, and the free runs' deck
  converged at that code. Only the tolerance was: at the default reltol the deck converged in 45 CPU-seconds
  (source stepping), and the earlier failure of the whole IP at code 909 fits the same cause. Fix: each deck
  of the transistor run and its start run is first run to 1 ps at the default tolerance, and its node
  voltages there are given as a `.nodeset` to the deck at reltol 1e-4, whose operating point then converges
  in about a second (tt, PLL alone, same vring and ck to 1e-8 V). Nodes held by `.ic` are left to it.
- **Trap at reltol 1e-4 stopped the start run at 2.1 ns** (tt, DAC 1121, time step too small) once its
  operating point converged. A 4 ps maximum step ran the same deck to its end in 46 CPU-seconds. Fix: the
  start run and the transistor run step down from 5 ps to 4 and then 3 ps only when a run stops with a time
  step too small, and the transistor run starts at the step its start run needed, so that the first div
  edge is predicted under the same integration. Each prints the step it used.
- **The settled code put the whole IP's ring 0.24% fast at ss.** The settling run's ring model takes vfine
  against a fixed vcm, so its settled code carries the pump's vcm shift times the gm cell's gain (35 codes
  at ss, 4 at tt), which the differential gm cell of the whole IP does not see. At 11 codes above the
  settled code (ss, DAC 955, schematic) the first error was 10.8 ps instead of 20 ps and the error fell
  about 9.4 ps a cycle to -52.5 ps, so only one cycle lay late outside the dead band (1 late, 8 early, every
  judged decision of the right sign). Fix: the transistor run's lock code is the settled code less that
  shift, and its start run runs at the transistor run's own code.
- **No operating point of the whole IP at ff.** With the ring held, the output buffer's AC-coupled first
  stage sits at its own trip point, so ck rests at mid-rail (0.34 V at tt), and the lane's duty corrector
  behind it, self-biased and AC-coupled as well, rests at its trip point too (x, y, z, a and b within 4 mV
  of 0.337 V at tt, ckp and ckn at 0.27 and 0.36 V), with the delay line's first inverters partly
  resolved. Gmin stepping found that chain's solution at tt, but at ff (fast devices at -40 C, the highest
  gain in the chain) gmin stepping, source stepping and the transient operating point all failed on the
  guess deck (DAC 1071, default tolerance). The cause is in the bench's start, not in a cell: the lane's own
  bench holds the duty corrector's outputs for the same reason. Held at logic levels (ckp low, ckn high),
  the same ff guess deck converged by dynamic gmin stepping in 52 CPU-seconds, but their release 60 to 70 ps
  into the tt run flipped the lane's outputs as the logic's bridges switched, and the run stopped at 71 ps
  with a time step too small at 4 and at 3 ps. Fix: the transistor run holds the duty corrector's outputs
  through the operating point at 0.38 and 0.52 of vdd, where the tt operating point puts them, with the
  interpolators' outputs as before. The ff guess deck then converged by dynamic gmin stepping, and the tt
  deck ran through its first 0.4 ns at a 3 ps step.
- **The output buffer's couplings settle for about 10 ns after the ring's release.** The buffer's inputs
  are AC coupled (40 fF into 100 kohm), and with the ring held the capacitors carry the held levels (ckp at
  0.405 V and ckn at 0 V against the self-biased 0.337 V at tt), about 0.2 V from their running charge
  (-0.125 V on both sides). While they settle, ck's edges move against the ring's own: a PLL free run at tt
  (band 16, DAC 1024) read 3.988 GHz in the first nanosecond, 4.0045 GHz at 2.5 ns and 4.0105 GHz after
  10 ns, about 12 ps of edge drift in all, with vring flat to 0.02 mV. The transistor run's first cycles and
  its start run carried it (the old start run read 0.28% slow, and the tt run's first cycle moved 2 ps less
  than the next), and so did the preset's and the model's first windows. Fix: the preset run holds its
  centre code for 9 ns and reads the couplings' running charge over its last 2 ns; the start run and the
  transistor run start each coupling at that charge by `.ic` on the buffer's input node, which at tt put ck
  within 0.01% of its settled frequency from 2 ns on. The model's ring run reads its first window 8 ns
  after release.
- **The transistor run's time step slows the PLL alone, but not the whole IP.** Trap at the start run's
  5 ps step runs the PLL alone 0.1 to 0.2% slower than at the preset's 2.5 ps (its idle code for 4 GHz read
  1019.8 against 1005 at tt and 1035.5 against 1022 at ss). Set from that, the transistor runs' codes came
  out 17 (tt) and 13 (ss) codes faster than meant, by their own errors, and each kept only three late
  decisions beyond the dead band. The whole IP's lane holds its steps near 3 ps (2.9 ps on average at ss),
  so the ring there does not slow as the PLL alone does, and the settling run's code, less the vcm part,
  came within 2.6 (tt) and 0.6 (ss) codes of the runs' own lock codes. Fix: the run's code is set from the
  settling run, and the start run's idle code is printed beside it. Since replaced: the preset's reading
  carried the DAC reference's settling (below), and the code now comes from the preset.
- **Open: the start run stops at 5 and 4 ps at ff.** At ff the start run (the PLL alone at the transistor
  run's options) stops with a time step too small at 5 ps and at 4 ps, each time naming ref_in, which sits at
  about 0.1 nV behind its 50 ohm source, and runs at 3 ps, so the ff transistor run runs at 3 ps as well.
  A 50 fF pad capacitance on ref_in, a 1 mV low level of the source, KLU, xmu from 0.3 to 0.45 and vntol of
  10 uV each left a stop in the first 2 ns (the last naming band0), so the cause is not found.
- **Open: the loop bench exceeds its 50 CPU-minutes at tt.** The whole IP costs about 35 CPU-seconds a
  nanosecond at ss and 41 at tt (5 ps step, reltol 1e-4), about 100 ms a time point at an average step of
  2.9 ps, so the device evaluations rather than the step limit set it: a 6 ns tt run took 232 CPU-seconds with
  trtol 20 against 246 at the default, and reltol 3e-4 and the default tolerance stopped with a time step too
  small at 2.8 ns and 68 ps. With the transistor run inside `signoff run` the loop bench took 46.1 (ss) and
  57.6 (tt) CPU-minutes a corner, 34 of them in the tt transistor run. Cut since: KLU (11% less on the whole
  IP, half on the PLL alone, and 15 CPU-seconds against 171 for the whole IP's operating-point guess); the
  model's fit at N = 16 only (192 to 222 CPU-seconds against 353); one 12 ns preset run instead of three.
  The settling run alone took 873 to 986 CPU-seconds in these runs. No run of the whole bench with all of
  these cuts has been made, so the cost a corner is not measured.
- **Tried: div's first rising edge 0.6 ns after release, reverted.** The divider's inner nets are held at 0
  through the operating point, and its counter then reads all ones as the holds let go, so div first rises
  after 16 ck cycles and the transistor run spends 4 ns before its first reference cycle. Starting the
  counter at 8, one clock before div rises, put that edge 0.6 ns after release, but the ff transistor run
  then stopped 42.5 ps in with a time step too small (at 3 ps, with either solver; it ran without the preset),
  and at tt the first cycle's error moved 0.2 ps while the model's moved 13.5 ps, since the ring was still
  starting, which took model_error_pct to 29.1% (tt, schematic). The run keeps its 4 ns lead-in.
- **The lane's start spoils the spur's first cycle.** With the duty corrector's outputs held, the lane
  settles from its held start through the first reference cycle, and at ss ck0 read -28.3 dBc over all ten
  cycles but -53.4 dBc over the last nine (ck at the PLL -81 dBc). Fix: the spur is taken over the last
  nine cycles.
- **lock_correction was judged on too few decisions of one sign.** With a start of +20 ps and 3 ps of drift
  a cycle, the runs kept 6 late and 2 early decisions beyond the dead band at tt and 1 and 8 at ss. Fix: the
  start (first error from 20 to 40 ps, DAC offset from 0 to 32 codes above the lock code) is chosen from the
  model's errors at that corner, for the largest margin by which the fourth decision of each sign clears the
  dead band, and the bench prints the model's counts beside the transistors'.
- **The model's lock code lay far from the whole IP's.** The record of the first transistor runs gave 1208
  against about 1117 at tt. On the present circuit the model's lock code at tt was 1026 against 999 for the
  whole IP (read from the tt run's own errors, 4 ps step). The causes, each measured at tt: the model's
  first ring window was read while the output buffer's couplings settled (0.15% slow, 14 codes); its warm
  start took the feed filter as settled (-0.095%, 9 codes), while the transistor run starts from an
  operating point and lasts 40 ns; and it took the pump's shift of vcm (-0.55 mV) as a shift of vfine,
  while the differential gm cell sees -0.05 mV of it (3 codes at tt, 20 at ss, where vcm moves 6.4 mV and
  the gm cell sees 0.95 mV). Fix: the first window is read 8 ns after release, vcm_shift is the gm cell's
  shift referred to vfine (operating points), and the comparison starts the model with its feed filter
  where the band table was measured. The model's lock code at tt is now 1000.5 against 1002.8 for the whole
  IP (its own errors, loop bench by hand at commits 738817f and edb7b7a). Open at ss: 1012.2 against 1025.2
  to 1026.7, 13 to 14.5 codes; band 13, which ss uses, is not among the bands that the model's ring run
  measures, and the cause has not been looked for further.
- **model_agreement compared absolute frequency.** The model was started at the transistor run's code, where
  its own ring ran about 1% away (204% at tt, 108% at ss). Fix: the transistors' lock code is read from
  their own errors (the change of the error from cycle to cycle fitted as a line in the error, so the
  proportional path gives the slope and the ring's offset the intercept, with the preset's DAC slope), and
  the model starts at its own lock code with the same offset, the same first error and the same vfine.
  By hand at commit 738817f this read 12.2% at tt and 14.8% at ss (schematic).
- **The gm cell's operating points with the ring held free failed at ff.** The first form of the fit's
  fine-path shift held the ring by `settle` alone, and one of its nine operating points at ff stopped with
  a time step too small in the transient operating point. Fix: the ring's phases are pinned as the ring
  holds them.
- **The pump's up rose at release and stayed on for 4 ns at ss.** The operating point held the PFD's
  outputs (qnu, qnd) at the idle level, but one kit flip-flop kept the set state inside, so up rose 60 ps
  into the run and stayed on until the first div edge. The ring came out fast and the first error was
  -75 ps instead of +20 ps, falling to -200 ps (ss, DAC 959, schematic). Fix: the PFD's reset line rstn is
  held low by `.ic` through the operating point as well, which leaves both flip-flops reset. A 0.4 ns run
  of the same ss deck then kept up and dn at 0.
- **The loop bench took 50.1 CPU-minutes at tt.** A run of the whole bench at tt after the segmented DAC and
  the new feed filter took 3006 CPU-seconds (settling run 846 with KLU, transistor run 1659), and 2741 at ss
  (settling 920 before KLU, transistor 1359), against 50 minutes a corner. Nearly all of the settling run's
  time points lie at the reference and div edges, where the transistor parts switch (bins of a twentieth of a
  period hold 7,500 to 8,900 points against 880 in the quiet ones at ss), so a longer maximum step would save
  little. Fix: the settling run at ngspice's default reltol, with KLU: a 40 ns cut at ss took 125
  CPU-seconds against 261, and its ref and div edges moved by 0.09 ps at most over its ten cycles. The
  transistor run cannot follow: at the default reltol the whole IP stopped with a time step too small 0.60 ns
  into the tt run (5 ps step) and 1.65 ns into the ff run (3 ps step), copies of the runs' own decks. In the
  CI run of the commit that made the change, the tt settling run took 399 CPU-seconds, but the ff one stopped
  7.19 ns in with a time step too small, which failed the whole bench at ff. Fix: the default reltol first,
  then 1e-4 (which ran the ff settling run to its end in 945 CPU-seconds before), each tried when the one
  before stops with a time step too small.
- **The ff transistor run stopped 24.06 ns in.** Under trap at the 3 ps step that its start run needed, the
  whole IP stopped with a time step too small at a reference edge, with ngspice's singular-matrix warnings on
  an inner drain node of the delay line's load devices; the start run of the PLL alone had stopped at 5 and
  4 ps as well (at ck's first edge, 0.33 ns in). In the ff start run at 3 ps the step stayed at its maximum
  through ck's edges, which rose from 10 to 90% within one or two steps: at the default charge tolerance the
  truncation-error control does not bind on these nodes' femtocoulomb charges, so a fast edge is crossed in
  one step. Copies of the run's own deck: trtol 5 stopped at the same time, xmu 0.4 at 42 ps, the sparse
  solver in place of KLU at 36.06 ns, the default reltol at 1.65 ns; chgtol 1e-16 lets the control bind and
  ran the start run at any step, but at 2.4 times its CPU. Fix: the last step of the ladder (3 ps) runs gear
  at reltol 1e-4. It ran the ff transistor run to its end in 2549 CPU-seconds, with errors within 1.0 ps of
  trap's over the five cycles that trap ran; the ring of the PLL alone ran 0.11% slower under it than under
  trap at 3 ps (3.9969 against 4.0014 GHz) and 0.11% faster with chgtol 1e-16 (4.0059 GHz). Open: the loop
  bench at ff takes over an hour of CPU, over its 50 minutes.
- **Under gear the ff start run's divider left its held state early.** With gear at the last step for the
  start run too, the CI run of commit f0cd9c1 found div falling 1.11 ns and rising 3.11 ns after the start
  run's release, against 2.11 and 4.10 ns under trap: the divider released from its held state four ck cycles
  further on. The whole IP under gear counted as under trap, so the transistor run's first reference edge,
  placed from the start run's first div edge, came 1018 ps off its chosen 40 ps, and the ff run read four
  count errors, ten late decisions and none early (unjudged), a spur of -19.7 dBc and 20.7% against the model.
  Fix: the start run stays under trap at every step, and only the transistor run turns to gear at 3 ps. The
  ff transistor run under gear from the trap start run (the run named in the fix above) then read no count
  error, 3 late and 6 early decisions with none against the error's sign, a spur of -41.9 dBc and 4.83 mW,
  by the bench's own report code on that run's table. The CI run of commit 87e3d3b, on this fix, gave the
  same figures at ff inside `signoff run`, and 16.0% against the model.
- **The ff loop bench takes 74.9 CPU-minutes, over its 50.** In the CI run of commit 87e3d3b its transistor
  run took 3220 of the bench's 4492 CPU-seconds. Attempt: copies of that run's ff transistor deck, five at a
  time on the 8 cores, each with one option changed. Under gear, ngspice's default reltol (1e-3) stopped with
  a time step too small 41 ps in at a 3 ps maximum step and 245 ps in at 5 ps, and reltol 3e-4 stopped 16.06
  ns in at 3 ps and 1.95 ns in at 5 ps. At reltol 1e-4 a maximum step of 4 or 5 ps took 3145 and 3180
  CPU-seconds, against 3177 for the deck as it is, run beside them. So gear's own error control sets the
  step, and the maximum step does not. Their figures agreed with the deck as it is: no count error, 3 late and
  6 early decisions, -41.9 and -42.1 dBc, 4.83 mW. Nothing changed in the bench. Open: the CPU needs a faster
  deck (fewer devices on the transistor run's path) or a start that trap can integrate.

- **lock_count read 1 at tt with the current-mode lane** (loop bench by hand on the cells of commit 7b446d8).
  The transistor run started 30.2 codes above the whole IP's own lock code against the 12 chosen, as in the
  CI run of commit 87e3d3b (29.6 codes, 0 counted), and its error ran from +47.0 to -71.2 ps over the ten
  cycles, so the tenth window counted 17. The start's offset, about the same before the lane changed, comes
  from the expected lock code's bias (model_settling_vcm). Open, with that row.

- **lock_correction read 1 at ss** (CI run of commit c4760b7). In cycle 3 of the transistor run the error at
  the bang-bang detector's inputs was +3.66 ps, beyond the 3 ps dead band, while the pump's up less dn was
  -0.39 ps, so the PFD and pump decide about 4 ps off the detector at ss. The CI run of commit 87e3d3b judged
  no decision that close at ss. Open.

- **Count windows anchored at the start's error.** The windows sat half a ring period from the ck edge that
  clocked the first div edge, so a start at +47 ps that ran to -78 ps counted 17 in the tenth window (tt and
  ff in the CI run of commit c4760b7) while its error never left half a period of the reference. Fix: each
  window is anchored half a ring period from where that ck edge lies at zero error (the ck edge less its div
  edge's error). By hand on commit f2d3bf2 the loop bench counted 0 errors at tt, ss and ff.
- **vfine carries charge from cycle to cycle.** In the same runs vfine ran 0, +0.9 and -1.1 mV over the first
  cycles at tt and ended at -2.3 mV at ss and -2.6 mV at ff, so the straight-line fit that reads the
  transistors' own lock code moves by 4.5 codes with the cycles fitted (30.6 to 35.1 codes at tt). This is
  the likeliest cause of the expected lock code's 18.1 / 14.4 / 17.8 code bias (pending model_settling_vcm).
  It was not: both came from the DAC reference's settling, in the next note.
- **The DAC reference settled for 20 ns after the ring's release.** With the ring held, vring sits about
  60 mV below its running level (405 against 464 mV at tt), and at the release the sinks' drains couple that
  step into nref, which jumps by 10.5 to 11.0 mV and returns to its held level with its own time constant
  (7 to 12 ns, idac.sp). The DAC sinks more while nref is high, so every run's ring sped up by about 0.5%
  over its first 20 ns: a free run of the PLL alone at tt (band 16, DAC 1033, 2.5 ps) read 3.994 GHz 1 ns
  after release, 4.0106 at 9 ns and 4.0173 at 29 ns. The preset read its centre code 5 to 7 ns after release,
  so its code for 4 GHz, the behavioural ring fitted to it and the settling run's code all lay 20 to 25 codes
  above the settled ring's. In the transistor run the ring, less vfine's share, rose from 18.6 to 38.3 codes
  above 4 GHz over the first six cycles at tt (19.0 to 34.5 at ff, 22.1 to 39.9 at ss; loop bench by hand
  at commit 3022e95, schematic), which the straight-line fit of the lock code took in part as an offset and
  in part as vfine's charge. Fix: a 3 ns free run of the PLL alone reads nref's held level and its kick (an
  exponential fitted 0.5 to 2.5 ns after the release and read back to it), and the preset, the start run and
  the transistor run start nref that kick below its held level by `.ic`, so that the release leaves it at
  its running level. The preset holds its centre code 9 ns before its window, for the couplings. The
  transistor run's code is the preset's code for 4 GHz less the enabled pump's offset in lock (its shift
  of the fine path and the charge at the detector's threshold, as the model's warm start takes them), plus
  the offset chosen from the model. By hand at commit 5e9f72a (python3 benches/loop.py, schematic) nref
  then moved by 0.27 mV or less over the transistor run, the ring less vfine's share stayed within 0.7
  codes from the second cycle on, and the two fits of the lock code (from the first or the second cycle)
  agreed within 0.4 codes. The expected lock code lay 2.27 / 2.52 / 1.94 codes above the transistors' own
  at tt / ss / ff, the starts 13.8 / 18.2 / 14.4 codes above it (11.6 / 15.7 / 12.5 planned), with 5 / 4 / 5
  late and 4 / 5 / 5 early decisions judged, none against the error's sign, and model_error_pct read 2.22 /
  2.14 / 2.14% (15.2 to 20.9% before). In that tt run the start run stopped at 5 ps with a time step too
  small, which it had not done at the same code one commit earlier (guess with the reference held), so the
  tt transistor run ran at 4 ps (724 CPU-seconds against 638).
- **No operating point of the whole IP at ff, DAC 1061.** The first ff run with the reference held stopped
  in the operating-point guess (default tolerance): gmin and source stepping failed, as they did on the same
  guess with the reference left free, without KLU, under gear and with gmin at 1e-10, while the guess at the
  former code (1083) had converged. Fix: the guess is tried again with a 1e9 shunt on every node when 1e10
  finds no point; the ff guess then converged, and the deck at 1e10 and reltol 1e-4 found its operating
  point from that nodeset within 4 CPU-seconds. The guess also leaves the reference free, since it is only a
  nodeset and `.ic` holds the reference in the deck itself.

## Integral-path DAC (idac)

- **Low bits heavy at the main carry with the wider span.** With the diode at 29 fins and the former
  switches (32 LSB a fin from bit 5 up, fewer below), the low bits drop less across their switches and read
  1.29 LSB heavy against the MSB from 1023 to 1024, against 0.66 LSB at 41 fins (operating points at tt,
  25 C, vring at 0.43 V). Fix: every switch has twice its fins, which leaves 0.39 LSB.
- **Not monotonic at its carries.** The binary DAC of one-fin weak-inversion sinks (gm/Id 24 to 42 /V) stepped
  0.5 LSB at tt across midscale, and with 15 mV over the root of the fin count its DNL sigma there was about
  20 LSB. Fix: unary upper bits over binary lower ones, with every sink a stack in moderate inversion.
- **The 24-gate stacks made every PLL deck 7.4 times slower.** The first segmented DAC (63 unary elements of
  32 LSB, every sink 24 gates of 120 nm with one fin per LSB) had 2,085 transistors, and the free run of the
  PLL took 658 CPU-seconds against 88.8 with the former 35-transistor DAC. Fix: 31 unary elements of 64 LSB
  over six binary bits, with sinks of four lvt gates of 13.3 um and 16 fins per LSB, 367 transistors. Run
  side by side, the free run took 79.0 CPU-seconds against 57.6 with the former DAC (1.37 times). The
  CPU time of one deck moved by up to 30% between sessions on a loaded machine, so only runs made together
  are compared.
- **Row buses leaked at ss.** A variant of 279 transistors steered each sink onto one of two buses of its
  row, which the row lines sent to vring or the dump. A dumped bus with no sink on it floated toward vdd,
  and the off PMOS switches between it and the sinks leaked into every sink of the row at ss (75 nA with
  slvt, 38 nA with lvt). Without mismatch that read a DNL of 0.60 and 0.33 LSB at the first carry and a
  composition error of 3.8 and 2.1 LSB. Fix: every element keeps its own steering network, whose dump
  holds its sink.
- **m= on the long gates stopped the operating point.** With the weight as m= on 10 um gates, the operating
  point at full scale failed gmin and source stepping, and the PLL free run stopped at its first time step.
  The same weight in nfin converged. Fix: the weight is in nfin.
- **DNL sigma of 0.26 LSB at the carries.** Four gates of 10 um with 12 fins per LSB read an RMS DNL of
  0.26 LSB over the carries and eight seeds at tt, and 20 fins at 10 um read 0.25, since the weaker
  inversion took back what the fins gave. Fix: 16 fins at 13.3 um, which keeps the current per fin times the
  stack's length (0.21 LSB).
- **Gate leakage of the long sinks.** The sinks hold about 0.05 mm2 of gate. At tt the diode carries about
  6.0 uA of the 9.1 uA feed unit, and the rest leaks through the gates on nref, growing steeply with nref. Gates of 20 um with 12 fins per LSB read a
  span of only 27.6 feed units for 41 LSB of diode fins. Fix: the diode's fins are trimmed to the span at tt
  (27 LSB for 49.9 units). Open: the span follows the leakage, and reads 34.9 feed units at ss (125 C) and
  62.7 at ff (-40 C). The settling of nref's gate load at power-up has not been simulated.
- **Six-gate sinks slowed the operating point.** Six gates of 6.67 um with 12 fins per LSB (443 transistors)
  leaked less, with spans of 41.5 and 59.6 feed units at ss and ff for 31 LSB of diode fins, and read a carry
  DNL sigma of 0.17 LSB. But the PLL free run's operating point took 3,000 more iterations, and the run took
  178 CPU-seconds against 59.4 with the former DAC. We kept four gates.
- **Open: off switches leak at ss.** At ss (125 C) the drawn current at full scale and at the main carry
  differs from the composed transfer by up to 1.1 LSB, which we take to be leakage of the off slvt switches
  into the dumped sinks. It is smooth in the code and reads no DNL (0.03 LSB without mismatch).
- **Operating points of the whole cell need gmin stepping.** Direct Newton does not converge on the cell,
  so a 2048-code sweep is out of reach. Fix: the bench reads each element's current at the top gate of its
  stack at code 0, with the share that its switches carry to vring, and composes the transfer from them.
  Whole-cell points at full scale and on both sides of the main carry check the composition and every
  element's state against the decoder's table.
- **vring's current misread the transfer by 0.7 LSB.** The first check compared i(vring) between points and
  read a composition error of 0.73 LSB at code 1023, while the switches' sum agreed within 0.1 LSB. i(vring)
  holds Newton's current tolerance, a thousandth of the 0.46 mA, and a tolerance of 1e-5 did not finish a
  point in 10 minutes. Fix: the check compares the sums of the switches on vring.
- **Reference unit away from the feed's drain voltage.** With slvt stacks nref sat 70 mV below vring at tt,
  and the span read 52.6 feed units at tt and 57.7 at ss against the 49.9 of the fin ratio. Fix: lvt stacks.
- **ngspice notes inside printed values.** Notes on stderr landed in the middle of printed lines. Fix: the
  bench prints its values into files.
- **Second segmented DAC, not landed.** We tried again with the same 31 unary elements of 64 LSB over six
  binary bits, with sinks of two slvt gates of 30 um and 20 fins per LSB, a reference of 16 feed units into a
  diode of 425 LSB of fins, one decoding gate per element on the inverted row and column lines, one switch to
  vring and one to the dump per sink, and a keeper on every series inner node of the logic (393 transistors).
  A DAC bench of operating points (schematic, tt, the eight seeds of benches/mismatch.py) read a span of 77.06
  feed units (the fin ratio), a worst |DNL| of 0.63 LSB, a carry DNL sigma of 0.205 LSB, 0.005 LSB without
  mismatch and every seed monotonic (36 CPU-seconds), and spans of 78.96 and 76.79 units at ss (125 C, vring
  at 0.50 V) and ff (-40 C, 0.43 V). With keepers of 4 um, the oscillator bench at tt (schematic) found every
  operating point and ran to its end, but failed: a band step at -40 C moved the ring by 0.068% between its
  last two periods, over the 0.05% allowed. Its tracking room fell to 3.00% against 6.71% with the binary DAC,
  and the run took 1539 CPU-seconds against 482. The span is flat over temperature, while the binary DAC's
  grows from 80 to 93 feed units between ff (-40 C) and ss (125 C) and offsets part of the ring's drift (4.07%
  against 2.72% at tt). The sink array also adds 2.2 pF to vring at code 0 (2.9 fF at full scale, small-signal
  runs at 100 MHz), which slows vring's settling after a band step. The model bench's runs are in the notes
  below. The binary DAC therefore stays. A third attempt needs a span that rises with temperature as the
  binary one does, less capacitance on vring, and fewer devices for the decks' CPU.
- **Series steering switches left nodes without a DC path.** With the first attempt's networks of series
  switches, the inner nodes between two off switches stopped the oscillator bench's probe at tt (gmin and
  source stepping failed). With those nodes shunted by 1 Gohm in a test deck the operating point converged.
  Fix: one gate per element decodes its line, so the sink's top is the element's only switched node.
- **Series inner nodes of the logic.** The feed operating point of the oscillator bench (free ring, -40 C, tt)
  still failed with the decoding gates, and converged with the gates replaced by sources or with 1 Gohm on the
  gates' series inner nodes. Fix: an always-on keeper on every such node, to the rail of its pair. Keepers of
  4 um stopped the model bench's power-up run 0.4 ns into the supply ramp (time step too small at the bias
  core), and keepers of 1 um passed it. At ff a 1 um keeper carries up to about 4 uA.
- **A strong reference stopped the model bench's power-up run.** With 16 feed units into the diode, the
  power-up run stopped at 222 ns (time step too small at the bias core). A copy of it cut at 300 ns passed
  with 8 units, but the sinks' gate leakage then took 11% of the span at ss (74.8, 68.3 and 77.5 feed units at
  tt, ss and ff, against 83.3, 93.0 and 80.0 for the binary DAC, operating points at vring = 0.47 V). With 8
  units the model bench at tt then stopped on its DAC points, where an ngspice note from gmin stepping landed
  inside a printed value (point 110 of 128), as in the first attempt's DAC bench.
- **Why the second segmented DAC failed.** Read against the figures above, its failures fall to these
  causes.
  - Tracking room (3.00% against 6.71% at tt) came from the span over temperature. Its span was flat
    (76.79 to 78.96 feed units from ff at -40 C to ss at 125 C), while the binary DAC's grows from 80 to 93.
    The ring feed's temperature balance (Rct) was set with the binary DAC beside it, sinking half its span at
    the centre code, so a flat span left the band at the centre drifting 4.07% instead of 2.72% at tt, and
    that drift came out of the room. The third design below, whose span rises as the binary one's, reads
    the binary DAC's room again.
  - The settling check (0.068% at -40 C against 0.05%) was put down to vring's load: the sink array held
    2.2 pF on vring at code 0, against 2.9 fF at full scale, and vring settles more slowly after a band step
    at the code-0 end of the band sweep. That record does not show it was the only cause. For scale, the
    binary DAC itself reads 1.93 pF at code 0 and 0.50 pF at code 1024 (tt, 100 MHz, vring at 0.45 V,
    small-signal runs made for this note), most of it the sinks' gate-drain capacitance acting through
    their shared, undecoupled gate nref, and the oscillator bench with it read 0.032% at tt in a run made
    beside the third design's.
  - The operating points that failed or needed keepers came from the decoder's series inner nodes. Without
    keepers the oscillator bench's feed point at -40 C did not converge. Keepers of 4 um then stopped the
    model bench's power-up run 0.4 ns into the ramp, and the gmin stepping that the cell needed put ngspice
    notes inside the model bench's printed DAC points.
  - The CPU (1539 against 482 CPU-seconds for the oscillator bench) came from the device count, 393
    transistors against 24, about 2.9 CPU-seconds of that bench for each added transistor. The decoder and
    keepers were most of them.
  - The reference's strength, not the sinks, set the power-up stop at 222 ns (16 feed units), and the
    sinks' gate leakage set the 11% loss of span at ss with 8 units.

  A third design therefore needs a span that rises with temperature as the binary one does, a decoupled
  gate so that vring sees little of the sinks, no decoder or other series switch inside the cell, and few
  transistors.
- **Third segmented DAC, landed.** Seven unary elements of 256 LSB over eight binary bits. The logic decodes
  dac[10:8] and registers the thermometer lines dac_unary[6:0] with the code, so the cell holds no decoder
  (47 transistors). Each sink is an lvt device of 48 fins an LSB over an ideal source resistor (0.24 V at tt),
  so a threshold offset moves its current by about 1/0.28 V. The reference is 8 feed units from pfeed into a
  diode of 3072 fins over 2.7k, at three times the sinks' fin density, whose Vgs difference gives the span
  the binary DAC's rise with temperature, and nref carries 2 pF. A set line steers its sink into a follower
  dump from vdd. The figures below are from the schematic, and each binary figure beside them is from a run
  of the former tree made at the same time.
  - DAC bench (tt, eight seeds): worst |DNL| 0.467 LSB (seed 8, 1279 to 1280), RMS DNL over the carries
    0.158 LSB, 0.012 LSB without mismatch, the composed transfer within 0.014 LSB of every whole-cell
    point, span 756 uA (82.4 feed units at vring 0.46 V), 21 CPU-seconds.
  - Oscillator bench at tt / ss / ff: tracking room 6.57 / 2.81 / 2.45% (binary 6.35 / 2.81 / 2.46%),
    range_low 2.797 / 2.690 / 2.840 GHz, range_high 6.464 / 5.775 / 7.006 GHz, overlap 85.2 / 85.7 / 83.0%,
    settling check 0.029 / 0.022 / 0.033% (binary 0.032 / 0.037 / 0.039%), span 22.8 / 19.4 / 24.4% of
    fout, 555 / 646 / 568 CPU-seconds (binary 464 / 530 / 545).
  - Model bench at tt / ss: bandwidth 5.57 to 8.34 / 4.23 to 6.12 MHz (binary 5.96 to 8.91 / 4.57 to
    6.70), peaking 0.16 / 0.36 dB (0.11 / 0.29), lock time 3.78 / 3.82 us (3.80 / 4.00), 490 / 517
    CPU-seconds (456 / 491).
  - Loop bench at ff, settling run: locked, 4.63 ps over the last ten cycles (binary 3.82 ps), settled code
    1085.8 against 1086 expected, 1146 CPU-seconds for the settling run and 1449 in all (978 and 1311).
  - Noise bench at ss: 3.12 ps at N = 13 (binary 3.64 ps), the DAC's share of the variance 1.5% (29.5%),
    260 CPU-seconds (224).
  - The dumps draw the steered current from vdd: 0.32 mW for the DAC at tt and the centre code, against
    0.007 mW for the binary DAC, whose sinks drew only from vring.
- **The first cut had fifteen unary elements and too many lines.** A cell of 15 elements of 128 LSB over
  seven binary bits, at 16 fins an LSB, read an RMS carry DNL of 0.197 LSB over the eight seeds. It needed 22
  lines, and in the settling run's deck every line carries a kit buffer of six transistors with its
  parasitics, so with its cell it would have added about 30% to that deck. Fix: three unary bits at 48 fins an LSB,
  15 lines.
- **Switched-off sinks drew charge from vring at every carry.** A degenerated sink that is switched off
  loses its resistor drop and its drain, and both are recharged from vring when it comes back. Toggling 1023
  and 1024 in the 15-element cell drew 25 fC a toggle (DAC alone at tt, vring held), against 3.0 and 1.3 fC
  for the binary DAC, about 17 LSB over one reference period, so a sigma-delta dithering across a carry
  would see a step of that size. Fix: each sink is steered into a follower dump that holds its drain near
  vring; the landed cell draws 2.9 and 3.2 fC a toggle there.
- **The dumped drains kick nref.** The dump's level differs from the on-state drain by -30 to +90 mV over
  the corners and temperatures, and a step of half the span moved nref by up to 9 mV, which recovers with
  nref's time constant of about 10 ns (2.5% of the step 1 ns later at ff, DAC alone, vring held). Fix: dumps
  of half the switch's fins, which leave 1.4% at worst 1 ns after such a step. The same coupling, through the on sinks' Cgd,
  moves nref by 10.5 mV when vring rises at the ring's release (model bench's ring deck at tt, rerun with
  nref saved); nref then drifts down by about 0.7 mV a ns through the Kf windows. Open: it reads Kf 6% low
  at tt (2.27 against 2.43 GHz/V) and 8% low at ss in the model's fit, and gives the ff settling run a
  start error of 51.6 ps (6.9 ps with the binary DAC). 10 pF on nref cuts that drift sevenfold, but in a
  power-up run of the bias and the DAC alone (code 1024, vring held) it leaves the DAC 75 LSB off at the end
  of the 100 ns bias wait at tt, where 2 pF settles to 0.1 LSB (0.4 LSB at ss). A lower-impedance reference
  would take both out.
- **A capacitor on nref stopped the ff settling run in the first cut.** With the 15-element cell, without
  dumps and with 2 pF on nref, the ff settling run stopped at 7.06 ns with a time step too small; the same
  deck without the capacitor ran past it. The landed cell, with dumps and 2 pF, ran the same run to its end.
  The cause was not found.
- **A DC sweep of the codes left a point at 1e18 V.** The DAC bench's first form swept an index through the
  codes in one DC analysis. On seed 5 at tt the point at code 1500 came out with node voltages near 1e18 V,
  which ngspice took as converged, and every later point stayed there, since a sweep starts each point from
  the one before. Fix: one operating point a code, each solved from scratch, with the reference gate checked
  between the rails at every point and the composition checked against the whole cell.
- **Every operating point of the cell needs gmin stepping**, as the binary DAC's does (about 90 ms a point
  at tt), so 2048 codes for the nominal cell and eight seeds would take about half an hour. Fix: the bench
  solves 28 codes a variant (code 0, each element switched off in turn, the codes below the carries and four
  mixed codes) and composes the rest.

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
  moved -0.012% per LSB, with the opposite sign. The qgen bench showed it as model_duty_error_pct. A
  calibration on transistors would drive dcc to an end. Fixed by moving the detector (below).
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
  the fold-back listed under the duty corrector and delay line. Found to need dcc at 63 as well (below).

- **The duty trim could not move what its detector saw (first design).** The detector compared the filtered
  duties of ck0 and ck180, which the interpolators hold near 50%. Fix: the detector moved to the rising-edge
  spacings that dcc does move. It compares ck0 to ck90 with ck180 to ck270 (the skew), through a NAND that is
  low from one rise to the next, so the phases' own duty drops out. In tt probe runs of the lane at 50% input
  duty, dcc 8 and 56 gave spacing errors of +1.40, -0.89, +0.89, -1.41° and -0.53, -0.83, +2.99, -1.63°, so
  dcc moves the first and third spacings against each other and hardly the others.
- **The chop swapped only the comparator's inputs, behind the filters.** Fix: the chop swaps the phase pairs at
  the detector's input, so the gates, the filter and the comparator input of each path change sides together.
  The input switches stay outside the chopped path.
- **Trip points equal in both chop states came from the bench.** The detector deck started its clocks one
  after another, and the path fed first had one more pulse through the filters. With the new detector this
  read as -0.84 and -1.03° of skew at tt (chop low and high) with the decision at 6 ns, the same at 6.06 and
  6.13 ns, so it was no ripple, and -0.47° at 9 ns. Fix: every clock of the deck starts at its steady state,
  and the decision is taken at 9 ns. The trips then read -0.09° in both states at tt and ff. The former
  deck's 49.77% duty trips at every corner were most likely the same start-up transient.
- **Duty detector ripple** (1.2 mV at tt and 4.6 mV at ff with two poles, listed above). Fix: a third pole of
  50k/20 fF. The estimate at the fundamental is below 0.05° of skew, against about 0.5° with two poles. The
  slowest pole is now 3.7 ns at tt and 5.3 ns at ss, which leaves 4% and 10% of a code step at the decision,
  three reference cycles after the step.
- **The delay line's stop at ss and N = 19 was a pair of codes the calibration never sets.** With dcc at 32
  the copies gave θ = 48.9, 123.1, 137.9, 137.5 and 133.2° at dly 0, 32, 48, 56 and 63 (every code toggled),
  so 75 to 105° lies between codes 0 and 32. The stop was the copy with dcc and dly both at 63. Fix (bench): the
  copies hold dcc at 32, and the dcc characteristic comes from whole-lane runs at dly 32. The fold-back above
  dly 48 remains, but at ss every code above 32 lies beyond 105°, so the search never goes there.
- **At ss the duty search cannot find its trip, because it runs at dly 32 (θ = 108°).** In the ss, 50% run
  the skew at dly 32 was -2.71, -1.48 and -4.46° at dcc 0, 32 and 63, never above the trip (-0.28°), so both
  searches ran dcc to 0 and cal_fail was set. At the delay search's result (dly 23, θ = 90.5°) the same dcc 0
  gave a skew of +0.89°, 3.6° away from the dly 32 value, with rising spacings within 1.46° and falling ones
  out to 9.19° (ck1p at 36% duty). The duty trim and the delay trim interact at ss, and the order that the
  architecture gives (duty, then delay) leaves the duty search at the wrong θ. Open. A delay search ahead of
  the duty search, or a delay line whose middle code sits nearer 90° at ss, would take it out.
- **The trim's centre is not where the outputs need it.** At tt the skew crosses the trip near dcc 4 to 8 (45
  and 50% input duty, ck1p at about 44%), and at ff near dcc 13 to 16, so the codes use the lower quarter of the
  range. Open: a fixed offset in the DAC (its code-32 sink) would centre it once the ss interaction is settled.
- **Under mismatch the trim cannot reach the lane's own skew, though the chop now cancels the detector's
  offset.** Seed 7 read +3.09 and -3.47° of skew in the two chop states (seed 1: -4.22 and +3.47°), so the
  offset changes sign as intended. But the lane's skew at the mid codes was -6.7° (seed 7), the trim reaches
  about 3.7° at tt, and for seeds 7 and 1 the skew rose with dcc where it falls without mismatch. Seeds 7, 1
  and 2 set cal_fail, with 9.35, 5.50 and 6.15° after trim. Seed 4 (trips -1.78 and +1.03°) met 1.19°. Open: the trim needs far more reach on the
  rising-edge spacings (the interpolators turn a percent of input duty into 0.14 to 0.5° of skew, against
  3.6° for linear interpolation), or the lane less mismatch.
- **At ss and N = 19 the duty search runs at θ = 122°** and ends at dcc 63 with cal_fail (4.46° after trim).
  The bench now runs to its end there. Open, with the ss interaction above.
- **The duty detector's trip on the running lane changes with the chop.** In the calibration on transistors at
  tt and 50% input (`make qgen-transistor-cal`) the chop-low search placed the trip between -0.081 and +0.054°
  of skew and the chop-high search between -0.483 and -0.349°, while the trip decks give -0.19 to 0° in both
  states. The mean of the two searches cancels most of it, and dcc ended at 31 against the qgen bench's 30.
  Open: which difference between the decks' 50% clocks and the phase buffers' outputs gives it.
- **The qgen bench drove the lane's code pins through 300 ohm from ideal sources.** Driven by the kit buffers
  as in the IP, dly5 swings between 0.68 and 0.74 V with the delayed chain's edges, and θ at dly 32 is 0.76°
  lower (90.11 against 90.87° at tt). Fix: the kit buffers in every lane deck (see the current-mode lane below).
- **A relative `--dir` left the bench's decks without device models.** The start-up file that loads the
  BSIM-CMG model was named by a path relative to the folder that the bench started in, while ngspice runs in
  the deck's folder, so `python3 benches/qgen.py --dir build/qgen_tt50` stopped on its first detector deck
  (no model pmos_lvt). Fix: the run folder is made absolute in `benches/common.py`.

## Quadrature generator lane, current-mode interpolators

The lane was rebuilt after the third design review (T-2 to T-5, T-10): current-mode interpolators with resistor
loads and tails, AC-coupled self-biased phase buffers, the duty trim at the output buffers, the delay search
ahead of the duty search. The entries below were met while building it, in by-hand runs of the schematic.

- **The integrating interpolator's node drifts with the input duty (T-2, repeated).** The review's check at ss,
  dcc 0 (pi 1a at 0.72 to 0.91 of vdd, pi 1c at 0.10 to 0.32) follows from the charge balance: with inputs at
  duty d the node's mean current is I(2 - 4d), and nothing but the sources' triode region stops it. A common-mode
  servo on (x_a + x_c)/2 would not stop it, since the complementary pair drifts differentially. Fix: each
  interpolator steers resistor tails into resistor loads, which hold a DC level whatever the duty. The loads
  span 0.60 to 0.99 of vdd, because the pairs' sources follow their rail-to-rail gates a Vgs down; the plan's 0.2
  to 0.8 is not met by the loads, and no node rails or drifts. Open as a plan item: attenuated AC-coupled gates
  would let the loads sit lower, at the cost of swing and of the tails' matching.
- **The first phase buffers with a strong cross pair latched at ff.** With the cross pair at two fins the
  transient stopped with a time step too small on the bias core 0.2 to 1.3 ns in, because the pair's
  regeneration flipped the slicers' outputs against their inputs. Fix: a weak cross pair (one fin at 40 nm).
- **Without its cross pair the buffer's duty moves with the slicer's trip** (52.5% at ss in a core deck). Fix:
  the weak cross pair, and output driver ratios of 5/3 and 9/7, which brought the replayed outputs within 0.2%
  of 50% at tt and ss (the lane's run at ss had read 51.5%).
- **Stage 2 in its linear range turned the delay line's θ into quadrature error.** With stage 1 feeding stage 2
  directly, θ = 80° gave 9 to 10° of spacing error, as unequal first-stage amplitudes pass through a linear
  interpolator. Fix: buffers (pibuf) between the stages restore rail-to-rail edges, so stage 2 works on the
  centres of the first stage's pulses. θ = 80° then gave 3.6 to 4°, which the delay search removes.
- **Mirrored tails would mismatch the pairs' weights.** A 16-fin mirror in moderate inversion has about 7% current
  sigma, about 2° of phase. Fix: resistor tails, whose current follows the switched pair's source.
- **The AC-coupled nodes took nanoseconds to settle from the operating point.** The coupling capacitors start with
  the charge of the static clock state, 0.1 V off their running level, and the duty corrector's loop took about 5
  ns at tt and 8 ns at ss (the corrector alone, 30 ns runs). Fix: the preset starts every interpolator load at its
  running mean and the corrector's feedback at 0.49 of vdd (its level at every corner), and the corrector's filter
  capacitor is halved to 30 fF, so that it settles within about 5 ns at ss.
- **The operating point failed under mismatch with one set of holds and converged with another.** Seed 4 failed
  with the duty corrector's outputs held at mid-rail, where every delay-line inverter sits at its trip; seed 3
  failed with the delay lines and loads held, seeds 2, 5 and 6 with only the corrector's outputs held; the whole
  lane at ff failed until the phase buffers' drivers were held as well as their slicers. Fix: the corrector's
  outputs are held at logic levels, the drivers are held, and a failed point is tried again with only the
  logic-level holds.
- **The dcc code moved the skew the other way at ff** when it acted at the input corrector (-1.67, 0.38 and
  1.90° at dcc 0, 32 and 63 against +4.5, 0.1 and -3.2° at tt), because the lane's AC coupling removes most of
  the input duty and leaves a small second-order effect of either sign. Fix: the code moved to the output
  buffers' balance (binary-weighted resistors into the two self-bias nodes), whose sign holds by construction.
  The input corrector keeps its loop and no longer takes a code.
- **Under mismatch the duty detector's offset exceeded the trim's reach.** Seeds 2 and 5 read -9.5 and +7.3°,
  and -6.1 and +3.9° of skew at the two chop states, so a chopped search ended at a code end and set cal_fail.
  The comparator's 8-fin pair has 7.5 mV of offset sigma, about 4° of skew at 1.9 mV a degree. Fix: a 32-fin pair
  and twice the trim's reach (about 9° either way at tt).
- **The duty trim follows θ.** At ss, dly 32 gives θ = 108°, and the lane there showed a spacing error of about
  6° between the odd and the even phases, which the duty detector cannot see. Fix: the calibration searches dly
  first and dcc after it, and the bench measures the trim's characteristic at the chosen dly.
- **Under mismatch the spacing that the duty detector cannot see remains** (ck90 to ck180 against ck270 to ck0).
  On seeds 1 to 5 with the 8-fin comparator, the trimmed figure was 2.16 to 2.89°, set by that spacing or by the
  odd against the even phases. Open: a second detector on the rotated phases with its own trim, searched after
  the duty trim.
- **The replayed buffer decks cost more than a lane run** when their sources carried every recorded point,
  because each point is a breakpoint. Fix: one period resampled at 64 points, the same grid on every source.
- **No operating point of the whole lane at ff.** The model bench's lane run at ff (50% input duty, N = 16,
  dcc and dly at 32) found none with the lane's holds, with the holds cut to the duty corrector's outputs, or
  under gear, and ngspice reported singular matrices at internal nodes of the duty corrector and the delay
  banks. The trip and copy decks of the same run converged. With every node shunted by 1 Gohm instead of
  10 Gohm the point converged, and the same change moved the tt lane run's spacings by under 0.01° (skew
  -0.300° against -0.298°). Fix (bench): a lane deck whose every try fails at its operating point is run once
  more with the 1 Gohm shunt, and the benches print that fallback. The cause in the circuit is not analysed.

- **Trips read before the detectors' filters settled.** The trip decks decided at 2.5 ns, where the filters,
  started at the linear mean of their inputs, had not settled: the skew trip read -0.69 degree at tt and -1.19
  at ff against -0.06 from 15 ns on, the same in both chop states, so the chopped search kept the error and the
  codes inherited it. Fix: the decision at 15 ns, where searches at 15 and 20 ns agree
  (`tools/trip_settling.py --at 2.5,6,9,15,20`, seven steps, schematic). At ff and 50% the bench then chose
  dcc 32 against 34 and gave 1.87 degrees against 2.09. A test at tt (tests/test_trip_settled.py, 175
  CPU-seconds) finds the chop-low skew trip and the theta trip at 15 ns to 0.06 degree and checks that a deck
  deciding at 45 ns flips within 0.1 degree of each.
- **The trip bisection's midpoint taken as exact.** Five steps left 0.5 degree of skew and 0.94 degree of
  theta in the final bracket, near one dcc code at ff. Fix: seven steps (0.125 and 0.23 degree), each trip
  printed with its final bracket.
- **A failed calibration still measured as a pass.** The bench measured the lane at whatever codes the logic
  left, with or without cal_done. Fix: a point without cal_done or with cal_fail fails the qgen bench after
  printing its figures, and qgen_mismatch prints every seed and then fails naming each such seed.
- **window_error_deg measured the bench's serializer.** It came from dout's single-1 pulses, and the serializer
  alone on ideal phases (50%, exactly 90 degrees apart) gives windows of 90.49, 89.99, 89.28 and 88.24 degrees
  at tt (1.76 degrees; 2.65 at ss and 1.71 at ff). Fix: window_error_deg from the phases' own edges (fall of
  ck(k) less rise of ck(k+90)), with the dout figure printed beside it as serializer_window_error_deg and the
  ideal-phase run as serializer_ideal_window_error_deg. At 50% input the phases' windows give 2.22 degrees at
  tt, 0.60 at ss and 2.63 at ff, where dout's pulses give 4.47, 3.53 and 3.78 (python3 benches/qgen.py --duty
  50 on commit 277f04a, schematic).
- **The lane decks drove the code pins through 300 ohm from ideal sources.** Fix: every code and control pin of
  the lane, the delay-line copies and the replayed output buffers is driven from an ideal source through
  BUFx2_ASAP7_75t_R in its CDL view, the cell that top/cavquad.sp puts on every lane control. At tt and 50% the
  lane at the codes it had chosen before (dcc 31, dly 31) then read θ = 88.94 against 89.31 degrees and qerr 0.95
  against 0.73 (0.64 against 0.41 untrimmed). At ss the delay search moved from dly 23 to 24 and qerr from 0.48
  to 0.80 degree, and at ff qerr moved from 1.87 to 2.11 (python3 benches/qgen.py --duty 50 on commits 3022e95
  and 277f04a, the latter with the deck changes of the next entries, schematic).
- **No operating point of the delay-line copies with the kit buffers.** Fix: every buffered pin is held low
  through the operating point, where every code starts.
- **Trap stopped at ff with the dly pins on kit buffers**, at 1.36 ns of the untrimmed run and 8.55 ns of the
  trimmed one, each time at node ck, and gear stopped too, so the bench fell back to half the step and took 547
  CPU-seconds against 364. The delay banks kick the dly pins (dly5 0.71 to 0.78 V at ff), and ck was a bare
  1 kohm node in the lane deck. Fix: ck's 1 fF wire of top/pll.sp in the deck (462 CPU-seconds, two runs still
  fell back) and a charge tolerance of 1e-16 in the lane deck, which at tt took no more CPU and moved the
  spacings by under 0.02 degree. The bench then took 341, 328 and 386 CPU-seconds at tt, ss and ff against 352,
  340 and 364 without the buffers, and only the copies' deck fell back at ff (fewer holds), as before. A 1.5 ps
  step (43 s against 31 s for one lane run) and the buffer's extracted view (no operating point at tt, runs
  crawling at ss and ff) were tried and not kept.

## Integration of the revised blocks

- **The segmented DAC did not converge in the PLL decks.** The segmented DAC of four-gate stacks (367
  transistors, worst |DNL| 0.53 LSB over eight seeds at tt in its own bench) left the operating points of the
  oscillator bench's probes, the model bench's DAC points and the settling run at ff without a solution (singular
  matrix at the stacks' and the decoder's inner nodes; gmin and source stepping failed). With the binary DAC the
  same settling deck converged at once. Its span also followed the sinks' gate leakage, 34.9 to 62.7 feed units
  from ss to ff. The binary DAC therefore stays in the PLL, and the segmented design is not landed.
- **The settling run's ring model sees vfine against a fixed vcm.** The gm cell is now differential against
  vcm, while the behavioural ring's load still takes vfine less the vcm that its fit found, and the bench still
  moves the settled code by the pump's vcm shift. The lock figure is unaffected because the integral path absorbs
  the static offset, but the expected settled code carries it. The transistor run's expected lock code now
  drops only the part of the shift that the gm cell does not see (the model fit's shift referred to vfine),
  which put it within 2.6 codes of the whole IP's own at tt and 0.6 at ss. Open: give the ring model a vcm port.
- **The quadrature benches and the transistor run would not fit CI's CPU.** The quadrature bench takes about 75
  CPU-minutes for its nine points, its mismatch run about 60 and the transistor run 22 to 30 a corner, against a
  whole `signoff run` of 180. Fix for now: the quadrature benches run by `make qgen` and `make qgen-mismatch`,
  with their results in `doc/qgen.md` and `signoff/pending`, until they pass and their costs come down. The
  transistor run is part of the loop bench in `signoff run` since the budget grew to 420 CPU-minutes (see
  Transistor run for its cost).
- **The fit took the DAC's current with its reference on pbias.** Once the DAC mirrored the filtered feed gate,
  the loop bench's operating points for the DAC still tied its reference to the constant-gm line, 46 uA off at
  ss (125 C) and 54 uA the other way at ff (-40 C). The settling run's ring then ran about 1% fast at ss and held
  a static error of 423 ps. Fix: the fit's DAC points take the reference on pring, which the filtered gate equals
  at DC; the ss settling run then locked at 8.4 ps.
- **The planted DAC-wrap fault no longer applied.** Its patch removed the overflow check from the line that
  registered dac, which the thermometer decode moved into `dac_next`, so `signoff run`'s faults check stopped
  with the patch's hunk rejected (CI run of the commit that merged the segmented DAC). Fix: the patch takes the
  check out of `dac_next`, which now feeds both dac and its unary lines.
- **The model bench's power-up run stopped under trap** in the new bias start-up during the supply ramp at tt.
  Fix: gear for that run.

## Noise budget

- **The ring feed filter's resistor sets the random jitter.** The noise bench estimated 8.94 ps at ss
  (N = 13) against the specification's 4.0 ps, and 92% of the variance is the thermal noise of Rfilter (2 M at
  ss) reaching vring through the feed mirror, 2.3 nA/sqrt(Hz) below the filter's pole near 100 kHz. The loop
  removes little of it there, because only the proportional path acts and the bang-bang gain falls as sigma
  grows. In the same budget, with the noise decks rerun on a copy of the ring cell, a 2 pF Cfilter gives
  3.26 ps and 5 pF gives 2.37 ps. A quarter of Rfilter with four times Cfilter gives 4.64 ps, and a 1/64 LSB
  tracking step 6.25 ps. Fix: 400k with 3.2 pF, which met ss only (next entry).
- **The feed filter's kT/C set the jitter at tt and ff.** With 400k and 3.2 pF the estimate read 5.42 ps at
  tt and 8.25 ps at ff (feed 72 and 86% of the variance, CI run of commit 8757ab5) against 3.64 ps at ss,
  since ss meets only through its R and C spread of 1.2, which lowers the pole to 86 kHz, while at ff the
  spread of 0.8 raises it to 194 kHz, where the loop removes little. Fix: the pole at 28 kHz (20 at ss, 44 at
  ff), first as 400k with 14 pF (2.92 ps at tt and 3.38 ps at ff, noise bench by hand on the former settle
  switch), then as 200k with 28 pF for the leakage drop's sake (see Ring feed and fine path): 2.80 / 2.67 /
  2.99 ps at tt / ss / ff, feed 11 / 6 / 25% of the variance (`signoff sim` of the noise bench at each
  corner on commit 31f7787). The DAC's own devices now lead at every corner (42 to 54%).
- **Kick phases bunched.** The first kick run placed its kicks from a guessed 250 ps period, and with the ring at
  257 ps at ss the phases left a 0.6 rad gap just before the nodes' rising edges, where the ISF peaks. The fit
  residual was 9% and the 2 fC kicks read 0.93 of the fit. Fix: a 3 ns run first finds the period and every
  node's edge, and the kicks are stratified in phase (residual 8.4%, linearity 1.04).
- **Lane chain not settled at ss.** The noise bench's lane chain first ran eight periods, and at ss and
  N = 16 the second stage's output slope still moved 1.2% over the last one (6.255 to 6.181 mV/ps), as the
  buffers' self-bias settles more slowly with R and C at 1.2. Fix: sixteen periods. In a run by hand of 24
  periods at ss (N = 13 and 19), both stages moved under 0.1% a period from the twelfth on.
- **Slicer ahead of its input at ff.** The bench first looked for the buffer's slicer crossing after the
  pi's output crossing, and at ff and N = 13 found none, because the slicer's AC coupling and self-bias lead
  the phase and it crossed 31 ps ahead. Fix: the slicer's nearest crossing of the expected sense within a
  quarter period, with its offset printed.
- **Relative run folder.** `benches/noise.py --dir build/noise_ss` failed on its first deck, since ngspice
  runs inside the folder and was handed a relative path, and the decks include the header and netlist by
  path. Fix: the run folder is made absolute (every bench's by-hand runs).
- **Noise plots read by name.** ngspice numbers its noise plots after other analyses' plots, so a deck that ran
  an AC or operating point first had no plot noise1. Fix: each analysis's density plot is taken with
  `setplot previous`, and a table with under four frequencies fails.


## Margins: doubled wire loads and range crossings

The runs are `make wire2` and `make crossings` on commit 0a8bb2a, schematic, against the clean-clone CI run of
the same commit (`doc/wire_loads.md`, `doc/crossings.md`).

- **Balance at ff with doubled loads.** pump_detector_balance reads 3.32 ps at ff (2.30 at wire = 1), while ss
  falls to 0.49 ps. The PFD drivers' delays grow with their wire loads, and the pump's source and sink
  mismatch does not, so the two terms no longer cancel at the same corner. Not mended. The fix is the pump
  whose currents match at every corner, the next attempt at the balance row.
- **Mismatch with doubled loads.** quadrature_error_mismatch reads 3.87 degrees at wire = 2 against 3.17. The
  cause is the same untrimmed spacings as at wire = 1, and it waits on the output-phase detectors.
- **Balance at the crossings.** The balance misses at ss and -40 C (3.16 ps), ss with R and C at 0.8
  (11.93 ps) and ff with R and C at 1.2 (4.51 ps). The first is the ss pump mismatch. The other two were not
  analysed.
- **Balance bench timed out at ff with R and C at 1.2.** The four crossings ran at low priority beside the
  wire-load sweep, and the balance bench passed signoff's 10-minute patience. Run again alone, it ended
  normally. Fix: none needed in the bench, but the crossings should not share the machine with another sweep.
- **ss with R and C at 0.8.** The ring's capacitors shrink, every band runs fast and the lowest band stops at
  3.44 GHz, so range_low and tracking_room (-7.71%) miss and the model holds no lock in 8 us. No mend tried.
- **ff with R and C at 1.2.** The oscillator bench stops on its own settling check (the ring moved 0.060%
  over the last two periods of a window against 0.05%), and the model bench's ring window at band 24, code 512
  gives two edges. Neither cause was analysed.

## Quadrature generator with frozen codes

The calibration trims the lane once and freezes dly and dcc, and the die then moves over -40 to 125 C and
0.665 to 0.735 V. The qgen_hold bench runs the lane at those ends with the corner's codes.

- **The outputs followed theta once dly was frozen.** On the lane of commit 36e5885 (signoff sim of qgen_hold,
  schematic) the held error reached 5.34 degrees at tt (-40 C, 0.735 V), 6.40 at ss (-40 C, 0.735 V) and 2.87 at
  ff (125 C, 0.735 V), against 0.95, 0.80 and 2.11 at the calibration point. Two causes added up. The delay
  line's theta at a fixed code moved about 9% of the bank's delay over the ranges (tt, dly 32: 82.5 to 98.4
  degrees), since each stage's delay came from an inverter's on-resistance. And the interpolators pass 0.4 to
  0.6 degree of odd against even spacing error a degree of theta: with RL*CL near 40 ps the loads nearly settle
  between the two inputs' crossings, so a crossing follows the later input. In an interpolator deck fed ideal
  phases at tt, theta = 80 degrees gave 7.4 degrees between the first stage's phases and 5.5 at the outputs.
- **At ff the outputs were 2.3 degrees off at theta = 90.** The same runs gave 0.41 degree at dly 32 (theta
  82) and 2.17 at dly 37 (theta 90), where the calibration stops, and 2.57 at 55% input duty with the
  serializer's data at 1, 0, 1, 0. The interpolator deck on ideal phases read 0.15 degree at theta = 90, so
  the offset came from the delay line's edges, whose rises lagged their falls at ff (ck2p high for 47% and
  ck2n for 45%) and left both gates of a pair low for about 10 ps. The delay line below, whose weak cross pairs
  tie each chain's two sides together ahead of its drivers, removed it (0.39 degree at ff and 50%).
- **First attempt: load capacitance of the interpolators.** With the lane by hand at the frozen codes of the
  calibration at each corner's point (old delay line), CL of 60, 80, 100, 120 and 150 fF gave 3.86, 3.13, 2.49,
  2.02 and 1.68 degrees at ff, 125 C, 0.665 V, and 1.27, 0.91, 0.73, 0.85 and 1.53 at ss, -40 C, 0.735 V. Past
  100 fF the ss loads swing under 30 mV a side and the phase buffers' delay starts to follow the amplitude.
  100 fF alone left the ff held point at 2.50 degrees (qgen_hold by hand at ff). Also tried: 100 fF on the first
  stage with 20 fF on the second (-1.45 degrees at ff, -2.32 at ss, the second stage then flips its sign at
  ff), and RL of 2k with 80 fF for more swing (2.60 degrees at ff). None kept.
- **Second attempt: a delay line with resistor-set stages (kept).** Each chain is four stages of an inverter
  into an ideal resistor (12k, 10k on the last) into a node loaded by the MOS-gate bank, with the reference
  chain carrying the same bank devices held off and weak cross pairs ahead of the drivers. On copies of the
  duty corrector and delay line at N = 16, theta at the code nearest 90 degrees moves 86.8 to 88.4 degrees at
  tt, 88.7 to 90.8 at ss and 87.7 to 89.7 at ff over the held points. Steps are 1.5 to 3.0 degrees a code at
  N = 19, theta at dly 0 is at most 51 degrees at N = 19 and at dly 63 at least 142 degrees at N = 13. The first
  try, 10k in series with each weak inverter of the old chains, cut the drift 2 to 2.6 times but raised theta
  at dly 0 to 70 degrees at ss and N = 16 and stopped the delayed chain at ss and N = 19. Four stages at 12k with
  the bank spread over them gave steps of 3.4 to 3.8 degrees where bit 2 turned on. With bit 3 moved to the
  last stage, 9k there left it light (1.3 degrees from code 7 to 8, 3.5 from 15 to 16 at ff), and 10k brought
  every step to 3.0 degrees or less. The character deck's operating point at ss, -40 C, 0.735 V and N = 19
  does not converge, on the old delay line too; no bench runs that point.
- **Third attempt: both together, not kept.** The new delay line with 100 fF loads held every point within
  0.25 / 0.32 / 0.40 degree at tt / ss / ff (qgen_hold by hand), but qgen_mismatch at tt read 1.30, 3.87,
  1.62, 1.40, 3.49, 3.23, 1.22 and 2.18 degrees on seeds 1 to 8, against a worst of 3.17 on the CI lane; seed
  2's error lies in the untrimmed ck90 to ck180 against ck270 to ck0 spacing, and the cause was not analysed further. At 50 fF the ff held worst
  was 0.93 and seeds 2 and 5 read 3.67 and 2.10. The loads went back to 20 fF.
- **Result.** The new delay line with the 20 fF loads, by hand on the schematic (qgen_hold at tt, ss and ff,
  the qgen bench at ff, 55% with the serializer's data at 1, 0, 1, 0, and qgen_mismatch): the held worst is
  1.45 degrees at tt (-40 C, 0.735 V), 0.56 at ss (-40 C, 0.735 V) and 0.71 at ff, the calibration points
  read 0.78 / 0.34 / 0.39, the toggling data 0.81 at ff and 55%, and qgen_mismatch at tt 1.05, 3.27, 0.92,
  0.57, 0.77, 1.26, 1.40 and 1.51 degrees on seeds 1 to 8 (seed 2 still above 2.5).
- **Cost.** In the clean-clone CI run of commit 3183056 the rows held (held worst 1.45 / 0.56 / 0.71 degrees,
  toggling data 0.63 to 0.81 at ff), but qgen_mismatch took 57.9 CPU-minutes against the 50 allowed one bench
  (46.0 in the CI run of commit 0a8bb2a). Run alone on seed 2, the new delay line's 104 transistors (56 before)
  cost 48 against 42 CPU-seconds in the untrimmed lane and 33 against 22 in the delay-line copies; the rest of
  the rise was not traced. Not mended yet (`signoff/pending`, qgen_mismatch_cpu).
