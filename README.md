# cavquad

cavquad is the clock IP of a 16 Gb/s-per-lane die-to-die transmitter with a forwarded clock, on the ASAP7
predictive kit at 0.7 V. A hybrid ring PLL multiplies a 250 MHz reference by N = 13 to 19 (3.25 to 4.75 GHz,
4 GHz at N = 16), and each lane's quadrature generator turns that clock into four phases 90 degrees apart for
its 4:1 serializer. Every analog block is a hand-written transistor subcircuit in `cells/`, the logic is
synthesisable SystemVerilog in `rtl/`, and the benches are plain ngspice decks and scripts in `benches/`.

```
 ref_in -50R-[refbuf]- ref -+-[pfd]=up/dn=[cp]-- vfine (Rp to vcm, Cp2) ---------------+
                            |                                                           v
                            +-[bbpd]- early -> logic: accumulator, sigma-delta -> dac -[idac]-> vring
                            |                  band search, lock, registers -> band ---> [vco] 4-stage ring
                            +- div <-[divider: TSPC 2/3 + counter]<- ck <-[outbuf]<--------+
                                                                      +--> qgen of each lane
 qgen: ck -[dcc]-[dcdl]- 0, theta, 180, theta+180 -[pi]-[pi]-[phbuf]- ck0 ck90 ck180 ck270 -> serializer
       detectors: [dcd]+[strongarm] -> duty_hi, [qed]+[strongarm] -> quad_hi
 [bias]: resistor-referenced constant-gm mirror with start-up -> pump, lane; PTAT + Vgs/R line pring
        -> ring feed and DAC through one RC filter (pfeed); vcm from a biased follower
```

The proportional path is analog: the PFD and a binary-weighted pump (N units of 10 uA) drive Rp and Cp2 on the
fine-control node, and a differential gm cell (vfine against vcm, with a tail from the bias) adds that to the
ring's supply current. The integral path is digital: a
StrongARM samples the divided clock at the reference edge, and the logic's saturating 11.8 accumulator with a
first-order sigma-delta drives an 11-bit current DAC beside the ring's feed mirror, mirrored from the same filtered feed gate.

## Results

Every figure below comes from the schematic (no analog block is drawn on this kit) and names the run that
made it. The rows are those of `signoff/cavquad.limits.toml` and the project's own rows in
`signoff/cavquad.toml`; what is not met yet stands in `signoff/pending` with its figure and cause. The
figures of the bench rows are from the CI run recorded at the end of this file, except the oscillator's
(range, overlap and tracking room), which come from one hand run of `benches/vco.py` a corner after the
DAC span was widened.

| Row | Limit | tt / ss / ff | Run |
|---|---|---|---|
| range_low | 3.25 GHz or lower | 2.794 / 2.674 / 2.834 GHz | `benches/vco.py` run by hand at each corner with the widened DAC, worse of -40 and 125 C |
| range_high | 4.75 GHz or higher | 6.442 / 5.755 / 6.994 GHz | same runs |
| band_overlap | 20% or more | 85.1 / 85.4 / 83.2% | same runs |
| tracking_room | 1% or more | 6.71 / 2.41 / 2.24% | same runs |
| divider_counts (project row) | 0 | 0 / 0 / 0 | `benches/divider.py` |
| loop_bandwidth | 2 to 12 MHz | 6.87 to 9.37 / 5.53 to 7.63 / 6.82 to 9.46 MHz over N | `benches/model.py` by hand at each corner, the real-number model, every N |
| peaking | 2 dB or less | 1.57 / 2.24 / 1.70 dB, not met at ss | same runs, 0.3 ps assumed at the detector |
| lock_time | 5 us or less | 3.50 / 3.52 / 3.36 us, worst N | same runs, cold start at every N |
| random_jitter | 4 ps rms or less at ss | 8.94 ps at ss (worst of N = 13, 16, 19), not met; an estimate | `benches/noise.py` by `signoff sim` at ss, outside the recorded CI run: the ring's ISF from charge kicks and `.noise` of the sources, through the loop |
| lock_typical, lock | 10 ps or less | 1.90 / 8.38 / 3.17 ps | `benches/loop.py`, settling run |
| logic_bench, logic_reset | 0 | 0 failures, no listed miss, 0 unknown outputs | `benches/logic.py` by hand, the logic around the model in Icarus on the remade tt fit |
| logic slack and routing | 0 or more, 0 | 0.614 ns setup, 0.051 ns hold, 0 violations | `flow/run.py`, the stock OpenROAD flow's routed logic |

