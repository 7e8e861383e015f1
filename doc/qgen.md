# Quadrature generator

Each lane takes the PLL's clock ck and makes ck0, ck90, ck180 and ck270 for its 4:1 serializer. The input duty
corrector (dcc) holds ckp and ckn near 50% with its own loop. The delay line (dcdl) makes 0°, θ, 180° and
θ + 180° from a reference and a delayed chain of four RC stages each, an inverter into an ideal resistor into
a node loaded by MOS-gate banks, set by dly in the delayed chain and held off in the reference chain. The
resistors set the stages' delays, so θ at a frozen code moves about 2° over temperature and supply. Two
stages of current-mode interpolators (pi) follow, with a phase buffer after each (pibuf between the stages,
phbuf at the outputs).

Each pi has two NMOS pairs whose rail-to-rail complementary inputs steer resistor tails into two resistor
loads. The loads' RC (about 40 ps at tt) makes the summed current ramp between the two inputs' crossings, so the
loads cross midway between them and hold a DC level set by their resistors, whatever the input duty. Nothing
integrates, so nothing drifts to a rail. The first stage takes 0° with θ and θ with 180°, whose midpoints lie
90° apart for any θ. Its buffers restore rail-to-rail edges, and the second stage interpolates adjacent
first-stage phases. The loads nearly settle between the two crossings, so a crossing leans toward the later
input, and away from θ = 90° the odd and even output spacings part by 0.4 to 0.6° a degree of θ: the
calibration sets θ near 90°, and the delay line holds it there once the codes freeze.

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
the serializer loads the four phases on its own supply with PRBS7 data, or with 1, 0, 1, 0 on its inputs where
the row's data_toggle is 1. A point has these steps:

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
   own windows (dout's single-1 pulses, and its single-0 pulses with toggling data) from the last 5 ns.

The qgen bench also runs the serializer alone for 11 ns on ideal phases (50%, exactly 90° apart, 20 ps edges),
with the same data and loads, about 3 CPU-seconds. At tt its windows read 90.49, 89.99, 89.28 and 88.24°
(serializer_ideal_window_error_deg 1.76°, 2.65° at ss and 1.71° at ff, python3 benches/qgen.py --duty 50 on
commit 277f04a), so the serializer's dout pulses carry about 2° of their own on top of the lane's windows.

qgen_hold calibrates the lane in the same way at 50% input duty, at the corner's own temperature and supply,
and then runs the whole lane at those codes for 11 ns with the temperature and supply moved: both ends of -40
to 125 °C at the corner's supply, both ends of 0.665 to 0.735 V at the corner's temperature, and the four
crossings, each point once. The codes freeze at done in the IP, so the rows hold every such point.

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

Generated by `tools/qgen_doc.py` from the qgen, qgen_hold and qgen_mismatch runs of the clean-clone CI run of
commit 3183056; do not edit by hand. Every figure is from the schematic lane on transistors at the codes that
cavquad_qcal chose in Icarus on that lane's characteristic.

| Corner, duty in | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Skew trips, chop low / high (°) | θ trip (°) | Skew after trim (°) | Model skew error (°) | θ (°) | Window error (°) | Serializer's window error (°) | Serializer on ideal phases (°) | Load swing (of vdd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 45% | 0.78 | 1.09 | 49.49 | 7.99 | 31 | 24 | 0 | -0.06 / -0.06 | 89.9 | -0.11 | -0.09 | 88.8 | 1.87 | 4.09 | 1.76 | 0.62 to 0.97 | 452 |
| tt, 50% | 0.78 | 1.09 | 49.48 | 8.05 | 31 | 24 | 0 | -0.06 / -0.06 | 89.9 | -0.07 | -0.06 | 88.8 | 1.83 | 4.11 | 1.76 | 0.62 to 0.97 | 459 |
| tt, 55% | 0.84 | 1.14 | 49.48 | 8.12 | 31 | 24 | 0 | -0.06 / -0.06 | 89.9 | -0.08 | -0.05 | 88.8 | 1.85 | 4.19 | 1.76 | 0.62 to 0.97 | 444 |
| ss, 45% | 0.31 | 0.53 | 50.07 | 3.87 | 32 | 27 | 0 | -0.06 / -0.06 | 90.1 | +0.25 | +0.14 | 89.8 | 0.28 | 4.18 | 2.65 | 0.65 to 0.94 | 386 |
| ss, 50% | 0.34 | 0.48 | 50.04 | 3.94 | 32 | 27 | 0 | -0.06 / -0.06 | 90.1 | +0.31 | +0.20 | 89.8 | 0.30 | 4.09 | 2.65 | 0.65 to 0.94 | 377 |
| ss, 55% | 0.45 | 0.41 | 50.04 | 4.02 | 31 | 27 | 0 | -0.06 / -0.06 | 90.1 | +0.79 | +0.56 | 89.8 | 0.50 | 3.99 | 2.65 | 0.65 to 0.94 | 411 |
| ff, 45% | 0.25 | 0.60 | 49.76 | 3.72 | 33 | 21 | 0 | -0.06 / -0.06 | 89.9 | +0.10 | -0.00 | 90.4 | 1.09 | 2.46 | 1.71 | 0.60 to 0.99 | 637 |
| ff, 50% | 0.39 | 0.53 | 49.78 | 3.94 | 33 | 21 | 0 | -0.06 / -0.06 | 89.9 | +0.38 | +0.03 | 90.5 | 1.15 | 2.37 | 1.71 | 0.60 to 0.99 | 522 |
| ff, 55% | 0.42 | 0.76 | 49.74 | 3.93 | 34 | 21 | 0 | -0.06 / -0.06 | 89.9 | +0.07 | -0.23 | 90.6 | 1.26 | 2.53 | 1.71 | 0.60 to 0.99 | 440 |

### Toggling data

The serializer's data at 1, 0, 1, 0; its windows from single-bit pulses of both levels.

| Corner, duty in | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Skew trips, chop low / high (°) | θ trip (°) | Skew after trim (°) | Model skew error (°) | θ (°) | Window error (°) | Serializer's window error (°) | Serializer on ideal phases (°) | Load swing (of vdd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff, 45% | 0.63 | 0.34 | 49.76 | 4.14 | 33 | 21 | 0 | -0.06 / -0.06 | 89.9 | +0.13 | -0.03 | 90.4 | 1.19 | 5.26 | 4.11 | 0.60 to 0.99 | 710 |
| ff, 50% | 0.74 | 0.33 | 49.71 | 4.23 | 33 | 21 | 0 | -0.06 / -0.06 | 89.9 | +0.48 | +0.02 | 90.6 | 1.24 | 5.04 | 4.11 | 0.60 to 0.99 | 615 |
| ff, 55% | 0.81 | 0.50 | 49.75 | 4.28 | 34 | 21 | 0 | -0.06 / -0.06 | 89.9 | +0.09 | -0.07 | 90.6 | 1.40 | 5.39 | 4.11 | 0.60 to 0.99 | 649 |

### Frozen codes

Calibrated at the corner's own temperature and supply at 50% input duty, then run with those codes at the points
below. Each cell gives qerr (°), θ (°) and the duty farthest from 50% (%).

| Corner | Own point qerr (°) | dcc, dly | temperature worst (°) | supply worst (°) | crossings worst (°) | Held points | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 0.78 | 31, 24 | 0.75 | 1.09 | 1.45 | -40 C, 0.700 V: 0.75, 89.3, 49.27; 125 C, 0.700 V: 0.68, 89.0, 49.85; 25 C, 0.665 V: 0.51, 89.3, 49.46; 25 C, 0.735 V: 1.09, 88.5, 49.49; -40 C, 0.665 V: 0.48, 90.4, 49.23; -40 C, 0.735 V: 1.45, 88.6, 49.31; 125 C, 0.665 V: 0.91, 88.8, 49.87; 125 C, 0.735 V: 0.43, 89.3, 49.82 | 962 |
| ss | 0.34 | 32, 27 | 0.43 | 0.36 | 0.56 | -40 C, 0.665 V: 0.43, 90.7, 49.39; 125 C, 0.735 V: 0.36, 89.9, 49.92; -40 C, 0.735 V: 0.56, 88.7, 49.49 | 561 |
| ff | 0.39 | 33, 21 | 0.68 | 0.67 | 0.71 | 125 C, 0.735 V: 0.68, 90.8, 50.75; -40 C, 0.665 V: 0.67, 91.9, 49.14; 125 C, 0.665 V: 0.71, 89.7, 50.44 | 732 |

### Mismatch (tt, 50% input duty)

| Seed | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | Skew trips, chop low / high (°) | θ trip (°) | Skew after trim (°) | Model skew error (°) | θ (°) | Window error (°) | Serializer's window error (°) | Serializer on ideal phases (°) | Load swing (of vdd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.05 | 0.46 | 49.43 | 8.16 | 30 | 24 | 0 | +1.06 / -1.06 | 90.1 | -0.04 | -0.06 | 89.4 | 1.73 | 4.06 |  | 0.62 to 0.97 |  |
| 2 | 3.27 | 2.98 | 48.99 | 11.38 | 35 | 24 | 0 | -4.81 / +4.94 | 89.6 | +0.07 | -0.00 | 90.2 | 3.72 | 5.22 |  | 0.62 to 0.97 |  |
| 3 | 0.92 | 1.61 | 49.32 | 9.70 | 41 | 23 | 0 | +2.06 / -2.56 | 90.1 | -0.21 | +0.03 | 90.6 | 2.60 | 4.94 |  | 0.62 to 0.97 |  |
| 4 | 0.57 | 0.55 | 49.31 | 7.95 | 34 | 25 | 0 | -5.19 / +4.94 | 89.6 | -0.19 | -0.01 | 89.8 | 2.30 | 4.46 |  | 0.62 to 0.97 |  |
| 5 | 0.77 | 1.27 | 49.62 | 8.42 | 29 | 25 | 0 | -0.94 / +0.44 | 90.4 | -0.21 | -0.11 | 90.3 | 2.16 | 3.62 |  | 0.62 to 0.97 |  |
| 6 | 1.26 | 0.74 | 49.77 | 6.73 | 33 | 25 | 0 | -3.56 / +3.19 | 90.6 | -0.12 | -0.04 | 90.2 | 1.33 | 3.41 |  | 0.62 to 0.97 |  |
| 7 | 1.40 | 1.58 | 49.19 | 9.27 | 41 | 25 | 0 | -3.56 / +3.06 | 90.4 | -0.14 | +0.03 | 90.7 | 2.23 | 3.94 |  | 0.62 to 0.97 |  |
| 8 | 1.51 | 2.13 | 49.10 | 9.92 | 27 | 24 | 0 | +3.06 / -3.31 | 90.1 | +0.07 | -0.07 | 89.1 | 3.26 | 3.36 |  | 0.62 to 0.97 |  |

The bench took 3475 CPU-seconds for the seeds run.

### Rows

| Row | Limit | Worst figure | Where | Met |
|---|---|---|---|---|
| quadrature_error | 2.5° | 0.84° | tt, 55% | yes |
| duty_cycle | 48 to 52% | 49.48% | tt, 55% | yes |
| quadrature_error_toggle | 2.5° | 0.81° | ff, 55% | yes |
| quadrature_error_held_temperature | 2.5° | 0.75° | tt | yes |
| quadrature_error_held_supply | 2.5° | 1.09° | tt | yes |
| quadrature_error_held_crossings | 2.5° | 1.45° | tt | yes |
| quadrature_error_mismatch | 2.5° | 3.27° | seed 2 | no |

Listed misses of the mismatch row: seed 2.
