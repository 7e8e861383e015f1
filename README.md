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
 qgen: ck -[dcc]-[dcdl]- 0, theta, 180, theta+180 -[pi]-[pibuf]-[pi]-[phbuf, dcc trim]- ck0..ck270 -> serializer
       detectors: [dcd] on ck0..ck270 (rising-edge skew, chop swaps the phase pairs) + [strongarm] -> duty_hi,
                  [qed] on ck1p, ck1n, ck2p, ck2n + [strongarm] -> quad_hi
 [bias]: resistor-referenced constant-gm mirror with start-up -> pump; PTAT + Vgs/R line pring
        -> ring feed and DAC through one RC filter (pfeed); vcm from a biased follower
```

The proportional path is analog: the PFD and a binary-weighted pump (N units of 10 uA) drive Rp and Cp2 on the
fine-control node, and a differential gm cell (vfine against vcm, with a tail from the bias) adds that to the
ring's supply current. The integral path is digital: a
StrongARM samples the divided clock at the reference edge, and the logic's saturating 11.8 accumulator with a
first-order sigma-delta drives an 11-bit current DAC beside the ring's feed mirror, mirrored from the same filtered feed gate.
The DAC is segmented: seven unary elements of 256 LSB, whose thermometer lines the logic decodes and registers with
the code, over eight binary bits. Each sink is held by an ideal source resistor, so a threshold offset moves its
current about eight times less than in a bare weak-inversion sink, and a line that is set steers its sink into a
dump that keeps the sink running.

## Results

Every figure below comes from the schematic (no analog block is drawn on this kit) and, unless it says
otherwise, from the clean-clone CI run of commit 3183056 recorded at the end of this file, where `signoff run`
measured every row at its corners. The rows are those of `signoff/cavquad.limits.toml` and the project's own
rows in `signoff/cavquad.toml`; what is not met yet stands in `signoff/pending` with its figure and cause.

| Row | Limit | tt / ss / ff | Run |
|---|---|---|---|
| range_low | 3.25 GHz or lower | 2.799 / 2.692 / 2.841 GHz | `benches/vco.py`, worse of -40 and 125 C |
| range_high | 4.75 GHz or higher | 6.467 / 5.778 / 7.007 GHz | same runs |
| band_overlap | 20% or more | 85.2 / 85.7 / 83.0% | same runs |
| tracking_room | 1% or more | 6.52 / 2.86 / 2.48% | same runs |
| divider_counts (project row) | 0 | 0 / 0 / 0 | `benches/divider.py` |
| dac_dnl (project row) | 1 LSB or less at tt | 0.459 LSB at tt | `benches/dac.py`, operating points, worst of eight mismatch seeds |
| loop_bandwidth | 2 to 12 MHz | 8.97 / 6.72 / 8.92 MHz (the row's figure at each corner) | `benches/model.py`, the real-number model, every N |
| peaking | 2 dB or less | 0.43 / 0.57 / 0.34 dB | same runs, at the noise budget's jitter at the detector |
| lock_time | 5 us or less | 3.56 / 3.77 / 3.59 us, worst N | same runs, cold start at every N |
| random_jitter | 4 ps rms or less at ss | 1.75 ps at ss (worst of N = 13, 16, 19); an estimate | `benches/noise.py`: the ring's ISF from charge kicks and `.noise` of the sources, through the loop |
| random_jitter_corners | 4 ps rms or less at every corner | 1.86 / 1.75 / 2.14 ps, also under the 3.5 ps stretch row; an estimate | same runs |
| lock_typical, lock | 10 ps or less | 3.04 / 2.91 / 4.05 ps | `benches/loop.py`, settling run |
| lock_count | 0 | 0 / 0 / 0 | `benches/loop.py`, transistor run of the whole IP and the serializer |
| lock_correction | 0, with three or more judged decisions of each sign | 0 / 0 / 0 | same runs |
| pump_detector_balance (project row) | 3 ps or less | 1.25 / 3.0002 / 2.30 ps, not met at ss | `benches/balance.py`: refbuf, PFD, pump and detector on transistors, the skew where the pump's net charge crosses zero against the detector's flip |
| reference_spur | -35 dBc or less | -65.9 / -55.6 / -61.7 dBc | `benches/loop.py`, transistor run, over the last nine cycles at the quadrature outputs |
| power | 24 mW or less at tt | 3.69 mW at tt | same runs, PLL and one lane with its serializer |
| model_agreement | 20% or less | 2.55 / 2.27 / 1.12% | same runs against the model stepped from its own lock state |
| quadrature_error | 2.5 degrees or less | 0.78 to 0.84 / 0.31 to 0.45 / 0.25 to 0.42 degrees over 45, 50 and 55% input duty | `benches/qgen.py`: the lane on transistors at the codes that cavquad_qcal chose on its measured characteristic |
| duty_cycle | 48 to 52% | 49.48 to 49.49 / 50.04 to 50.07 / 49.74 to 49.78% (the phase farthest from 50%) | same runs |
| quadrature_error_toggle (project row) | 2.5 degrees or less at ff | 0.63 to 0.81 degrees at ff over 45, 50 and 55% | `benches/qgen.py` with the serializer's data at 1, 0, 1, 0 |
| quadrature_error_held_temperature (project row) | 2.5 degrees or less | 0.75 / 0.43 / 0.68 degrees | `benches/qgen_hold.py`: calibration at the corner's own point, then the lane at those codes at -40 and 125 C |
| quadrature_error_held_supply (project row) | 2.5 degrees or less | 1.09 / 0.36 / 0.67 degrees | same runs, at 0.665 and 0.735 V |
| quadrature_error_held_crossings (project row) | 2.5 degrees or less | 1.45 / 0.56 / 0.71 degrees | same runs, at the four crossings of temperature and supply |
| quadrature_error_mismatch | 2.5 degrees or less at tt | 3.27 degrees on seed 2 (0.57 to 3.27 over eight seeds, one above 2.5), not met | `benches/qgen_mismatch.py`, the same at tt and 50% with delvtrand on every transistor |
| logic_bench, logic_reset | 0 | 0 failures, one listed miss (ring 7% slow), 0 unknown outputs | `benches/logic.py`, the logic around the model in Icarus on the committed tt fit |
| logic slack and routing | 0 or more, 0 | 0.616 ns setup, 0.051 ns hold, 0 violations | `flow/run.py`, the stock OpenROAD flow's routed logic |

The oscillator figures are measured at both ends of the temperature range at each corner's process and
supply. At the 4 GHz band the oscillator bench gives Kf of 2.24 / 1.41 / 2.59 GHz/V and supply pushing of
0.57 / 3.49 / -0.94 GHz/V, and the start from rest, released after the logic's 192 ns bias wait (210 ns from
power-up), finds pfeed within 0.00003 / 0.012 / 0.0003 mV of its settled source. The DAC spans 22.8 / 19.4 /
24.4% of fout at the 4 GHz band; its LSB is 0.369 / 0.348 / 0.427 uA, 443 / 360 / 470 kHz (noise bench), and
it takes 3 to 4% of the random jitter's variance, against about half for the former binary DAC. These
paragraph figures come from earlier runs of the same benches and were not re-read from this CI run.

The model takes its detector jitter from the noise budget (`model/detector_jitter.txt`, written by
`tools/detector_jitter.py` from noise bench runs by hand at commit 01ccba6).

The loop bench's transistor run starts 13.5 / 19.3 / 12.3 codes above the whole IP's own lock code
(`transistor_start_offset_codes`), and the expected lock code misses that code by 1.14 / 3.60 / 0.45 codes. The
decisions judged were 5 late and 4 early at tt. Both figures moved once the DAC reference was started at its
running level (doc/failures.md, Transistor run): before, the expected code lay 14 to 18 codes off and
model_agreement read 20.9 / 15.4 / 15.2%.

The quadrature generator's rows are measured inside `signoff run` by the qgen bench (tt, ss and ff at 45, 50
and 55% input duty, and ff with the serializer's data at 1, 0, 1, 0), the qgen_hold bench (the calibration's
codes held at the ends and crossings of temperature and supply, at each corner) and the qgen_mismatch bench
(eight seeds at tt); `doc/qgen.md` is generated from this CI run by `tools/qgen_doc.py`. Each stage of the
delay line is an inverter into an ideal resistor into the MOS-gate bank's node, so theta at a frozen code moves
about 2 degrees over temperature and supply, and the held rows stay within 1.45 degrees. The lane's
interpolators steer resistor tails into resistor loads, so no node drifts with the input duty, and the duty trim
balances the output phase buffers. The detectors' trips are decided at 15 ns, after their filters settle, with
seven bisection steps, and every code pin is driven through the IP's kit buffer. The calibration searches the
delay line first and the duty trim after it, and a point that ends without cal_done or with cal_fail fails the
bench. window_error_deg is taken from the phases' own edges (1.83 / 0.30 / 1.15 degrees at 50%); the
serializer's dout pulses add its own error (1.76 / 2.65 / 1.71 degrees on ideal phases). Under mismatch the
spacing that the duty detector cannot see stays untrimmed, and the row misses on seed 2.

### Rows not met

Each attempt below is recorded in `doc/failures.md` under the section named.

| Row | Best figure | Attempts recorded | Next step |
|---|---|---|---|
| quadrature_error_mismatch | 3.27 degrees on seed 2 (0.57 to 3.27 over the eight seeds, one above 2.5); 3.17 with five above on the former delay line | three (the first lane's chopped detector; the current-mode lane with an 8-fin comparator; with a 32-fin comparator and twice the trim's reach: Quadrature generator lane, current-mode interpolators) | detectors on the output phases for all three spacings, with a third trim |
| pump_detector_balance | 3.0002 ps at ss (1.25 at tt, 2.30 at ff) | three (the up driver 1.5 times the dn driver; with the dn driver's first pull-down at 1 fin; with the up driver's first pull-down at 4 fins: Pump and detector balance) | a pump whose source and sink currents match at vfine at every corner (the sink is 9.7% stronger at ss) |

The qgen_mismatch bench also took 57.9 CPU-minutes in the CI run, over the 50 allowed one bench at one corner
(`signoff/pending`, qgen_mismatch_cpu): the delay line with resistor-set stages adds about 33 CPU-seconds a
seed, and the rest was not traced. Not mended yet.

### Margins

`make wire2` reruns the oscillator, model, loop, balance, qgen and qgen_mismatch benches with every wire load doubled, and
`doc/wire_loads.md` (generated by `tools/wire_loads.py`) sets each row's figure and margin beside the CI run at
wire = 1. Both runs are on commit 0a8bb2a, before the delay line with resistor-set stages; the lane's rows in
them were not rerun on it. The loop is designed from the oscillator measured at each load,
since the model and loop benches measure their own ring. The least margins move little:

| Row | Least margin at wire = 1 | Least margin at wire = 2 |
|---|---|---|
| range_low, range_high | +12.6% (ff), +21.6% (ss) | +12.7% (ff), +20.9% (ss) |
| tracking_room, band_overlap | +1.48 (ff), +63.0 points (ff) | +1.33 (ff), +63.1 points (ff) |
| loop_bandwidth, peaking, lock_time | +3.03 MHz, +1.43 dB, +1.23 us | +3.11 MHz, +1.31 dB, +1.28 us |
| lock, reference_spur | +5.95 ps, +22.2 dB | +5.50 ps, +21.6 dB |
| lock_count, lock_correction, model_agreement | 0, 0, +17.7 points | 0, 0, +17.3 points |
| quadrature_error, duty_cycle | +0.28 degree (ff, 55%), +1.51 points | +1.95 degrees, +1.43 points |
| quadrature_error_mismatch | -0.67 degree, not met | -1.37 degrees, not met |
| pump_detector_balance (project row) | -0.0002 ps at ss, not met | -0.32 ps at ff, not met |

`make crossings` and `make crossings-lane` run the oscillator, divider, model, balance and qgen benches once
at each crossing of the specification's ranges, and `doc/crossings.md` (generated by `tools/crossings.py` and
`tools/crossings_lane.py`) gives every figure and margin. ff devices at 125 C and 0.665 V meet every row, and
ss devices at -40 C and 0.665 V meet every row but the pump-detector balance (3.16 ps). The lane meets its rows
at all four (`make crossings-lane` on commit 193e9c2, with the delay line of resistor-set stages; the other
benches on commit 0a8bb2a). ss devices with rscale and cscale at 0.8 miss range_low (3.44 GHz), tracking_room (-7.71%), lock
and the balance (11.9 ps). With both at 1.2 on ff devices, the oscillator and model benches stop and the
balance reads 4.51 ps. These stand in `signoff/pending` under `wire2_*` and `crossing_*` with their causes
where known. No circuit was mended for them yet.

The two rows that moved most with doubled loads run in `signoff run` at one corner each as project rows:
wire2_lock at tt (4.50 ps against 10) and wire2_pump_detector_balance at ff (3.32 ps against 3, pending). The
other corners and rows at wire = 2 stay a make target, whose results are the table above.

## Closed loop

The loop bench (`benches/loop.py`) takes the specification's two-run form, and each figure that it prints
names its run. It goes on from the model bench's fit, in one script, and every part prints its CPU time
(`cpu_model_fit_s`, `cpu_free_s`, `cpu_fit_s`, `cpu_settling_s`, `cpu_start_choice_s`, `cpu_start_s`,
`cpu_transistor_s`, `cpu_model_s`, and `cpu_s` in all).

- **Model fit.** The model bench's block runs at the corner (`model.fit_corner`), made at N = 16 only, since
  the loop runs there, and without the lane, whose detectors its model runs never clock. Its band table picks
  the band nearest 4 GHz at the DAC's centre.
- **Preset.** The PLL alone runs free with the pump idle (icp = 0) at that band, from an operating point
  taken with `settle` holding the ring. A 3 ns run first reads the DAC reference's (nref's) held level and
  the kick that the ring's release gives it, and every later transistor deck starts nref that kick below its
  held level, so that it runs settled from the release instead of over its 10 ns time constant. The centre
  code runs first for 11 ns, so the output buffer's input couplings settle before its window is read, then
  codes 768 and 1280. The run gives the code for 4 GHz, the DAC's slope, vring, the divider's output
  waveform and the couplings' running charge.
- **Fit.** The ring's frequency and its net load on vring come from a run with vring pinned by a source,
  with vfine stepped for the gm cell's share, and pass through the free-running preset point, where the
  DAC's current is taken from an operating point with its reference on the feed line.
- **Settling run.** refbuf, PFD, pump, bang-bang detector, DAC and bias on transistors, the logic in Icarus
  through d_cosim (every output through a kit BUFx2), and a behavioural ring and divider fitted at the
  corner. It starts 8 codes below the settled code in the 1/2 LSB gear with a dwell of 15 cycles a gear, so
  the tracking gear acts over the last 10 of its 44 cycles. The lock figure is the largest error at the
  bang-bang detector's inputs over those cycles. It runs gear with a tight charge tolerance (the PFD's kit
  flip-flops need it as they reset), first at ngspice's default reltol, which halved its CPU against reltol
  1e-4 and moved its edges by 0.09 ps at most in a 40 ns cut at ss, and at 1e-4 when that stops with a time
  step too small, as it does at ff.
- **Start of the transistor run.** The model, started at its own lock state, is run from 85 starts (a first
  error of 20 to 40 ps with the ring lagging, and the DAC 0 to 32 codes fast), and the start whose fourth
  decision of each sign lies farthest beyond the 3 ps dead band is taken. The bench prints that start, the
  model's errors and its decision counts. The transistor run's code is the whole IP's expected lock code,
  the preset's code for 4 GHz less the enabled pump's offset in lock (its shift of the fine path and the
  charge at the detector's threshold, `model.lock_offset`), plus that offset. A start run of the PLL alone,
  released and integrated as the transistor run is, gives the first div edge.
- **Transistor run.** Ten reference cycles of the whole IP and the serializer on transistors, the logic warm
  in the tracking gear. The output buffer's couplings start at their running charge, the divider's and the
  lane's outputs are held through the operating point, and the operating point at reltol 1e-4 starts from a
  nodeset found at the default tolerance (with a 1e9 shunt when 1e10 finds no point). The start run and the transistor run share a ladder of maximum
  steps, 5, 4 and 3 ps, each tried when the one before stops with a time step too small: tt and ss run at
  5 ps, and ff needs 3 ps, where the transistor run turns to gear (trap stopped it 24 ns in) while the start
  run stays under trap (under gear its divider left the held state early). The run gives count_errors (ck edges in windows fixed to the
  reference), sign_errors (decisions of the pump and the detector beyond the 3 ps dead band, judged when
  three or more of each sign lie there), spur_dbc (over the last nine cycles, since the lane settles from
  its held start in the first), power_mw, and the transistors' own lock code, read from their errors cycle
  to cycle with the preset's DAC slope. It prints the decisions judged of each sign, and says so when fewer
  than four of a sign lie beyond the dead band, and the start's offset from the transistors' own lock code
  (`transistor_start_offset_codes`) beside the planned one and the expected code's miss, which it names
  when it exceeds 4 codes.
- **Model comparison.** The model starts at its own lock code with the transistors' offset from theirs, the
  same first error and the same vfine, and `model_error_pct` is the largest difference of the two error
  trajectories in percent of the transistors' largest error. The bench prints both lock codes and their
  offset.

`doc/plots/lock.png` shows the tt settling run of the results table. The real-number model
(`model/cavquad_model.sv`, with its equations in `model/README.md`) wraps the logic unchanged and is fitted
by `benches/model.py` at each corner from block runs that it makes itself.

## Ports

| Block | Ports |
|---|---|
| pll (`top/pll.sp`) | ref_in, band[4:0], dac[7:0], dac_unary[6:0], icp[4:0], n[4:0], settle, ck, div_ck, ref_ck, early, vdd, vss |
| qgen (`top/qgen.sp`) | ck, dcc[5:0], dly[5:0], pi_i[1:0], chop, cmp_ck, ck0, ck90, ck180, ck270, duty_hi, quad_hi, vdd, vss |
| cavquad (`top/cavquad.sp`) | the two above, with a kit BUFx2 on every logic output |
| logic (`rtl/cavquad_logic.sv`) | clk, rst_n, div_ck, early, duty_hi, quad_hi, addr[3:0], wdata[7:0], we, rdata[7:0], band, dac, dac_unary, icp, n, dcc, dly, pi_i, chop, cmp_ck, lock, lol, cal_done, cal_fail, settle |

The DAC's lines are the binary bits dac[7:0] and the thermometer lines dac_unary[6:0]: line k is set while
dac[10:8] exceeds k, and a set line turns its element's current away from vring, so the ring's current rises
with the code. `benches/dac_lines.py` turns a code into these levels for every bench.

`settle` is high while reset is applied and during the bias wait. It shorts the ring's bias filter resistor
and holds the ring stopped with one edge stored in it. The register map is in `doc/registers.md`.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and what covers each.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/registers.md`: the register map and the quadrature calibration's ports.
- `doc/qgen.md`: the quadrature generator, its benches and its results in the CI run (generated by
  `tools/qgen_doc.py`); `doc/qgen_transistor_cal.md`: one calibration on transistors at tt.