The oscillator figures are measured at both ends of the temperature range at each corner's process and
supply. The ring's feed is now the sum of a PTAT and a Vgs/R current, so bands drift 2.7 / 4.1 / 7.1% from -40
to 125 C (12 to 21% with the former PTAT feed). At the 4 GHz band the oscillator bench gives Kf of 2.24 / 1.41 /
2.57 GHz/V and supply pushing of 0.54 / 3.39 / -0.94 GHz/V. The DAC spans 22.7 / 19.1 / 24.7% of fout there, so
its LSB is 0.0111 / 0.0093 / 0.0121% of fout (0.028 / 0.023 / 0.030 ps of the 250 ps period). All of these come from
the same hand runs.

Some rows are measured only by make targets, outside `signoff run`, because their runs do not yet fit CI's
CPU budget. Their latest figures, all from the schematic, are listed in `signoff/pending`:

- Quadrature generator (`make qgen`, every corner at 45, 50 and 55% input duty, results in `doc/qgen.md`):
  1.71 / 2.35 / 2.83 degrees worst after trim (not met at ff) and 48.35 to 49.22% duty on every phase. The
  mismatch run (`make qgen-mismatch`) leaves 7.42 degrees on its worst of eight seeds.
- Transistor run of the loop (`make loop-transistor`, about 50 CPU-minutes a corner), on the revised feed and
  fine path at tt and ss: no count error, a spur of -45.8 / -42.7 dBc (tt / ss) and 3.33 / 2.96 mW. Too few
  decisions fell outside the 3 ps dead band on one side to judge the correction's sign (6 late and 2 early
  at tt, 1 late and 8 early at ss), and the model's repeat of the error trajectory is 204 / 108% off. At ff the
  whole IP's operating point is not found, so that run stops before its transient.

## Closed loop

The loop bench (`benches/loop.py`) takes the specification's two-run form, and each figure that it prints
names its run.

- **Preset.** The PLL alone runs free with the pump idle (icp = 0), from an operating point taken with
  `settle` holding the ring and released in the transient, so the feed filter starts at its operating
  point. Three runs pick the band nearest 4 GHz at the DAC's centre and measure the DAC's slope, vring and
  the divider's output waveform at that band.
- **Fit.** The ring's frequency and its net load on vring come from a run with vring pinned by a source,
  with vfine stepped for the gm cell's share, and pass through the free-running preset point, where the
  DAC's current is taken from an operating point with its reference on the feed line.
- **Settling run.** refbuf, PFD, pump, bang-bang detector, DAC and bias on transistors, the logic in Icarus
  through d_cosim (every output through a kit BUFx2), and a behavioural ring and divider fitted at the
  corner. It starts 8 codes below the settled code in the 1/2 LSB gear with a dwell of 15 cycles a gear, so
  the tracking gear acts over the last 10 of its 44 cycles. The lock figure is the largest error at the
  bang-bang detector's inputs over those cycles.
- **Transistor run.** Ten reference cycles of the whole IP and the serializer on transistors, started in
  lock with +20 ps and the DAC about 10 codes off the other way (3 ps of drift a cycle). The lock code is the
  settled code less the pump's vcm shift, and a start run of the PLL alone at that code gives the first div
  edge. Each deck's operating point at reltol 1e-4 starts from a nodeset found at the default tolerance.
  The real-number model, fitted at the same corner, is then started from the run's band, code, first error
  and vfine, and `model_error_pct` is its largest difference from the transistors' error over the cycles,
  in percent of the transistors' largest error. It runs by `make loop-transistor` and has not yet passed.

