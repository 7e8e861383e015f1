Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. Each finding below gives the case that fails, its severity, the fix taken into the architecture,
and the test or run that now covers it. A second reading of the plan added the cases R-1 to R-5, and the
review of the first loop the cases L-1 to L-16, and the third review (the lane, the transistor run and the
jitter) the cases T-1 to T-11, and the fourth review (the figures' meaning) the cases F-1 to F-9, and the quadrature generator with frozen codes the case Q-1. A finding whose cover is not built yet says so and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A binary band search with 64-cycle counts ends 5 to 7.7% from the target (ss, N = 19), beyond
       the DAC's reach.
     - serious
     - Pump off during counts, band steps of 4% at most, a final count of the two nearest bands, DAC
       span of 14% or more, one band re-step.
     - Logic bench cases (band re-step, counts off by one) around the real-number model in
       ``tests/logic``. Oscillator bench prints each band's step. Model bench cold start at every N and
       corner (row lock_time): locks at every N and corner in 3.70 us at worst (CI run of commit f0cd9c1).
   * - DR-2
     - The StrongARM resolves late near lock, inside the logic's clock skew, and div_ck cannot be
       counted at fref.
     - serious
     - early captured on clk's falling edge, then the rising edge; div_ck counted in its own domain
       with a handshake.
     - Logic bench case with early moving within 100 ps of the edge. The flow's SDC bounds each of the
       12 crossings by name with its reason, and its report fails on a crossing that is not bounded.
   * - DR-3
     - The 32-cycle one-sided rule fires at nearly every gear change and sets the sticky lol.
     - serious
     - Gears 4, 1/2, 1/16, 1/256 LSB with 32 cycles in each intermediate gear; the rule is armed after
       64 tracking cycles.
     - Model bench cold start at every N and corner, and the logic bench around the model: lol never
       rises at tt and ff. The gear-down now ends on a whole swing of the decisions and the one-sided rule
       arms at lock (``doc/failures.md``, Logic). Every N holds lock at every corner on the 400k/3.2p
       feed filter with a 1024-cycle tracking assist.
   * - DR-4
     - Peaking reaches 2.35 to 2.7 dB at N = 13 for a 4 kHz tracking step.
     - serious
     - Tracking step 1/256 LSB, and the model injects each corner's budgeted jitter at the detector.
     - Rows loop_bandwidth and peaking on the model bench at every N and corner, at the noise budget's
       jitter at the detector for that corner (``model/detector_jitter.txt``); N = 13 is also run at 0.3
       and 1.0 ps as diagnostics.
   * - DR-5
     - A 5-bit delay line sized at ss reaches only 69 to 80 degrees at ff for N = 13 to 15.
     - serious
     - 6 bits reaching 75 to 105 degrees at every corner, N and cscale, steps of 3 degrees or less.
     - Delay-line block bench ``benches/blocks/dcc_dcdl_tb.sp``; the quadrature bench ``benches/qgen.py``
       prints the line's reach at each corner (22 to 119 degrees at tt and ff, 41 to 107 at ss). The step
       size is not measured, and at ss and 4.75 GHz the line stops at its top code (``doc/qgen.md``).
   * - DR-6
     - With the reference gone, lock stays 1 while the ring runs 13% slow.
     - serious
     - A watchdog in the div_ck domain clears lock, sets lol, turns the pump off and holds the codes.
     - Logic bench case with the reference stopped and restarted. Model case: pending.
   * - DR-7
     - Duty left at the interpolator is quadrature error (1.8 degrees per %), and the duty
       comparator's offset dominates it.
     - serious
     - The duty search runs twice with the comparator's inputs swapped and keeps the mean code;
       symmetric output buffers.
     - Duty trim with chop in the logic bench and in ``cavquad_qcal`` alone. Quadrature bench and its
       mismatch run (``make qgen``, ``make qgen-mismatch``), outside ``signoff run`` for CPU: the
       detectors' trip points are equal in both chop states, so chop cannot cancel them, and the worst seed
       leaves 7.4 degrees (pending).
   * - DR-8
     - The transistor loop run neither fits in 30 minutes nor settles from a DAC preset 2 LSB off.
     - serious
     - Band, DAC code and vfine preset at the corner, 40 reference cycles at 5 ps steps, lock figure at
       the detector's inputs over the last 10 cycles with the count checked, skew of 3 ps or less.
     - Loop bench ``benches/loop.py`` in the two-run form (L-3): its settling run gives rows lock_typical
       and lock at every corner, and its transistor run the rows of the whole IP, each part printing its
       CPU time.
   * - DR-9
     - The CI budget left out the planted faults, the flow and the logic.
     - serious
     - Faults aimed at short benches; the CPU table includes them.
     - CI time recorded in the README. Faults: pending.
   * - DR-10
     - Noise of the ring's feed current, multiplied up from the bias, gives 3.2 to 4.4 ps at ss.
     - serious
     - The feed mirror's gate is RC-filtered below 200 kHz, and the estimate includes the bias and
       DAC currents.
     - Filter in ``cells/vco.sp``, now fed from the temperature-flat line pring, and the DAC's reference
       takes the filtered gate (L-9). The filter is 200k with 28 pF, settled in a 192 ns bias wait.
       Noise bench ``benches/noise.py`` with rows random_jitter at ss and random_jitter_corners at every
       corner (``doc/noise.md``): 2.01 / 1.84 / 2.25 ps at tt / ss / ff in the CI run of commit f0cd9c1.
   * - DR-11
     - A write to n while locked moves the target beyond the frozen band.
     - minor
     - An accepted write to n restarts the sequencer and reloads icp and pi_i.
     - Logic bench cases for n in and out of range, also while locked.
   * - DR-12
     - The bias has a zero-current state and a symmetric ring can sit latched.
     - minor
     - Start-up paths in both; benches start from an asymmetric state.
     - Oscillator bench: one start from rest with the supply from 0, printing start_ok.
   * - DR-13
     - A sigma-delta carry at full scale wraps the DAC code to 0.
     - minor
     - Saturating accumulator.
     - Logic bench cases at both ends of the DAC.
   * - DR-14
     - A loop that never locks leaves cal_done and cal_fail both low.
     - minor
     - cal_fail at 4.5 us without done.
     - Logic bench case with a dead detector.
   * - R-1
     - The ring's bias filter (0.8 us) is far from settled when the band search starts, so every count
       reads slow and the search picks too fast a band.
     - serious
     - A transistor driven by ``settle`` shorts the filter resistor during the bias wait.
     - Switch in ``cells/vco.sp``, driven by the logic's ``settle`` output, which is high during reset and
       the bias wait. The model bench measures the bias and feed from power-up and its cold starts carry
       the feed's settling after release.
   * - R-2
     - The 40-cycle loop run passes with the integral path dead or inverted, because the proportional
       path alone removes the 30 ps error.
     - serious
     - The loop run starts 8 LSB from the settled DAC code in the 1/2 LSB gear, and the tracking gear
       acts in the last 10 cycles, so a dead integral path leaves about 17 ps.
     - Loop bench ``benches/loop.py``, settling run: the logic is built for a warm start 8 codes below the
       settled code, in the 1/2 LSB gear with 15 cycles a gear, and the bench fails unless the tracking gear
       acts over the last 10 cycles. It prints the code that each cycle ends at.
   * - R-3
     - A narrow divider pulse is low again at the reference edge when div leads by more than its
       width, so the detector steers acquisition the wrong way.
     - serious
     - div is high for 40 to 60% of its period at every N.
     - Divider bench ``benches/divider.py`` prints div's duty at every N and corner (42 to 58%).
       The model's detector samples the divider's measured waveform (``model/README.md``).
   * - R-4
     - With frozen bands only 3.4% of tracking range is left, and no row limits drift over
       temperature and supply.
     - serious
     - DAC span sized for 3.6% plus the measured drift over temperature and supply on each side.
     - Row tracking_room on the oscillator bench (L-4, L-13): 6.71 / 2.41 / 2.24% (tt / ss / ff) with the
       temperature-flat feed and a DAC span of 19 to 25% of fout, in one hand run a corner.
   * - R-5
     - Transistors run only at N = 16, so a divider that fails at odd N passes.
     - serious
     - Run the transistor divider at all seven N up to the ring's highest frequency at each corner,
       and qgen at N = 13, 16 and 19.
     - Divider bench ``benches/divider.py`` at every corner, with the project row divider_counts (no
       miscount allowed): every N from 13 to 19 at 3 GHz, and N = 17 to 19 above the ring's highest
       frequency, since the band search starts at band 16 and can drive N = 13 to 16 no faster than about
       5.5 GHz. The quadrature bench at N = 13 and 19 is the make target ``qgen-range`` with its results
       in ``doc/qgen.md``; at ss and N = 19 the delay line stops toggling at its top code (pending).
   * - L-1
     - Benches released ``settle`` at 12 ns while pbias was still moving, so the feed gate sat mV above it
       and the range, drift and Kf figures came from a drifting ring.
     - serious
     - Benches start from an operating point taken with ``settle`` holding the ring. Gate leakage holds the
       settled pfeed 0.3 to 1.9 mV above pbias, so the oscillator bench presets pfeed at its settled
       level and checks against that.
     - Oscillator bench: ``feed_offset_mv`` against the settled level, failing above 0.1 mV, and the
       leakage drop printed. Loop bench: ``feed_offset_mv`` (pfeed against pbias) at release,
       failing above 0.1 mV. Start from rest released after the logic's bias wait (210 ns from
       power-up) in the oscillator bench's start run and the model bench's feed run, each failing when
       pfeed is more than 0.1 mV from its settled source (``start_feed_offset_mv``,
       ``feed_start_offset_mv``).
   * - L-2
     - The free run measured the ring with the pump sinking through Rp, so the preset was off by Kf times
       Icp times Rp.
     - serious
     - Presets with the pump idle (icp = 0), from the PLL's own operating point. The settled code adds the
       vcm shift that the enabled pump's idle current causes.
     - Loop bench prints ``free_fine_offset_mv`` (vfine - vcm in the free runs) and ``pump_vcm_shift_mv``.
   * - L-3
     - The whole transistor deck is too slow for one settling run.
     - serious
     - The specification's two-run form at every corner.
     - Settling run of ``benches/loop.py``: rows lock_typical and lock. Transistor run of the same bench
       in ``signoff run`` at every corner: rows lock_count, lock_correction, reference_spur, power and
       model_agreement.
   * - L-4
     - Frozen bands drift beyond the DAC's reach over temperature.
     - serious
     - A ring feed whose temperature coefficient cancels the ring's, and the DAC span that the residue
       needs.
     - Oscillator bench: range at both temperature ends and row tracking_room. The feed is now the sum of
       a PTAT part and a Vgs/R part. The range rows hold at both ends of every corner, and tracking_room
       holds at tt but not at ss and ff, where the ring's own supply dependence leaves 5 to 7% of drift.
   * - L-5
     - The DAC is not monotonic at its carries under mismatch.
     - serious
     - Segmented DAC whose sinks hold their current against the threshold spread, sized for a DNL sigma of
       0.25 LSB.
     - Seven unary elements over eight binary bits, each sink held by a source resistor, the thermometer
       lines decoded in the logic (third attempt; the first two are in ``doc/failures.md``). Project row
       dac_dnl (``benches/dac.py``, eight seeds at tt): 0.47 LSB, RMS DNL over the carries 0.16 LSB. The
       oscillator, model, loop (ff) and noise (ss) benches ran with it to their ends.
   * - L-6
     - The fine path is referenced to the supply, so Kf spreads 3.7:1 and half of it enters as supply
       pushing.
     - serious
     - vcm from the bias, a differential gm cell with a tail from the bias.
     - vcm from a biased follower and a differential gm cell with a tail from the bias. The oscillator
       bench prints Kf (1.34 to 2.49 GHz/V, 1.9:1) and pushing (-1.1 to 3.4 GHz/V; the feed mirror sits near
       triode at ss).
   * - L-7
     - Decks stop with a time step too small.
     - serious
     - Start from the held operating point; find each cause.
     - Every bench fails on a stop. Causes met and mended are in ``doc/failures.md`` (settling run, divider
       and oscillator benches).
   * - L-8
     - CI does not fit its time.
     - serious
     - ``signoff run`` as a whole under 180 CPU-minutes; each bench prints ``cpu_s``.
     - README records CI's time (28.3 minutes on 8 cores, about 144 CPU-minutes, with the noise bench).
       The quadrature benches are make targets outside ``signoff run`` until their costs fit, and the flow takes about 27 CPU-minutes, above its 6-minute share (both in
       ``signoff/pending``).
   * - L-9
     - The DAC's reference takes pbias directly and mirrors about 26 times into vring.
     - minor
     - Take the DAC's reference from the filtered gate.
     - ``top/pll.sp``: the DAC's reference port takes pfeed. The noise bench lists the DAC's current into
       vring as a source (29.5% of the variance at ss, N = 13, in the CI run of commit 810877a).
   * - L-10
     - ck carries its 1 fF wire load three times.
     - minor
     - One wire load a net between blocks.
     - ck carries its load in ``top/pll.sp`` only; no net of the flattened whole IP carries two.
   * - L-11
     - The CPU table could not close with a 45-minute loop line.
     - serious
     - Each line costed from measured CPU a nanosecond times its whole length.
     - Each bench prints ``cpu_s``; README records CI's time and CPU.
   * - L-12
     - lock_count and lock_correction could pass a loop out of lock.
     - serious
     - Counts with windows half a ring period from the ck edge that clocks div; an error that crosses zero;
       a 3 ps dead band and three judged decisions of each sign.
     - Transistor run of ``benches/loop.py``: window counts, a 3 ps dead band and at least three judged
       decisions of each sign, with the start chosen from the model so that four of each sign fall beyond
       the dead band.
   * - L-13
     - tracking_room sampled one point of the band grid.
     - serious
     - Every N from 13 to 19, with the count's error at its worse sign.
     - Oscillator bench ``track_room_pct`` over all seven N, printed per N.
   * - L-14
     - A model calibration that decides on the true duty hides the detectors' offsets.
     - serious
     - Trip points of the dcd and qed cells with their StrongARMs feed the model.
     - The quadrature bench measures the dcd and qed trip points with their StrongARMs at each corner and
       seed, and the calibration in ``cavquad_qcal`` decides on them. The model bench measures the same
       trip points, with the lane's skew and theta, at its corner (50% input, N = 16).
   * - L-15
     - A DAC sized for 0.5 LSB of DNL sigma would fail its 1 LSB row on most seeds.
     - minor
     - Size the worst transitions for 0.25 LSB.
     - Row dac_dnl; the carries read an RMS DNL of 0.16 LSB over the eight seeds (see L-5).
   * - L-16
     - The ss loop run stopped pumping while 3% off frequency.
     - serious
     - A loop 3 to 7% off keeps acquiring until lock or a flagged failure: a frequency step with the pump
       off before lock, and a watchdog that no longer aliases near fref/2.
     - The settling run saves the logic's state register, flags and icp every cycle. The logic bench
       around the model holds a start 7% off in both signs. On the tt fit remade for the segmented DAC
       and the 200k / 28 pF feed filter the fast case passes and the slow one is a listed miss (its error
       grows from 6.93 to 15.52% before the flag; pending ``logic_case_ring_slow``).
   * - T-1
     - Eight binding rows (quadrature_error, duty_cycle, quadrature_error_mismatch, reference_spur, power,
       lock_count, lock_correction, model_agreement) came only from make targets, so ``signoff run``
       printed no value for them.
     - serious
     - A CPU budget of about 420 CPU-minutes for ``signoff run``; the loop bench goes on from its settling
       run to the transistor run of the whole IP at every corner, within 50 CPU-minutes a corner.
     - The loop bench's transistor run inside ``signoff run`` at tt, ss and ff: rows reference_spur,
       power, lock_count, lock_correction and model_agreement. The qgen bench in ``signoff run`` at tt, ss and ff
       with input duty 45, 50 and 55% (rows quadrature_error, duty_cycle, quadrature_error_untrimmed), one
       command a point, and qgen_mismatch over eight seeds at tt (row quadrature_error_mismatch). Their figures
       and costs are in ``doc/qgen.md``, generated from the CI run by ``tools/qgen_doc.py``.
   * - T-2
     - The interpolator's integrating node has no DC level, so the interpolators clip and the duty trim
       is weak and not monotonic at ss.
     - serious
     - Hold each integrating node at a common-mode level (complementary pairs sliced differentially,
       their mean servoed to vdd/2).
     - The interpolators steer resistor tails into resistor loads, so every load node has a DC level whatever
       the input duty and nothing integrates to a rail; buffers between the stages restore edges, so the
       second stage works on the first stage's pulse centres. The qgen bench prints the swing of every load
       (``swing_l1a_low`` to ``swing_l2d_high``). The loads span about 0.6 to 1.0 of vdd, above the plan's 0.2 to
       0.8, since the pairs' sources follow their rail-to-rail gates (open, ``doc/failures.md``). The skew moves
       monotonically with dcc at every corner, about 9 degrees either way at tt on the replayed outputs (bench
       note lines), beyond the detector's offset under mismatch with the 32-fin comparator. The review's clipping
       check on the former lane is recorded in ``doc/failures.md``.
   * - T-3
     - The output duty sits at 48.2 to 48.7% whatever the input, and the serializer turns it into
       bit-window error.
     - serious
     - Outputs at 50% by construction (a differential slicer, or each phase buffer set and reset by
       edges 180 degrees apart).
     - The output buffers AC-couple both loads into self-biased slicers with a weak cross pair, and their
       drivers are sized for equal rise and fall delays through both stages. Row duty_cycle at every corner and
       input duty in ``signoff run``; the qgen bench prints ``window_error_deg`` and the four windows, from the
       serializer's output with PRBS7 data.
   * - T-4
     - Under mismatch two of the three spacing errors are neither detected nor trimmed (6.15 degrees on
       seed 2 after the chopped searches).
     - serious
     - Larger slicer devices and output-referred trims for the other spacings, searched after the delay
       line.
     - A 32-fin comparator pair (about 2 degrees of skew of offset sigma) and twice the duty trim's reach.
       The detection and trim of the other spacings is not built: row quadrature_error_mismatch over eight
       seeds in ``signoff run``, each seed printed, misses listed (pending).
   * - T-5
     - The quadrature detector's decisions are modelled on the rising-edge spacing, while the XOR's mean
       follows the mean of the rising and falling spacings; the delay line's XOR loads are unbalanced.
     - serious
     - Trip points measured with the lane's own clocks, balanced loads, and one calibration on
       transistors that agrees with the bench's codes within one code.
     - The quadrature detector takes the delay line's own complements, so its four outputs carry equal gates
       (12 fins each), and the bench models the decision on the XOR's mean (the copies' rising and falling
       delays averaged); the trip is measured with 50%-duty clocks, where both delays agree. One full
       calibration on transistors at tt and 50% input (``make qgen-transistor-cal``, ``doc/qgen_transistor_cal.md``) ended at
       dcc 31 and dly 31 against the qgen bench's 30 and 31 on the same tree (commit 2f2a412), the one code from
       the duty detector's trip on the running lane.
   * - T-6
     - The random jitter exceeded 4 ps at tt and ff (5.42 and 8.25 ps), set by the kT/C of the ring
       feed's filter.
     - serious
     - The filter's capacitor enlarged: 200k with 28 pF (the computed 400k with 14 pF drifted with the
       gate leakage of the larger capacitor and missed lock_time at ss, ``doc/failures.md``), settled in
       a 192 ns bias wait by a 96-fin settle switch, the feed leg fed four times as strongly.
     - Row random_jitter_corners on the noise bench at every corner (``doc/noise.md``): 2.01 / 1.84 /
       2.25 ps at tt / ss / ff, an estimate; row lock_time on the model bench at every corner (3.70 us at
       worst), both in the CI run of commit f0cd9c1.
   * - T-7
     - lock_correction was judged on too few decisions of one sign, and model_agreement compared absolute
       frequency, since the model started at the transistors' code, about 1% off its own lock.
     - serious
     - The transistor run's start (phase error and code offset) is chosen from the fitted model so that
       four decisions of each sign fall beyond the 3 ps dead band; model and transistors each start at
       their own lock state with the same phase step, and the model's lock-code offset is printed.
     - Loop bench at every corner: rows lock_correction and model_agreement, with ``judged_late``,
       ``judged_early``, ``predicted_late``, ``predicted_early`` and ``model_lock_offset`` printed. The
       transistor run's expected lock code still lies 13 to 18 codes from the whole IP's own (pending
       ``model_settling_vcm``).
   * - T-8
     - The whole IP found no operating point at ff.
     - serious
     - Cause: with the ring held, the output buffer's AC-coupled first stage rests at its trip point, so
       ck sits at mid-rail, and the lane's self-biased duty corrector behind it rests at its own trip point,
       with the highest gain at ff. The cause is in the bench's start: the transistor run holds the duty
       corrector's outputs through the operating point at 0.38 and 0.52 of vdd, where the tt operating
       point puts them (``doc/failures.md``).
     - The transistor run at ff inside ``signoff run``. Its transient then stopped 24 ns in under trap at a
       3 ps step; at the ladder's last step (3 ps) the transistor run now runs gear, while its start run
       stays under trap (``doc/failures.md``, Transistor run). In the CI run of commit 87e3d3b the ff
       transistor run gave 0 count errors, 3 late and 6 early decisions judged with 0 against the sign,
       -41.9 dBc and 16.0% against the model; the loop bench at ff took 74.9 CPU-minutes there, over its
       50 (pending ``loop_cpu_ff``).
   * - T-9
     - The DAC was still binary, and the DNL row was not built.
     - serious
     - A segmented DAC: 7 unary elements of 256 LSB over 8 binary bits, source-degenerated, longer devices,
       the thermometer lines decoded and registered in the logic.
     - Project row dac_dnl on ``benches/dac.py`` at tt over eight fixed mismatch seeds (0.467 LSB worst
       in a run by hand on the segmented DAC, 0.459 LSB in the CI run of commit f0cd9c1). The DAC bench's
       tests in ``tests/``.
   * - T-10
     - Each lane carries a copy of the PLL's whole bias, whose PTAT current does not follow the lane's C
       times f, and whose ring-feed and vcm legs burn power in every lane.
     - minor
     - A lane bias cell of its own, or none: the lane was rebuilt without biased currents.
     - The lane has no bias cell: the interpolators take resistor tails, the input duty corrector no longer
       takes a code, and the duty trim is a resistor DAC from the code bits, so no lane block draws a mirrored
       current. The qgen bench at the four crossings of the specification's ranges (``make crossings-lane``, lane
       section of ``doc/crossings.md``).
   * - T-11
     - The ss settling run was judged while its error still fell along a slow tail in the tracking gear.
     - minor
     - Nothing to change in the row; the datasheet says so.
     - The datasheet (pending, ``datasheet``).
   * - F-1
     - The duty detector's trips were decided at 2.5 ns, before its filters settled: -0.75 degree at tt and
       -1.25 at ff against -0.25 settled, the same in both chop states.
     - serious
     - Decision at 15 ns, where seven-step searches at 15 and 20 ns agree at tt and ff
       (``tools/trip_settling.py``), with the measured movement in the comment.
     - Rows quadrature_error and quadrature_error_mismatch (``signoff sim`` on commit a9bfbe1: 0.44 to
       1.87 degrees over the corners and duties, 3.85 on seed 8); ``tests/test_trip_settled.py``, which holds the
       skew and theta trips at 15 ns within 0.1 degree of 45 ns decks at tt (175 CPU-seconds).
   * - F-2
     - Five bisection steps left 0.5 degree of skew and 0.94 of theta, the midpoint taken as exact.
     - serious
     - Seven steps (0.125 and 0.23 degree), each trip printed with its final bracket.
     - The qgen bench's trip figures and brackets; a test of the bench's bracket widths.
   * - F-3
     - lock_count's windows were anchored at the start's error, so a start at +47 ps that ran to -78 ps
       counted a slip.
     - serious
     - Windows anchored half a ring period from where the ck edge lies at zero error.
     - Tests with the two synthetic trajectories in ``tests/test_loop_transistor.py``; row lock_count (0 at
       tt, ss and ff by hand on commit f2d3bf2). The DAC reference, started at its running level, puts the
       expected lock code within 2.27 / 2.52 / 1.94 codes of the transistors' own at tt / ss / ff (by hand on
       commit 5e9f72a).
   * - F-4
     - The calibration makes the lane worse where it starts good (the quadrature detector reads theta, the
       row reads the outputs).
     - serious
     - Detectors on the output phases for all three spacings and a third trim: not built yet.
     - Pending ``quadrature_error_mismatch``, the next attempt at that row.
   * - F-5
     - A failed calibration still yielded passing rows.
     - serious
     - A point without cal_done or with cal_fail fails the qgen bench, and qgen_mismatch fails naming the
       seed after printing every seed.
     - Tests with railing skew and theta tables in ``tests/test_qgen.py``.
   * - F-6
     - At ss the pump and the detector disagree by about 4 ps (one pump decision against a +3.66 ps error).
     - serious
     - The balance bench (``benches/balance.py``) finds the pump's zero-charge skew and the detector's flip on
       transistors. The up driver was resized for its 48-fin switch load, which brought ss from 6.55 to
       3.0002 ps. The rest at ss is the sink's 9.7% excess over the source, which no driver size removes.
     - Row pump_detector_balance in ``signoff run`` (pending at ss, three attempts in ``doc/failures.md``); row
       lock_correction (0 at tt, ss and ff by hand on the resized driver).
   * - F-7
     - window_error_deg is mostly the bench's serializer (2.0 degrees with ideal phases at tt).
     - minor
     - window_error_deg from the fall of ck(k) less the rise of ck(k+90), with the serializer's own figure and
       its run on ideal phases printed beside it.
     - Tests of the phases' windows in ``tests/test_lane.py``; the qgen bench's figures.
   * - F-8
     - The lane's code pins are driven through 300 ohm from ideal sources.
     - minor
     - Every code and control pin driven through the IP's kit buffer (BUFx2), which moved theta at dly 31 by
       0.37 degree at tt and qerr from 0.73 to 0.95 degree.
     - A test that the lane's buffer is the one ``top/cavquad.sp`` uses; rows quadrature_error and
       quadrature_error_mismatch.
   * - F-9
     - The ff loop bench is CI's critical path.
     - minor
     - The loop bench first in ``signoff/cavquad.toml``; no cut in its CPU.
     - The bench's cpu_s at ff (1847 CPU-seconds by hand on commit 5e9f72a, on the 8-core machine of CI).
   * - Q-1
     - Codes frozen after calibration: temperature and supply moved theta, and the outputs followed (6.40
       degrees at ss).
     - serious
     - Delay-line stages set by ideal resistors, so theta holds within about 2 degrees.
     - qgen_hold rows at every corner; quadrature_error_toggle.
