# Quadrature generator

Each lane takes the PLL's clock ck and makes ck0, ck90, ck180 and ck270 for its 4:1 serializer. The input duty
corrector (dcc) holds ckp and ckn near 50% with its own loop. The delay line (dcdl) makes 0°, θ, 180° and
θ + 180° from two inverter chains, the second with MOS-gate banks set by dly. Two stages of current-mode
interpolators (pi) follow, with a phase buffer after each (pibuf between the stages, phbuf at the outputs).

Each pi has two NMOS pairs whose rail-to-rail complementary inputs steer resistor tails into two resistor
loads. The loads' RC (about 40 ps at tt) makes the summed current ramp between the two inputs' crossings, so the
loads cross midway between them and hold a DC level set by their resistors, whatever the input duty. Nothing
integrates, so nothing drifts to a rail. The first stage takes 0° with θ and θ with 180°, whose midpoints lie
90° apart for any θ. Its buffers restore rail-to-rail edges, and the second stage interpolates adjacent
first-stage phases.

Each buffer AC-couples the two loads into self-biased inverters with a weak cross pair between the two sides.
A slicer's threshold then moves the two edges of its pulse by equal times in opposite directions, and the
pulse's centre stays in place. The second stage works on the centres of the first stage's pulses, so the
first buffers need no trim. The output buffers' widths set the rising edges, and their balance is the lane's
duty trim: the 6-bit dcc code (offset binary, 32 balanced) moves the two sides' self-bias levels apart through
binary-weighted resistors, and a higher code widens ck180 and ck90 and narrows ck0 and ck270.

The loads sit high in the supply, because the pairs' sources follow their rail-to-rail gates a Vgs down. Their
swing is printed for every load node, against the 0.2 to 0.8 of vdd that the plan asks of an integrating node.

## Detectors and calibration

The duty detector (dcd) compares the rising-edge spacing from ck0 to ck90 with the one from ck180 to ck270
(the skew) through two NAND paths and three RC poles into a StrongARM. The chop swaps the phase pairs at its
input. The quadrature detector (qed) compares the filtered XOR and XNOR of the delay line's outputs, taken
with their own complements so that each of the four outputs carries the same gates. Its decision follows the
XOR's mean, (θ_rise + θ_fall)/2, and the bench models it so.

cavquad_qcal searches dly first and then dcc twice (chop low, then high), keeping the mean. The duty trim acts
at the output buffers, whose error follows θ, so it is searched after the delay line. One full calibration
on transistors at tt, with cavquad_qcal in d_cosim driving the lane, is recorded in `doc/qgen_transistor_cal.md`
(`make qgen-transistor-cal`).

## Benches

