# Quadrature generator

Each lane takes the PLL's clock ck and makes ck0, ck90, ck180 and ck270 for its 4:1 serializer. The duty
corrector (dcc) sets the duty of ckp and ckn with a 6-bit offset-binary current DAC at its feedback node (32 is
no correction). The delay line (dcdl) makes 0°, θ, 180° and θ + 180° from two inverter chains, the second with
MOS-gate banks set by dly. Two stages of integrating interpolators (pi) and the phase buffers (phbuf) follow.
The logic's cavquad_qcal searches dcc twice (chop low, then high), keeps the mean, and then searches dly.

## Detectors

The duty detector (dcd) sits on the four output phases. It compares the rising-edge spacing from ck0 to ck90
with the one from ck180 to ck270. We call their difference the skew. Each of its two paths has a NAND whose
output is low from the rise of its first phase to the rise of its second (the second through an inverter),
so the mean of that output falls with the spacing whatever the phases' duty. Three RC poles (16k/62.5 fF,
50k/20 fF, 50k/20 fF) feed the StrongARM. With chop low, duty_hi is high when the ck0 to ck90 spacing is the
shorter, and the trial bit of dcc is then cleared, since without mismatch a higher dcc code lowers the skew.

The chop swaps the phase pairs at the detector's input through transmission gates. With chop high the path
that carried ck0 and ck90 carries ck180 and ck270, so the offset of the gates, the filter and the comparator
input changes sign against the signal, and the mean of the two searches cancels it to first order. The input
switches themselves are not inside the chopped path, and their mismatch is not cancelled. Each phase drives
one switch into a NAND input and one into an inverter input, so the four phases carry equal loads.

The quadrature detector (qed) compares the filtered XOR and XNOR of ck1p and ck2p and sets θ to 90° at the
interpolator input.

The duty detector was moved because the interpolators restore duty. Each pi's AC-coupled self-biased
inverter slices its integrating node at its mean, so the duty at the outputs hardly follows dcc, and the
former detector, which compared the duties of ck0 and ck180, could not see the trim. The rising-edge spacings
do follow it. At tt, 50% input duty, dcc 0, 32 and 63 give a skew of +0.16, -0.82 and -3.54° (whole lane,
schematic, run `build/qgen_runs/tt_50`), while the other two spacings move by 0.6° or less.

The filters' slowest pole is 3.7 ns at tt (5.3 ns at ss). The logic clocks the comparator three reference
cycles after a code moves, which leaves 4% of a step at tt and 10% at ss. From the filters' response at 4 GHz
we estimate the ripple at the comparator below 0.05° of skew at any sampling phase, against about 0.5° with
two poles. It was not simulated at other phases.

## Benches

