# Quadrature calibration on transistors (make qgen-transistor-cal)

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

## Result at tt, 50% input

Made by `make qgen-transistor-cal` (run folder `build/runs/qcal_transistor/tt`) and, in the same tree, by
`python3 benches/qgen.py --corner tt --duty 50 --dir build/qgen_tt50`, both on the schematic at N = 16. They
ran on commit 2f2a412: the current-mode lane with the duty trim at the output phase buffers, where cavquad_qcal
still searched dcc before dly and the comparators had 8-fin pairs. The calibration now searches dly first and
the comparators have 32-fin pairs, and the delay line's stages are set by resistors; the run was not
repeated on them.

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