The qgen bench runs at one corner and one input duty (the rows' duty_in of 45, 50 and 55%), at N = 16 with
pi_i = 1. ck comes from a pulse with 20 ps edges through 1 kΩ onto ck's wire load of top/pll.sp, every code and
control pin of the lane is driven by the IP's kit buffer (BUFx2_ASAP7_75t_R, CDL view) from an ideal source, and
the serializer loads the four phases on its own supply with PRBS7 data. A point has these steps:

1. The trip points of the lane's own detectors, by bisection over seven steps after one run at the span's top,
   each deck holding the three detectors on their comparators with the filters preset to their inputs' mean,
   and one comparator clock at 15 ns. At tt the skew trip (chop low) and the θ trip read there lie within 0.1°
   of those of a deck three times as long (tests/test_trip_settled.py, about 3 CPU-minutes).
2. Copies of the lane's dcc and dcdl at dly 0, 32 and 63, loaded by copies of the first interpolator stage and
   the quadrature detector. They give θ (the XOR's mean) and the duty at the interpolator input.
3. The whole lane at the mid codes (32, 32), 9 ns from a preset operating point, figures over its last 2 ns.
4. cavquad_qcal in Icarus: its delay search on θ sets dly, and the lane runs again at that dly (when it is not 32).
5. The output buffers at dcc 0, 32 and 63, their inputs replaying one period of that run's interpolator
   outputs. They give the skew's change with dcc, and cavquad_qcal runs again for dcc.
6. The whole lane at the chosen codes for 11 ns. Its quadrature figures and the bit windows that the phases
   give (window k from the rise of ck(k+90) to the fall of ck(k)) come from the last 2 ns, and the serializer's
   own windows (dout's single-1 pulses) from the last 5 ns.

The qgen bench also runs the serializer alone for 11 ns on ideal phases (50%, exactly 90° apart, 20 ps edges),
with the same data and loads, about 3 CPU-seconds. At tt its windows read 90.49, 89.99, 89.28 and 88.24°
(serializer_ideal_window_error_deg 1.76°, 2.65° at ss and 1.71° at ff, python3 benches/qgen.py --duty 50 on
commit 277f04a), so the serializer's dout pulses carry about 2° of their own on top of the lane's windows.

qgen_mismatch runs the same at tt and 50% for seeds 1 to 8, two at a time in folders of their own, with
delvtrand of 15 mV/√nfin on every transistor of a copy of each cell instance.

| Figure | Meaning |
|---|---|
| qerr_deg | Worst deviation from 90° of the four rising-edge spacings, after trim |
| qerr_fall_deg | The same for the falling edges |
| qerr_untrimmed_deg | qerr_deg at the mid codes (32, 32) |
| duty_pct | The phase duty farthest from 50%, after trim |
| window_error_deg | Worst departure from 90° of the four bit windows that the phases' edges give |
| serializer_window_error_deg | The same for the serializer's windows from dout's pulses on the lane |
| serializer_ideal_window_error_deg | The same for the serializer on ideal phases (qgen bench only) |
| dcc, dly, cal_done, cal_fail | The calibration's result |
| trip_skew_chop0_deg, trip_skew_chop1_deg, trip_quad_deg | The detectors' trip points |
| skew_deg, model_skew_error_deg, model_theta_error_deg | The skew at the chosen codes, and measured less modelled |
| swing_NODE_low, swing_NODE_high, pi_swing_low, pi_swing_high | Range of each interpolator load, as a share of vdd |

## Results

Generated by `tools/qgen_doc.py` from the qgen and qgen_mismatch runs of the clean-clone CI run of commit 0a8bb2a;
do not edit by hand. Every figure is from the schematic lane on transistors at the codes that cavquad_qcal chose
in Icarus on that lane's characteristic.

| Corner, duty in | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Skew trips, chop low / high (°) | θ trip (°) | Skew after trim (°) | Model skew error (°) | θ (°) | Window error (°) | Serializer's window error (°) | Serializer on ideal phases (°) | Load swing (of vdd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 45% | 0.96 | 1.55 | 49.51 | 0.64 | 31 | 31 | 0 | -0.06 / -0.06 | 89.9 | -0.18 | -0.21 | 88.9 | 2.24 | 4.61 | 1.76 | 0.62 to 0.97 | 324 |
| tt, 50% | 0.95 | 1.58 | 49.51 | 0.64 | 31 | 31 | 0 | -0.06 / -0.06 | 89.9 | -0.17 | -0.20 | 88.9 | 2.22 | 4.47 | 1.76 | 0.62 to 0.97 | 320 |
| tt, 55% | 0.96 | 1.61 | 49.51 | 0.64 | 31 | 31 | 0 | -0.06 / -0.06 | 89.9 | -0.17 | -0.20 | 88.9 | 2.24 | 4.61 | 1.76 | 0.62 to 0.97 | 312 |
| ss, 45% | 0.77 | 0.79 | 50.09 | 5.89 | 32 | 24 | 0 | -0.06 / -0.06 | 90.1 | +0.11 | -0.07 | 91.4 | 0.60 | 3.51 | 2.65 | 0.65 to 0.95 | 301 |
| ss, 50% | 0.80 | 0.76 | 50.07 | 5.90 | 32 | 24 | 0 | -0.06 / -0.06 | 90.1 | +0.15 | -0.06 | 91.4 | 0.60 | 3.53 | 2.65 | 0.65 to 0.95 | 302 |
| ss, 55% | 0.82 | 0.87 | 50.06 | 5.96 | 32 | 24 | 0 | -0.06 / -0.06 | 90.1 | +0.28 | +0.16 | 91.4 | 0.72 | 3.54 | 2.65 | 0.65 to 0.95 | 303 |
| ff, 45% | 1.99 | 1.61 | 49.70 | 0.36 | 32 | 37 | 0 | -0.06 / -0.06 | 89.9 | +0.07 | +0.02 | 89.9 | 2.63 | 3.60 | 1.71 | 0.60 to 0.99 | 364 |
| ff, 50% | 2.11 | 1.55 | 49.71 | 0.44 | 32 | 37 | 0 | -0.06 / -0.06 | 89.9 | +0.31 | +0.04 | 89.9 | 2.63 | 3.78 | 1.71 | 0.60 to 0.99 | 375 |
| ff, 55% | 2.22 | 1.50 | 49.69 | 0.49 | 32 | 37 | 0 | -0.06 / -0.06 | 89.9 | +0.53 | +0.05 | 89.9 | 2.58 | 3.74 | 1.71 | 0.60 to 0.99 | 372 |

### Mismatch (tt, 50% input duty)

| Seed | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Skew trips, chop low / high (°) | θ trip (°) | Skew after trim (°) | Model skew error (°) | θ (°) | Window error (°) | Serializer's window error (°) | Serializer on ideal phases (°) | Load swing (of vdd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.87 | 4.34 | 48.83 | 2.58 | 28 | 34 | 0 | -1.19 / +1.44 | 89.9 | +0.01 | -0.22 | 90.2 | 5.28 | 5.00 |  | 0.62 to 0.97 |  |
| 2 | 2.01 | 2.19 | 49.14 | 1.47 | 32 | 31 | 0 | -4.44 / +3.94 | 89.9 | -0.55 | -0.19 | 89.2 | 3.68 | 5.95 |  | 0.62 to 0.97 |  |
| 3 | 1.61 | 2.23 | 49.56 | 2.61 | 26 | 31 | 0 | +3.81 / -3.94 | 89.9 | -0.15 | -0.24 | 89.5 | 2.78 | 3.81 |  | 0.62 to 0.97 |  |
| 4 | 3.12 | 1.38 | 49.01 | 1.79 | 27 | 30 | 0 | -1.94 / +1.94 | 88.9 | -0.25 | -0.24 | 87.8 | 2.54 | 4.87 |  | 0.62 to 0.97 |  |
| 5 | 2.96 | 3.28 | 48.89 | 1.89 | 20 | 30 | 0 | -4.56 / +4.19 | 90.1 | -0.34 | -0.25 | 89.4 | 3.39 | 5.40 |  | 0.62 to 0.97 |  |
| 6 | 3.05 | 2.80 | 49.31 | 3.86 | 28 | 33 | 0 | -4.44 / +3.94 | 90.6 | -0.58 | -0.25 | 89.7 | 3.77 | 6.03 |  | 0.62 to 0.97 |  |
| 7 | 1.45 | 2.21 | 49.49 | 0.88 | 36 | 31 | 0 | -0.44 / -0.56 | 91.1 | -0.56 | -0.15 | 91.0 | 2.51 | 4.44 |  | 0.62 to 0.97 |  |
| 8 | 3.17 | 5.04 | 48.94 | 2.98 | 17 | 31 | 0 | -1.56 / +1.81 | 90.8 | -0.07 | -0.35 | 91.0 | 3.41 | 4.58 |  | 0.62 to 0.97 |  |

The bench took 2758 CPU-seconds for the seeds run.

### Rows

| Row | Limit | Worst figure | Where | Met |
|---|---|---|---|---|
| quadrature_error | 2.5° | 2.22° | ff, 55% | yes |
| duty_cycle | 48 to 52% | 49.51% | tt, 55% | yes |
| quadrature_error_mismatch | 2.5° | 3.17° | seed 8 | no |

Listed misses of the mismatch row: seed 1, seed 4, seed 5, seed 6, seed 8.