The qgen bench runs at one corner and one input duty (the rows' duty_in of 45, 50 and 55%), at N = 16 with
pi_i = 1 unless `--modulus` is given. ck comes from a pulse with 20 ps edges through 1 kΩ, and the serializer
loads the four phases on its own supply with static data. A run has five steps:

1. The trip points of the lane's own detectors, by bisection over seven steps after the two span ends: the skew
   at which duty_hi changes, in both chop states, and the θ between ck1p and ck2p at which quad_hi changes.
   Each deck holds the three detectors on their comparators, fed 50% clocks through 1 kΩ, with the filters
   preset to the mean of their inputs and one cmp_ck edge at 9 ns. Every clock starts at its steady state
   (a clock that is high at time 0 starts high), because a clock that started late read as skew through the
   filters' slow pole.
2. Copies of the lane's dcc and dcdl at dcc 32 and dly 0, 32 and 63, fed the same ck, with capacitors for the
   interpolator inputs. They give θ and the duty at the interpolator input (ck1p).
3. The whole lane at the mid codes (32, 32) and at dcc 0 and 63 (dly 32), each for 12 ns and measured over the
   last 2 ns. The first gives the untrimmed figures, and the three give the skew against dcc.
4. cavquad_qcal in Icarus chooses the codes on a model of the lane: the skew is piecewise linear between the
   three whole-lane runs, and θ is the copies' curve moved to the lane's own θ at the mid codes. The detectors
   decide on those values against their measured trip points.
5. The whole lane runs again at the chosen codes.

The bench prints model_skew_error_deg and model_theta_error_deg, the measured skew and θ at the chosen codes
less the model's. A point costs about 17 CPU-minutes at tt.

qgen_mismatch runs the same at tt and 50% for the given seeds (1 to 8 unless `--seeds` is given). Every
instance of the lane gets its own copy of its cell before the draw, since a draw written into a subcircuit
would be shared by its instances, and the detector and copy decks use those same copies.

| Figure | Meaning |
|---|---|
| qerr_deg | Worst deviation from 90° of the four phase spacings, rising edges, after trim |
| qerr_fall_deg | The same for the falling edges |
| qerr_untrimmed_deg | qerr_deg at codes (32, 32) |
| duty_pct | The phase duty farthest from 50%, after trim |
| dcc, dly, cal_done, cal_fail | The calibration's result |
| trip_skew_chop0_deg, trip_skew_chop1_deg, trip_quad_deg | The detectors' trip points |
| skew_deg, skew_untrimmed_deg | The lane's skew at the chosen and at the mid codes |
| model_skew_error_deg, model_theta_error_deg | Measured less modelled at the chosen codes |
| pi_swing_low, pi_swing_high | Range of the integrating node of pi 1a and 2a, as a share of vdd |

## Results

Made by `python3 benches/qgen.py --corner CORNER --duty DUTY --dir build/qgen_runs/CORNER_DUTY` for each
point, N = 16, codes from cavquad_qcal on the model, figures from the schematic lane on transistors at those
codes. qerr is the rising-edge figure of the rows. The swing is that of the integrating nodes of pi 1a and 2a.

| Corner | Duty in (%) | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Skew trips, chop low / high (°) | θ trip (°) | Skew after trim (°) | Model skew error (°) | θ (°) | Swing (of vdd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 45 | 0.58 | 2.85 | 48.69 | 1.25 | 4 | 30 | 0 | -0.09 / -0.09 | 89.9 | +0.11 | +0.18 | 90.1 | 0.40 to 0.89 | 1034 |
| tt | 50 | 0.66 | 2.59 | 48.68 | 1.18 | 8 | 30 | 0 | -0.09 / -0.09 | 89.9 | +0.36 | +0.45 | 90.0 | 0.40 to 0.87 | 981 |
| tt | 55 | 0.73 | 2.50 | 48.66 | 1.13 | 10 | 30 | 0 | -0.09 / -0.09 | 89.9 | +0.44 | +0.52 | 89.9 | 0.40 to 0.87 | 936 |
| ss | 45 | 1.32 | 9.28 | 48.14 | 1.09 | 0 | 23 | 1 | -0.28 / -0.28 | 89.9 | +1.30 | +3.49 | 90.4 | 0.34 to 0.91 | 945 |
| ss | 50 | 1.46 | 9.19 | 48.19 | 1.26 | 0 | 23 | 1 | -0.28 / -0.28 | 89.9 | +0.89 | +3.60 | 90.5 | 0.34 to 0.91 | 1140 |
| ss | 55 | 1.43 | 9.99 | 47.92 | 2.72 | 0 | 23 | 1 | -0.28 / -0.28 | 89.9 | +2.20 | +4.21 | 90.5 | 0.34 to 0.91 | 954 |
| ff | 45 | 0.90 | 0.59 | 48.41 | 1.96 | 16 | 34 | 0 | -0.09 / -0.09 | 89.9 | +0.41 | +0.36 | 90.0 | 0.44 to 0.88 | 826 |
| ff | 50 | 0.93 | 0.51 | 48.41 | 2.11 | 14 | 34 | 0 | -0.09 / -0.09 | 89.9 | +0.41 | +0.34 | 90.0 | 0.44 to 0.88 | 954 |
| ff | 55 | 0.82 | 0.54 | 48.43 | 2.28 | 13 | 34 | 0 | -0.09 / -0.09 | 89.9 | +0.23 | +0.32 | 90.1 | 0.44 to 0.87 | 1052 |

The skew of the whole lane against dcc (dly 32) was:

| Corner, duty in | dcc 0 | dcc 32 | dcc 63 |
|---|---|---|---|
| tt, 45% | +0.07 | -1.01 | -3.73 |
| tt, 50% | +0.16 | -0.82 | -3.54 |
| tt, 55% | +0.22 | -0.72 | -3.56 |
| ss, 45% | -2.19 | -0.74 | -2.21 |
| ss, 50% | -2.71 | -1.48 | -4.46 |
| ss, 55% | -2.01 | -4.70 | -7.66 |
| ff, 45% | +2.75 | -2.64 | -6.28 |
| ff, 50% | +2.45 | -2.99 | -6.47 |
| ff, 55% | +2.16 | -3.37 | -6.62 |

At tt and ff the trim now brings the worst rising spacing to 0.58 to 0.93°, from 1.13 to 2.28° at the mid
codes, and the chosen codes lie between 4 and 16. At ss the duty search runs at dly 32, where θ is 108°, and
there the skew stays below its trip at every dcc and every input duty, so both searches end at 0 and cal_fail
is set. The delay search then moves θ to 90.5°, where at 50% input dcc 0 gives a skew of +0.89° instead of the
-2.71° that the search saw. The rising spacings then lie within 1.46°, but ck1p is at 36% duty, the falling
spacings reach 9.19 to 9.99°, and at 55% input ck180 is high for 47.92% of the period.

### Mismatch

Made by `python3 benches/qgen_mismatch.py --corner tt --seeds SEED --dir build/qgen_runs/mm_SEED`, 50% input
duty, for seeds 7, 1, 2 and 4 only (seed 7 was the worst of the eight with the former detector). The other
four seeds were not run on this design.

| Seed | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Skew trips, chop low / high (°) | θ trip (°) | Skew at dcc 0 / 32 / 63 (°) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 7 | 9.35 | 8.70 | 47.49 | 7.86 | 0 | 28 | 1 | +3.09 / -3.47 | 89.6 | -7.87 / -6.71 / -5.85 | 818 |
| 1 | 5.50 | 4.54 | 48.67 | 5.41 | 32 | 31 | 1 | -4.22 / +3.47 | 91.1 | -1.57 / +1.36 / +2.75 | 1021 |
| 2 | 6.15 | 5.66 | 48.24 | 5.13 | 4 | 29 | 1 | +0.09 / -0.47 | 90.1 | -0.02 / -1.76 / -6.02 | 1008 |
| 4 | 1.19 | 2.65 | 48.30 | 2.10 | 13 | 29 | 0 | -1.78 / +1.03 | 89.9 | +1.85 / -3.56 / -8.89 | 1002 |

The chop now does its work. Seed 7's detector reads +3.09° of skew with chop low and -3.47° with chop high,
so its offset of about 3.3° changes sign with the chop and the mean of the two trips is -0.19° (seed 1: -4.22
and +3.47°, mean -0.38°, seed 4: -1.78 and +1.03°). Seed 4 then calibrates to 1.19°. The other three seeds
still fail, for reasons that lie outside the detector:

- The lane's own skew under mismatch (-6.7° at the mid codes for seed 7) is far beyond what dcc can move. The
  trim reaches only 3.7° of skew at tt without mismatch. Linear interpolation would move the skew 3.6° for
  each percent of duty at the interpolator input, while the lane moves it 0.14 to 0.5° a percent, and with
  the opposite sign.
- The detector's offset (3.3° for seed 7, 3.8° for seed 1) is as large as the trim's reach, so each of the
  two chopped searches can end at a code end before the mean is taken, which sets cal_fail.
- For seeds 7 and 1 the skew rises with dcc, against its fall without mismatch, so the search moves away
  from its trip. We have not found which devices set the sign of the trim's effect.

## Findings

- The rising-edge spacings follow dcc, and the skew detector on the outputs sees the trim. The model's skew
  error at the chosen codes (0.18 to 0.52° at tt and ff) comes from the piecewise-linear skew between three
  codes, since the skew is not linear in dcc.
- The spacings that dcc hardly moves (ck90 to ck180 and ck270 to ck0) stay within 0.93° at tt and ff after
  trim, and the ck270 to ck0 spacing sets the figure there. With the new detector's loads (one gate on every
  phase, where the former detector loaded ck0 and ck180 only) the untrimmed figure at tt, 50% fell from 1.93°
  to 1.18°.
- The trim's centre is off. The skew crosses its trip near dcc 4 to 16 at tt and ff, with ck1p at about 44%
  duty at tt, so the codes use the lower quarter of the range.
- At ss the duty trim and the delay trim interact. The duty search runs at dly 32 (θ = 108°), where the skew
  never reaches the trip, and the skew at the final θ differs by 3.6°.
- The integrating nodes now reach 0.87 to 0.91 of vdd after trim, since ck1p sits near 44% duty (0.74 to 0.81
  with the former trim). The architecture asks for 0.2 to 0.8.
- The falling-edge spacings, which no row bounds, reach 2.5 to 2.9° at tt after trim (1.8 to 1.9° at the mid
  codes).
- Under mismatch the lane's own skew exceeds the trim's reach by a wide margin, and the trim's effect on the
  skew can change sign, as listed above.

## Rows

| Row | Limit | Worst figure | Where | Met |
|---|---|---|---|---|
| quadrature_error | 2.5° | 1.46° with cal_fail set | ss, 50% input duty (1.32 and 1.43° at 45 and 55%, every ss point with cal_fail); 0.93° at tt and ff | no |
| quadrature_error_mismatch | 2.5° | 9.35° | seed 7, with cal_fail set (seeds 7, 1, 2 and 4 run: 9.35, 5.50, 6.15 and 1.19°) | no |
| duty_cycle | 48 to 52% | 47.92% | ss, 55% input duty, ck180 (48.14% at 45%, 48.41% worst at ff) | no |
| interpolator swing (0.2 to 0.8 of vdd) | | 0.91 | ss, 50% input duty | no |

The quadrature row is not met because the ss calibration flags cal_fail at every input duty, even though its
rising-edge figures are within the limit. The duty row misses at ss, 55% for the same cause, with dcc left at 0.

## N = 13 and 19 (make qgen-range)

Of the six points of `make qgen-range`, only ss at N = 19 was run on this design (`python3 benches/qgen.py
--corner ss --duty 50 --modulus 19 --dir build/qgen_runs/n19_ss`, pi_i = 2, 1029 CPU-seconds). It now runs to
its end: the delay line copies at dcc 32 gave θ = 48.9, 122.5 and 126.8° at dly 0, 32 and 63, and every
code toggled. The figures miss:

| N | Corner | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Skew at dcc 0 / 32 / 63 (°) | θ (°) | Swing (of vdd) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 19 | ss | 4.46 | 7.20 | 48.17 | 7.70 | 63 | 17 | 1 | -15.31 / +13.42 / +11.30 | 90.7 | 0.33 to 0.70 |

The duty search runs at θ = 122°, where the skew is far from its trip and not monotonic in dcc, so dcc ends at
63. This is the interaction found at ss and N = 16, made larger by the shorter period. The other five points
(N = 13 at every corner, N = 19 at tt and ff) were not rerun after the detector moved. With the former detector
they gave 1.86, 6.14 and 2.74° (N = 13 at tt, ss and ff) and 2.24 and 2.87° (N = 19 at tt and ff).

## Calibration on transistors (make qgen-transistor-cal)

The qgen bench lets cavquad_qcal decide on a model of the lane. `benches/qcal_transistor.py` closes the loop
instead: cavquad_qcal runs in Icarus as a d_cosim instance on a 250 MHz reference clock and drives the whole
lane of `top/qgen.sp`, with its serializer load, on transistors. ck comes from a 4 GHz pulse through 1 kΩ at
the given input duty (50% unless `DUTY` is set), N = 16 and pi_i = 1. The deck is built as the loop bench's
transistor run is:

- The wrapper `benches/qcal_cosim.sv` packs the ports into one 5-bit input vector (clk, rst_n, start, duty_hi,
  quad_hi) and one 17-bit output vector (dcc, dly, chop, cmp_ck, delay_search, done, fail), MSB first. abort
  and the overrides are tied low.
- duty_hi and quad_hi enter the logic through an adc_bridge with one threshold at vdd/2 and a 1 ps delay.
- d_cosim delays the outputs by 30 ps, and a dac_bridge with 20 ps edges feeds dcc, dly, chop and cmp_ck to the
  lane through BUFx2_ASAP7_75t_R cells, as `top/cavquad.sp` does. pi_i comes from static levels through the
  same cells.
- The lane starts from the qgen bench's preset. The bridges give 0 through the operating point, and the reset
  codes (32, 32) reach the lane about 50 ps in.
- Reset is released at 9 ns and start is taken on the clock edge at 14 ns, as in the qgen bench's Icarus
  harness. cavquad_qcal has no time-out of its own (the sequencer's covers the whole start-up), so the run
  length is a count: the 72 cycles of 18 decisions and half a cycle more, 304 ns in all.

The wrapper writes a line for each decision it keeps (the code on trial and the comparator levels it took) and
one when done rises. The script fails on any simulator stop (no gear run is tried), on a report line it cannot
read or a missing result line, and on any of these checks:

| Check | Rule |
|---|---|
| Comparator | At each decision the comparator in use (duty_hi, then quad_hi) lies more than vdd/4 from mid-rail at the lane 1 ps before the logic's edge, and reads as the logic read it |
| Codes and flags | dcc, dly, done and fail at the lane's inputs at the end equal the logic's result line |
| Comparator clocks | cmp_ck rises at the lane twice for each decision |

It prints each decision with the lane's skew and θ over the reference period before the comparator clock that
the decision used.

### Result at tt, 50% input

Made by `make qgen-transistor-cal` (run folder `build/runs/qcal_transistor/tt`) and, in the same tree, by
`python3 benches/qgen.py --corner tt --duty 50 --dir build/qgen_tt50`, both on the schematic at N = 16. They
ran on the present lane (current-mode interpolators, duty trim at the output phase buffers), which the tables
under Results above predate.

| Run | dcc | dly | cal_done | cal_fail | Decisions | Length | cpu_s |
|---|---|---|---|---|---|---|---|
| Calibration on transistors | 31 | 31 | 1 | 0 | 18 (36 comparator clocks) | 304 ns, done 288 ns after start | 2805 |
| qgen bench | 30 | 31 | 1 | 0 | 18 | | 754 |

The codes agree within one code. dcc is one higher on transistors and dly is the same. Every comparator
output was at a rail when the logic took it.

The table gives each decision of the run on transistors, with the lane's skew (duty search) or θ (delay
search) at the code on trial, the bench's model at the same code, and the decision that the bench's trip
points give there (trips -0.094° of skew in both chop states, 90.12° of θ).

| Decision | Search | Chop | On trial | Lane | Bench's model | Comparator on the lane | Bench's trip |
|---|---|---|---|---|---|---|---|
| 1 | duty | 0 | dcc 32 | -0.349° | -0.326° | 1 | 1 |
| 2 | duty | 0 | dcc 16 | +1.844° | +1.898° | 0 | 0 |
| 3 | duty | 0 | dcc 24 | +0.728° | +0.786° | 0 | 0 |
| 4 | duty | 0 | dcc 28 | +0.188° | +0.230° | 0 | 0 |
| 5 | duty | 0 | dcc 30 | -0.081° | -0.048° | 1 | 0 |
| 6 | duty | 0 | dcc 29 | +0.054° | +0.091° | 0 | 0 |
| 7 | duty | 1 | dcc 32 | -0.349° | -0.326° | 1 | 0 |
| 8 | duty | 1 | dcc 48 | -2.522° | -2.569° | 0 | 0 |
| 9 | duty | 1 | dcc 40 | -1.426° | -1.448° | 0 | 0 |
| 10 | duty | 1 | dcc 36 | -0.887° | -0.887° | 0 | 0 |
| 11 | duty | 1 | dcc 34 | -0.618° | -0.607° | 0 | 0 |
| 12 | duty | 1 | dcc 33 | -0.483° | -0.466° | 0 | 0 |
| 13 | delay | 0 | dly 32 | 90.11° | 90.87° | 1 | 1 |
| 14 | delay | 0 | dly 16 | 62.10° | 60.96° | 0 | 0 |
| 15 | delay | 0 | dly 24 | 76.67° | 75.91° | 0 | 0 |
| 16 | delay | 0 | dly 28 | 83.76° | 83.39° | 0 | 0 |
| 17 | delay | 0 | dly 30 | 87.25° | 87.13° | 0 | 0 |
| 18 | delay | 0 | dly 31 | 88.98° | 89.00° | 0 | 0 |

The model of the skew holds: at every code on trial the lane's skew lies within 0.06° of it. The one-code
difference in dcc comes from the comparator's trip in the running lane:

- With chop low the lane's comparator put its trip between -0.081° (dcc 30, read low) and +0.054° (dcc 29). The
  bench's bisection leaves its trip anywhere from -0.19° to 0°, and the model's -0.048° at dcc 30 falls on the
  other side of its -0.094° midpoint. This search ended at 29, against 30 in the bench.
- With chop high the lane's comparator put its trip between -0.483° (dcc 33) and -0.349° (dcc 32), at least
  0.16° below the bench's interval. This search ended at 32, against 30.
- The mean of 29 and 32, rounded up, is 31.

So the detector on the running lane carries an offset of 0.13 to 0.27° of skew that changes sign with the
chop, which the mean of the two searches cancels, while the trip decks, fed 50% clocks with 20 ps edges
through 1 kΩ, show none within their resolution. The mean of the lane's two trips (-0.28 to -0.15°) still lies
below most of the bench's interval, which moves dcc up by one. We have not found which difference between the
decks' clocks and the phase buffers' outputs gives the offset. The bisection's resolution (seven steps over
±12°, 0.19°) is itself about 1.4 codes of dcc at 0.14° a code, so the bench cannot place dcc closer than about
one code. To tighten it we would run the bisection for two more steps and take the trips from the lane's own
phases.