- `doc/noise.md`: the noise budget, its method, its result at every corner and what dominates it.
- `doc/crossings.md`: the rows at the crossings of the specification's ranges (generated).
- `doc/wire_loads.md`: every row at wire = 1 and 2 with its margin (generated).
- `model/README.md`: the real-number model's equations, parameters and runs.
- `doc/plots/`: band tuning ranges at each corner's own temperature (`tools/plot_tuning.py`, from the
  oscillator bench's output) and the lock transient of the tt settling run (`tools/plot_lock.py`, from its
  `settling.txt`), and the phase noise by source at ss and N = 16 (`tools/plot_noise.py`, from the noise
  bench's `phase_noise.txt`). All three are generated files, made by those scripts from the CI run of
  commit f0cd9c1 (schematic).

The last full run of `.ci/run` here, on commit 3183056 in a fresh clone with an empty HOME on 8 cores, took
3431 s (57.2 minutes) of wall time, 3426 s of it in `make test`, and about 378 CPU-minutes in all (user 375.8,
sys 2.1; pytest and the planted faults included), and ended SIGNOFF OPEN: 30 of 33 rows passed, and
quadrature_error_mismatch (3.27 degrees), pump_detector_balance (3.0002 ps at ss) and
wire2_pump_detector_balance (3.32 ps at ff with doubled loads) failed under their pending rows. pytest passed
558 tests in 186 s, and both planted faults were caught (168 s). Its `cpu_s` figures were, at tt / ss / ff:

| Bench | CPU-minutes |
|---|---|
| loop | 21.8 / 16.8 / 38.1; at wire = 2, tt 21.2 |
| balance | 1.5 / 1.1 / 1.4; at wire = 2, ff 1.1 |
| vco | 4.4 / 4.8 / 4.5 |
| divider | 2.2 / 2.2 / 2.2 |
| model | 9.1 / 8.5 / 10.2 |
| noise | 2.5 / 2.4 / 2.4 |
| qgen, three input duties a corner (one run each, 6.3 to 10.6) | 22.6 / 19.6 / 26.6 |
| qgen with data at 1, 0, 1, 0, three input duties at ff (10.3 to 11.8 each) | 32.9 at ff |
| qgen_hold, one calibration and the held points | 16.0 / 9.3 / 12.2 |
| qgen_mismatch, eight seeds at tt | 57.9, over the 50 allowed (pending) |
| dac, logic | 0.1, 0.1 |
| flow, two threads | 10.2 |
| planted faults band_weight and dac_wrap | 2.8 (wall) |

The two planted faults not built yet, a circuit fault caught by the model bench (about 9 CPU-minutes at one
corner) and a flow fault (about 10 CPU-minutes), would bring the whole to about 400 CPU-minutes, under the
budget of about 420. The longest job, the ff loop bench, starts first and ended inside the run's 57 minutes,
so the estimate with four faults stays near 60 minutes, within the 100 that CI allows itself here.

## Commands

On a fresh machine, from the repository root:

```
make test             # the test command: pytest, then signoff run on signoff/cavquad.toml
make loop             # the loop bench at CORNER (tt by default): model fit, settling run, transistor run
make model            # the model bench at CORNER: block fits, then the model at every N
make noise            # the noise budget at CORNER (ss by default): ISF from kicks, .noise, the loop
make dac              # the DAC's transfer and worst DNL over eight mismatch seeds at CORNER (tt by default)
make qgen             # the quadrature bench at CORNER and DUTY, DATA=toggle for 1, 0, 1, 0 on the serializer
make qgen-hold        # calibration at CORNER, then the lane with its codes held at the ends of temperature and supply
make qgen-mismatch    # the quadrature bench over eight mismatch seeds at tt
make qgen-range       # the quadrature bench at N = 13 and 19 at every corner
make qgen-transistor-cal  # one calibration by cavquad_qcal in d_cosim around the lane on transistors, CORNER and DUTY
make detector-jitter  # the noise bench at every corner, then the model's table of detector jitter
make wire2            # vco, model, loop, balance, qgen and qgen_mismatch with wire loads doubled, then doc/wire_loads.md
make crossings        # oscillator, divider, model and balance benches at the range crossings, then doc/crossings.md
```

`make test` is what `.ci/run` calls after installing what it needs. The project needs the `signoff` command,
the machine's sign-off tool, and the ngspice, Icarus, Yosys and OpenROAD installs beside it. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
