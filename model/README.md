# Real-number model

The model in `cavquad_model.sv` closes the PLL and the lane's calibration around the unchanged logic (`cavquad_logic` from `rtl/`). It is event driven: the reference edges, the PFD's and the pump's transitions, the logic's clock edges and the divider's edges are the only instants at which anything is computed, and between them the state is integrated exactly. It runs in Icarus (`iverilog -g2012`), which handles its real variables, plusargs and file reads; the bench `benches/model.py` builds it once for each run, because the logic's start values (`N0`, `WARM`, `BAND0`, `DAC0`, `GEAR0`) are parameters.

## Equations

The ring runs at

    f = f_band(band) (1 + dac_rel(dac) + kf_rel (v + vcm_shift(N) if the pump is on) + feed(t))

where v = vfine - vcm is the state of Rp with Cp2 across it, driven by the pump current i:

    Cp2 dv/dt = i - v / Rp,   i = I_up(N) up - I_dn(N) dn

Between events i is constant, so v and the divided phase theta (in div periods, integer at div's rising edge) are integrated in closed form, and the next div edge is found by Newton's method on theta. div is high for div_duty(N) of a period.

- vcm_shift(N) is the pump's idle shift of the fine path referred to vfine, which the differential gm cell sees, not the shift of vcm itself.
- The PFD sets up at the reference edge plus pfd_skew and dn at div's rising edge, and clears both t_reset after both are set.
- The bang-bang detector samples div at the reference edge plus bb_offset plus Gaussian jitter of sigma (fixed seed), and reports early when div is high there. A narrow div pulse therefore steers acquisition the wrong way once div leads by more than its high time.
- feed(t) is the ring's relative frequency error from its feed filter after `settle` falls: feed_release e^(-t/tau) + feed_final (1 - e^(-t/tau)). Warm starts take the settled value.
- The ring is held, with no div edges, while `settle` is high.
- The divider's ratio is the logic's n, taken at div's rising edge and at once while the ring is held, and the pump's currents and vcm shift follow n at once. N0 only sets n's reset value.

The lane is described by the two quantities that its detectors compare, in degrees. The skew is the spacing from ck0 to ck90 less the spacing from ck180 to ck270, and theta is the XOR's mean between ck1p and ck2p, (theta_rise + theta_fall) / 2. Each is linear on either side of code 32:

    skew  = skew_dcc32  + skew_step  (dcc - 32)
    theta = theta_dly32 + theta_step (dly - 32)

where a step takes its low value below code 32 and its high value above it (dcc is offset binary, so 32 trims nothing).

- The duty detector gives duty_above0 when the skew is above skew_trip0 with chop low, and duty_above1 when it is above skew_trip1 with chop high, and the opposite decision below. The quadrature detector gives quad_above when theta is above quad_trip. The decisions reach the logic T_LANE (200 ps) after cmp_ck rises.
- The duty trim moves ck0 and ck180 against each other and ck90 and ck270 against each other, so it leaves the ck90 to ck180 and ck270 to ck0 spacings in place. With s1 = spacing1 and s3 = spacing3, the four outputs are spaced (360 - s1 - s3 + skew) / 2, s1, (360 - s1 - s3 - skew) / 2 and s3, and the interpolators' inputs theta (ck1p to ck2p) and 180 - theta (ck2p to ck1n). The phase-order assertion requires all six to be positive.
- The skew, s1 and s3 do not follow dly in the model, because they are measured at dly 32 only. At ss theta is 106 degrees there, far from the 90 degrees that the delay search sets (see Results).

## Parameters

Every parameter is measured at the bench's corner. The fit file holds one `name index value` line for each entry, and the model stops if one is missing or unknown.

The lane's entries are measured at 50% input duty and N = 16 and serve every N. The bench takes them with the quadrature bench's own functions (`lane.Lane`, `trip_points`, `character`, `run_lane`, `trim_skews` and `qgen.model_tables`), so the model's calibration acts on the characteristic that the qgen bench's calibration sees before its second lane run. A fit holds all of the lane's entries or none of them. The loop bench's fit has none, because its model runs end before the logic clocks the lane's detectors, and the model stops if the logic clocks them on such a fit.

| Entry | Source |
|---|---|
| band_hz | free run of the ring (vco, idac, outbuf, bias) at six bands that fix each bank's capacitance and four checks, fitted as 1/f linear in the band bits; its first window is read 8 ns after release, once the output buffer's input couplings have settled |
| dac_rel | DAC sink currents from operating points at both sides of every multiple of 32 codes, mapped to frequency by a quadratic through free runs at codes 512, 1024 and 1536 |
| kf_rel | free runs with vfine at vcm +-10 mV |
| rp, cp2 | admittance of the pump's output with the pump idle, at 1 MHz and 1 GHz |
| i_up, i_dn | operating points of the pump at icp = N, scaled by the charge slope of the skew run |
| vcm_shift | the enabled idle pump's shift of the gm cell's output at icp = N, referred to vfine by a 10 mV step (operating points of bias, pump and the held ring with vring pinned); the gm cell is differential, so this is a small part of vcm's own shift |
| t_reset, pfd_skew, bb_offset | PFD, pump and bang-bang detector on transistors, driven with div at nine skews from the reference |
| bb_dead | 0: the skew run resolves the detector to its 1 ps step only |
| div_duty | the transistor divider driven at 4 GHz, one settled period at each N |
| feed_release, feed_final, feed_tau | bias, ring feed and DAC from power-up with the ring stopped (vring held at 0 V), through the bias wait and 4 us beyond; the settled value from an operating point with `settle` low, and one exponential towards it fitted from 5 ns after release |
| skew_dcc32, skew_step_low, skew_step_high | the whole lane (`top/qgen.sp`) with its serializer at dcc 32 and dly 32 for 9 ns, rising edges over the last 2 ns, moved by the output phase buffers' skew at dcc 0, 32 and 63 with their inputs replaying the last period of the interpolators' outputs |
| theta_dly32, theta_step_low, theta_step_high | theta of the same lane run, moved by the theta of copies of the duty corrector and delay line at dly 0, 32 and 63, each loaded by the first interpolator stage and the quadrature detector |
| skew_trip0, skew_trip1, quad_trip, duty_above0, duty_above1, quad_above | the lane's duty detector in both chop states and its quadrature detector, each on its StrongARM and clocked once, bisected over -10 to 10 degrees of skew and 75 to 105 degrees of theta |
| spacing1, spacing3 | the ck90 to ck180 and ck270 to ck0 spacings of the lane run at the mid codes |

## Runs

- Cold start at each N: reset released 10 ns after power-up, 8 us. lock_us is the time from reset release to lock with cal_done, without cal_fail and with lock held to the end.
- Jitter transfer at each N: a warm start in the tracking gear at the code that puts the ring on target at the detector's threshold, then the reference phase modulated at 14 frequencies from 0.49 to 24 MHz, one after another, with an amplitude of half the detector's sigma. Two runs with one seed and opposite modulation are subtracted, so that the loop's own wander drops out, and the gain at each frequency is div's phase over the reference's, projected with a Hann window over 1024 cycles. bw_mhz is the first -3 dB crossing, peaking_db the largest gain.
- The jitter at the detector is the noise budget's figure at the corner (`benches/noise.py`, sigma_detector_ps, the least over N = 13, 16 and 19, which gives the highest bang-bang gain). It is read from `model/detector_jitter.txt`, which `tools/detector_jitter.py` writes from the noise bench's printout at the three corners (`make detector-jitter`), and printed as sigma_ps. The table must be remade when a block that the budget reads changes. N = 13 is also run at 0.3 and 1.0 ps, for lock and for the jitter transfer, as diagnostics.

Assertions count phase-order violations, codes that move after cal_done, and losses of lock once declared. A cold start with any of them counts as not locked.

## Model against a transistor run

`model.trajectory(setup, fit_path, state, cycles, sigma=0.0)` returns the error at the detector (div's rising edge less the reference edge, s) in each reference cycle, for the model started in a given state: `modulus`, `band`, `code`, `fraction` (accumulator fraction, 0 to 1), `fine` (vfine - vcm, V), `error` (the first div edge after the first reference edge, s) and `gear` (3 tracks). The logic is released from reset at 0.1 ns, and the ring starts from the state that the band table was measured in, just released. The fit file comes from `model.fit_corner(setup)` and `model.write_fit(path, fit)`; `fit_corner(setup, moduli=(16,))` fits the per-N entries at N = 16 alone, as the loop bench does, and a run whose N leaves the fitted ones stops.

## Results

From `signoff sim signoff/cavquad.toml model --corner tt`, `ss` and `ff`, one run each on commit 07d9ba1
(schematic, 200k/28p feed filter, bias wait of 48 cycles), the lane not fitted, seed 7, with the detector
jitter of the noise budget on the same circuit (2.28 / 2.20 / 2.42 ps at tt / ss / ff). The worst bandwidth
is the one nearest either end of 2 to 12 MHz.

| Corner | Kf (GHz/V) | alpha, N = 13 to 19 | feed settling, tau | bw_mhz, N = 13 to 19 | peaking_db, worst N | lock_us, worst N | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 2.43 | 0.135 to 0.196 | -0.035%, 5.60 us | 5.97 to 8.94 | 0.27 (N = 13) | 3.64 (N = 17) | 432 |
| ss | 1.37 | 0.107 to 0.154 | -0.073%, 8.05 us | 4.63 to 6.68 | 0.41 (N = 13) | 3.86 (N = 15) | 411 |
| ff | 3.05 | 0.140 to 0.203 | -0.003%, 3.51 us | 6.10 to 9.13 | 0.26 (N = 13) | 3.82 (N = 18) | 456 |

Lock with cal_done, from reset, in us, held to the end of the 8 us run at every N:

| N | 13 | 14 | 15 | 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|
| tt | 3.35 | 3.56 | 3.56 | 3.37 | 3.64 | 3.26 | 3.47 |
| ss | 3.65 | 3.61 | 3.86 | 3.40 | 3.24 | 3.69 | 3.80 |
| ff | 3.29 | 3.35 | 3.37 | 3.53 | 3.31 | 3.82 | 3.54 |

At N = 13 with 0.3 and 1 ps of detector jitter, the cold start locks at 3.36 and 3.35 us (tt), 3.34 and
3.33 us (ss), 3.33 and 3.28 us (ff), and the peaking is 1.79 and 0.60 dB (tt), 2.24 and 0.62 dB (ss), 1.47
and 0.55 dB (ff). The detector jitter of the budget, lower than before (3.96 / 2.84 / 5.84 ps), raises the
bang-bang gain, and the peaking at N = 13 rose from 0.11 / 0.29 / 0.09 dB to 0.27 / 0.41 / 0.26 dB.

Against the plan's time table, at every corner and N:

- bias wait 0.21 us from power-up, band search and pick to 2.25 us (plan 1.9);
- acquisition 0.14 to 0.28 us and gear-down 0.26 to 0.58 us (plan 0.9 together);
- lock detection 0.26 to 0.77 us, one to three 64-cycle windows (plan 0.3);
- duty and delay trim 0.29 us (plan 0.2);
- done at 3.25 to 3.87 us (plan 3.3), 0.64 us inside the 4.5 us time-out at worst.

The feed filter's settling after release is what held lock back before. With the 2M/0.5p filter the ring
slowed by 0.43% (tt) and 0.74% (ss) over 1.2 to 1.6 us, N = 18 at tt met the time-out and no N at ss held
lock. On 400k/3.2p (-0.095% / -0.162% / -0.040% with tau of 1.5 to 2.2 us) the model bench gave lock in
3.80 / 4.00 / 3.51 us and peaking of 0.11 / 0.29 / 0.09 dB with the budget's jitter (by hand). On 400k/14p
the drift of -0.18% at ss with a time constant near 8 us outlasted the tracking assist, and every N at ss
lost lock at 7.97 us (by hand, on that circuit); see `doc/failures.md`, Ring feed and fine path.

### Lane

From the model bench inside `signoff run` in the clean-clone CI run of commit 3183056 (schematic, 50% input
duty, N = 16); the lane run at ff needed its gear fallback. At every corner duty_hi is low above its trip with
chop low and high above it with chop high, and quad_hi is high above its trip.

| Corner | skew at dcc 32 (deg) | skew step below / above 32 (deg a code) | theta at dly 32 (deg) | theta step below / above 32 (deg a code) | skew trips, chop low / high (deg) | theta trip (deg) | spacing1 / spacing3 (deg) | dcc, dly after calibration | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.19 | -0.288 / -0.289 | 103.90 | 1.990 / 1.579 | -0.06 / -0.06 | 89.88 | 81.95 / 82.52 | 31, 24 | 545 |
| ss | -0.20 | -0.337 / -0.338 | 98.74 | 1.889 / 1.492 | -0.06 / -0.06 | 90.12 | 86.97 / 86.06 | 31, 27 | 507 |
| ff | +1.02 | -0.596 / -0.601 | 112.43 | 2.154 / 1.677 | -0.06 / -0.06 | 89.88 | 87.10 / 86.06 | 33, 21 | 611 |

The calibration ends at the same codes at every N, and with no phase-order assertion. In the model the skew at
those codes is +0.10, +0.14 and +0.42 degrees (tt, ss, ff), and theta 87.97, 89.29 and 88.73 degrees; the
quadrature bench's own calibration chose dcc 31, 32 and 33 with dly 24, 27 and 21 in the same run.

The lane runs at theta = 103.9 / 98.7 / 112.4 degrees at the mid codes, where its worst rising spacing is
8.05 / 3.94 / 3.94 degrees from 90. The model keeps that lane run's skew, s1 and s3 at the dly where its delay
search ends. The quadrature bench runs the lane again at the dly that its delay search chooses, and the same
here would take one more lane run and replay at each corner.