θ at dly 32 is 0.76° lower on transistors than in the bench (90.11 against 90.87°). The bench's lane decks
drive the code pins through 300 Ω from ideal sources, and here the kit buffers drive them, as in the IP. With
the buffers, dly5 swings between 0.68 and 0.74 V with the delayed chain's edges. The bench's own mid-code
deck, run by hand with its codes driven through the same buffers from static levels (`build/qcal_probe`), gave
θ = 90.11° and a skew of -0.349°, the values of the run on transistors, so the drive of the code pins accounts
for it. The trip (90.12°) lies between dly 31 and 32 in both, so both searches end at 31. On transistors dly
32 still read high although its θ lay 0.005° below the trip's midpoint, which is within the trip's resolution
(0.23°), so a small shift either way could have moved dly by one. We would drive the qgen bench's code pins
through the kit buffers.

## What was not run

- The calibration on transistors at ss, ff and other input duties, and under mismatch.
- Mismatch seeds 3, 5, 6 and 8 on this design, and N = 13 at every corner and N = 19 at tt and ff.

## Cost

A point costs 14 to 19 CPU-minutes (the trip points about 5, the delay line copies about 1.5, and four
whole-lane runs of about 2.3 each), so the nine points of `make qgen` take about 2.5 CPU-hours and eight
mismatch seeds about 2. A reduced form for CI could take the three corners at 50% input duty only, since the
codes and figures moved little with the input duty, for about 50 CPU-minutes, more than a quarter of CI's
180. Neither form is wired into `signoff run`.
