# Quadrature generator

Each lane takes the PLL's clock ck and makes ck0, ck90, ck180 and ck270 for its 4:1 serializer. The duty
corrector (dcc) sets the duty of ckp and ckn with a 6-bit offset-binary current DAC at its feedback node (32 is
no correction). The delay line (dcdl) makes 0°, θ, 180° and θ + 180° from two inverter chains, the second with
MOS-gate banks set by dly. Two stages of integrating interpolators (pi) and the phase buffers (phbuf) follow.
The duty detector (dcd) compares RC-filtered ck0 and ck180 on a StrongARM with its inputs swapped by chop, and
the quadrature detector (qed) compares the filtered XOR and XNOR of ck1p and ck2p. The logic's cavquad_qcal
searches dcc twice (chop low, then high), keeps the mean, and then searches dly.

## Benches

The qgen bench runs at one corner and one input duty (the rows' duty_in of 45, 50 and 55%), at N = 16 with
pi_i = 1. ck comes from a pulse with 20 ps edges through 1 kΩ, and the serializer loads the four phases on its
own supply with static data. A run has four steps:

1. The trip points of the lane's own detectors, by bisection over seven steps after the two span ends: the duty
   of ck0 (ck180 its complement) at which duty_hi changes, in both chop states, and the θ between ck1p and ck2p
   at which quad_hi changes. Each deck holds the three detectors on their comparators, fed clocks through 1 kΩ,
   with the filters preset to the mean of their inputs and one cmp_ck edge at 6 ns.
2. Copies of the lane's dcc and dcdl at the code pairs (0, 0), (32, 32) and (63, 63), fed the same ck, with
   capacitors for the interpolator inputs. They give the duty at the interpolator input (ck1p) and θ.
3. The whole lane at the mid codes (32, 32) for 12 ns, measured over the last 2 ns. This gives the untrimmed
   figures and the lane's own detector duty and θ at the mid codes.
4. cavquad_qcal in Icarus, acting on a model of the lane, chooses the codes, and the whole lane runs again at
   those codes.

The model is coarse, and the bench says so in its output. The duty that the duty detector sees is the lane's
own value at code 32 plus the copies' change of the interpolator input duty, one for one, as linear
interpolation would give. θ is the copies' curve moved to the lane's own θ at code 32. Both are piecewise
linear between the three measured codes, which is a fair fit for the DAC but not for θ, whose curve bends (and
folds back at ss). The bench prints model_duty_error_pct and model_theta_error_deg, the measured detector duty
and θ at the chosen codes less the model's.

qgen_mismatch runs the same at tt and 50% for seeds 1 to 8. Every instance of the lane gets its own copy of
its cell before the draw, since a draw written into a subcircuit would be shared by its instances, and the
detector and copy decks use those same copies.

| Figure | Meaning |
|---|---|
| qerr_deg | Worst deviation from 90° of the four phase spacings, rising edges, after trim |
| qerr_fall_deg | The same for the falling edges |
| qerr_untrimmed_deg | qerr_deg at codes (32, 32) |
| duty_pct | The phase duty farthest from 50%, after trim |
| dcc, dly, cal_done, cal_fail | The calibration's result |
| trip_duty_chop0_pct, trip_duty_chop1_pct, trip_quad_deg | The detectors' trip points |
| model_duty_error_pct, model_theta_error_deg | Measured less modelled at the chosen codes |
| pi_swing_low, pi_swing_high | Range of the integrating node of pi 1a and 2a, as a share of vdd |

## Results

Made by `python3 benches/qgen.py --corner CORNER --duty DUTY` for each corner and input duty, N = 16,
codes from cavquad_qcal on the model, figures from the schematic lane on transistors at those codes.
qerr is the rising-edge figure of the rows; the swing is that of the integrating nodes of pi 1a and 2a.

| Corner | Duty in (%) | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Duty trips, chop low / high (%) | θ trip (°) | Model duty error (%) | θ (°) | Swing (of vdd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 45 | 1.71 | 2.32 | 48.73 | 1.95 | 30 | 30 | 0 | 49.77 / 49.77 | 90.1 | +0.48 | 89.6 | 0.42 to 0.74 | 424 |
| tt | 50 | 1.70 | 2.40 | 48.71 | 1.93 | 30 | 30 | 0 | 49.77 / 49.77 | 90.1 | +0.48 | 89.5 | 0.42 to 0.74 | 392 |
| tt | 55 | 1.65 | 2.48 | 48.68 | 1.85 | 30 | 30 | 0 | 49.77 / 49.77 | 90.1 | +0.49 | 89.5 | 0.42 to 0.74 | 483 |
| ss | 45 | 2.31 | 5.98 | 49.03 | 2.19 | 29 | 23 | 0 | 49.77 / 49.77 | 90.1 | +1.19 | 90.0 | 0.38 to 0.76 | 538 |
| ss | 50 | 2.31 | 5.86 | 49.08 | 2.14 | 29 | 23 | 0 | 49.77 / 49.77 | 90.1 | +1.22 | 90.0 | 0.38 to 0.77 | 538 |
| ss | 55 | 2.35 | 5.37 | 49.22 | 3.49 | 30 | 23 | 0 | 49.77 / 49.77 | 90.1 | +1.10 | 90.0 | 0.38 to 0.77 | 559 |
| ff | 45 | 2.42 | 1.14 | 48.35 | 2.40 | 30 | 35 | 0 | 49.77 / 49.77 | 89.9 | +0.31 | 91.4 | 0.44 to 0.81 | 547 |
| ff | 50 | 2.74 | 1.41 | 48.35 | 2.79 | 31 | 35 | 0 | 49.77 / 49.77 | 89.9 | +0.19 | 91.4 | 0.41 to 0.81 | 540 |
| ff | 55 | 2.83 | 1.78 | 48.35 | 2.64 | 31 | 36 | 0 | 49.77 / 49.77 | 89.9 | +0.18 | 93.1 | 0.40 to 0.81 | 577 |

The tt 50% point comes from the first run of the bench, and the untrimmed rising-edge figure of it and of ss
45% and 55% was taken afterwards from the runs' saved waveforms with the same measurement, since those runs
printed both edges together. The ff points ran the lane with gear integration (trap stopped on ck).
The detector decks of the ss points, tt 45% and the mismatch run used a 5 ps step, the others 2 ps.

### Mismatch

Made by `python3 benches/qgen_mismatch.py --corner tt` (seed 1, then seeds 2 to 8 in a second run with
`--seeds`), 50% input duty.

| Seed | qerr (°) | Falling edges (°) | duty_pct (%) | dcc | dly | cal_fail | Duty trips, chop low / high (%) | θ trip (°) | Model duty error (%) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 4.74 | 3.65 | 48.58 | 32 | 31 | 0 | 50.23 / 49.39 | 90.4 | -0.01 |
| 2 | 5.87 | 6.66 | 48.62 | 29 | 29 | 0 | 49.67 / 49.95 | 90.1 | +0.69 |
| 3 | 3.43 | 3.15 | 48.21 | 29 | 30 | 0 | 50.05 / 49.39 | 90.1 | +0.84 |
| 4 | 5.95 | 5.10 | 48.40 | 35 | 30 | 0 | 49.77 / 49.77 | 90.4 | -0.57 |
| 5 | 6.31 | 3.95 | 48.76 | 34 | 29 | 0 | 49.95 / 49.77 | 89.6 | -0.35 |
| 6 | 2.61 | 8.63 | 47.87 | 24 | 31 | 0 | 49.39 / 50.23 | 89.6 | +1.70 |
| 7 | 7.42 | 7.63 | 47.66 | 29 | 28 | 0 | 49.77 / 49.86 | 89.4 | +0.82 |
| 8 | 3.25 | 4.82 | 49.07 | 31 | 29 | 0 | 49.95 / 49.86 | 90.1 | +0.23 |

The first run stopped at seed 2, whose duty corrector copies found no operating point. Seeds 2 to 8 ran
after the fix, in 3162 CPU-seconds (about 450 a seed). The worst seed, 7, gives qgen_mismatch.qerr_deg =
7.42°, and seeds 6 and 7 also leave a phase below 48% duty (47.87 and 47.66%).

## Findings

- The interpolators restore the duty. Each pi's AC-coupled self-biased inverter centres its output at about
  50%, so the duty that the duty detector compares hardly follows dcc (model_duty_error_pct of +0.5% at tt and
  +1.2% at ss, where the model expected the detector duty to move one for one with the interpolator input).
  A calibration on transistors would therefore run dcc to an end. The model calibration does not, because it
  decides on the one-for-one model, and so it hides this.
- The quadrature error is set by the diametric spacings (ck0 to ck180 against ck90 to ck270), which neither
  detector sees. At tt, 50% input duty, the 180 to 270 spacing error was 1.3, 2.3 and 3.3° at dcc 16, 32 and 48
  in probe runs, and the two diametric pairs balance near dcc 16, where ck1p is at 46%. The delayed chain
  loses 2 to 3% of duty against the reference chain, which the first interpolator stage turns into this error.
  Mismatch in the interpolators and phase buffers adds to it, and no code can remove it.
- Falling-edge spacings are worse than the rising ones (up to 6° at ss), because the four phase duties differ
  by up to 1.5%. The duty row bounds each phase duty, not their differences.
- Both duty trip points sit at 49.77% at every corner without mismatch, so the offset is the same in both chop
  states and chop cannot cancel it. We take it to be the filters' 4 GHz ripple at the sampling instant, which
  the comparator cannot tell from duty. It was not checked at other cmp_ck phases: the bench takes one (6 ns
  after the start), and in the product the phase follows the PLL's and the lane's delays.
- θ is not linear in dly (about 2° a code below 32 and 0.7° above at tt), and at ss it folds back above code 32
  (107° at 32, 105° at 63). The three-code model then misplaces θ by up to 3.4° at ff and 1° at ss
  (model_theta_error_deg), which the interpolators reduce but do not remove.

## Rows

| Row | Limit | Worst figure | Where | Met |
|---|---|---|---|---|
| quadrature_error | 2.5° | 2.83° | ff, 55% input duty (2.74° at 50%, 2.42° at 45%) | no |
| quadrature_error_mismatch | 2.5° | 7.42° | seed 7 (2.61 to 7.42° over the eight seeds) | no |
| duty_cycle | 48 to 52% | 48.35% | ff, ck90 and ck270 | yes |
| interpolator swing (0.2 to 0.8 of vdd) | | 0.81 (0.82 at N = 13) | ff, every duty | no |
| delay line reach (75 to 105°) | | 22 to 119° at tt and ff, 41 to 107° at ss | three codes only | reach yes, steps not measured |

The rows that miss do so for the causes under Findings. At ff the integrating node of the first stage reaches
0.81 of vdd with pi_i = 1. The delay line's steps were not measured, since the bench takes θ at three codes
only, and at ss θ at code 63 lies below θ at code 32.

## N = 13 and 19 (make qgen-range)

Made by the points of `make qgen-range` (`python3 benches/qgen.py --corner CORNER --duty 50 --modulus N`), run one at a time.

| N | Corner | pi_i | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | θ (°) | Swing (of vdd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 13 | tt | 0 | 1.86 | 1.37 | 48.86 | 1.71 | 31 | 43 | 0 | 93.5 | 0.40 to 0.75 | 452 |
| 13 | ss | 0 | 6.14 | 2.85 | 48.24 | 5.83 | 35 | 33 | 0 | 90.5 | 0.36 to 0.74 | 451 |
| 13 | ff | 0 | 2.74 | 1.43 | 48.28 | 1.87 | 34 | 47 | 0 | 92.6 | 0.37 to 0.82 | 451 |
| 19 | tt | 2 | 2.24 | 2.83 | 48.75 | 2.51 | 31 | 23 | 0 | 89.9 | 0.43 to 0.72 | 465 |
| 19 | ss | | failed: the delay line copy at dly 63 stopped toggling | | | | | | | | | |
| 19 | ff | 2 | 2.87 | 1.78 | 48.43 | 2.96 | 33 | 27 | 0 | 89.3 | 0.40 to 0.80 | 500 |

Every point ran. At N = 13 the swing reaches 0.82 of vdd at ff and the quadrature error 6.14° at ss, and at
ff the trim made it worse than the mid codes (2.74° against 1.87°), since the three-code model misplaced θ.
At N = 19 and ss the bench stops, because at dly 63 the delayed chain no longer toggles at 4.75 GHz.

## What was not run

- One full calibration on transistors at tt, with cavquad_qcal through d_cosim. It was not run: at about
  11 CPU-seconds a nanosecond the 288 ns of decisions and the settling before them would take about an hour.