`doc/plots/lock.png` shows the tt settling run of the CI run recorded below. The real-number model
(`model/cavquad_model.sv`, with its equations in `model/README.md`) wraps the logic unchanged and is fitted
by `benches/model.py` at each corner from block runs that it makes itself.

## Ports

| Block | Ports |
|---|---|
| pll (`top/pll.sp`) | ref_in, band[4:0], dac[10:0], icp[4:0], n[4:0], settle, ck, div_ck, ref_ck, early, vdd, vss |
| qgen (`top/qgen.sp`) | ck, dcc[5:0], dly[5:0], pi_i[1:0], chop, cmp_ck, ck0, ck90, ck180, ck270, duty_hi, quad_hi, vdd, vss |
| cavquad (`top/cavquad.sp`) | the two above, with a kit BUFx2 on every logic output |
| logic (`rtl/cavquad_logic.sv`) | clk, rst_n, div_ck, early, duty_hi, quad_hi, addr[3:0], wdata[7:0], we, rdata[7:0], band, dac, icp, n, dcc, dly, pi_i, chop, cmp_ck, lock, lol, cal_done, cal_fail, settle |

`settle` is high while reset is applied and during the bias wait. It shorts the ring's bias filter resistor
and holds the ring stopped with one edge stored in it. The register map is in `doc/registers.md`.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and what covers each.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/registers.md`: the register map and the quadrature calibration's ports.
- `doc/qgen.md`: the quadrature generator's make-target runs, failures included.
- `doc/noise.md`: the noise budget, its method, its result at ss and what dominates it.
- `model/README.md`: the real-number model's equations, parameters and runs.
- `doc/plots/`: band tuning ranges at each corner's own temperature (`tools/plot_tuning.py`, from the
  oscillator bench's output) and the lock transient of the tt settling run (`tools/plot_lock.py`, from its
  `settling.txt`). Both are generated files, made by those scripts from the oscillator and loop benches of the
  CI run recorded below. The phase noise by source at ss and N = 16 (`tools/plot_noise.py`, from the noise
  bench's `phase_noise.txt`) comes from the noise bench's run named in `doc/noise.md`.

The last full run of `.ci/run` here, in a fresh clone with an empty HOME on 8 cores, took 1837 s (30.6
minutes) of wall time and about 148 CPU-minutes in all (pytest and the planted faults included), and ended
SIGNOFF OPEN: everything that failed is in `signoff/pending`, and both planted faults were caught. Its `cpu_s`
figures were 19 to 21 CPU-minutes a corner for the loop bench, about 7 for the model bench, 6 to 6.5 for the
oscillator bench, about 5 for the divider bench, 25 for the flow on two cores and 19 seconds for the logic
bench. The table's figures are from that run.

## Commands

On a fresh machine, from the repository root:

```
make test             # the test command: pytest, then signoff run on signoff/cavquad.toml
make loop             # the loop bench at CORNER (tt by default): preset, fit and settling run
make model            # the model bench at CORNER: block fits, then the model at every N
make noise            # the noise budget at CORNER (ss by default): ISF from kicks, .noise, the loop
make loop-transistor  # the loop bench with its transistor run of the whole IP (about 30 CPU-minutes more)
make qgen             # the quadrature bench at CORNER and DUTY
make qgen-mismatch    # the quadrature bench over eight mismatch seeds at tt
make qgen-range       # the quadrature bench at N = 13 and 19 at every corner
```

`make test` is what `.ci/run` calls after installing what it needs. The project needs the `signoff` command,
the machine's sign-off tool, and the ngspice, Icarus, Yosys and OpenROAD installs beside it. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
