Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. Each finding below gives the case that fails, its severity, the fix taken into the architecture,
and the test or run that now covers it. A second reading of the plan added the cases R-1 to R-5. A
finding whose cover is not built yet says so and stands in ``signoff/pending``.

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
     - Logic bench cases (band re-step, target beyond the fastest band) in ``tests/logic``. Oscillator
       bench prints each band's step. Model lock at every N and corner: pending (no model yet).
   * - DR-2
     - The StrongARM resolves late near lock, inside the logic's clock skew, and div_ck cannot be
       counted at fref.
     - serious
     - early captured on clk's falling edge, then the rising edge; div_ck counted in its own domain
       with a handshake.
     - Logic bench case with early moving within 100 ps of the edge. Flow with the crossings
       constrained: pending.
   * - DR-3
     - The 32-cycle one-sided rule fires at nearly every gear change and sets the sticky lol.
     - serious
     - Gears 4, 1/2, 1/16, 1/256 LSB with 32 cycles in each intermediate gear; the rule is armed after
       64 tracking cycles.
     - Logic bench start-up around a behavioural loop. It showed that 32 cycles a gear still raise lol
       with 1.5 ps rms at the detector, and locks with 64 (see ``doc/failures.md``). Model start-up at
       every N: pending.
   * - DR-4
     - Peaking reaches 2.35 to 2.7 dB at N = 13 for a 4 kHz tracking step.
     - serious
     - Tracking step 1/256 LSB, and the model injects each corner's budgeted jitter at the detector.
     - Rows loop_bandwidth and peaking: pending (no model yet).
   * - DR-5
     - A 5-bit delay line sized at ss reaches only 69 to 80 degrees at ff for N = 13 to 15.
     - serious
     - 6 bits reaching 75 to 105 degrees at every corner, N and cscale, steps of 3 degrees or less.
     - Delay-line block bench ``benches/blocks/dcc_dcdl_tb.sp``. Model calibration: pending.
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
     - Duty trim with chop in the logic bench. Rows quadrature_error_mismatch and duty_cycle: pending
       (no qgen bench yet).
   * - DR-8
     - The transistor loop run neither fits in 30 minutes nor settles from a DAC preset 2 LSB off.
     - serious
     - Band, DAC code and vfine preset at the corner, 40 reference cycles at 5 ps steps, lock figure at
       the detector's inputs over the last 10 cycles with the count checked, skew of 3 ps or less.
     - Loop bench ``benches/loop.py``: rows lock_typical and lock. Its CPU time is printed.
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
     - Filter in ``cells/vco.sp``. Noise bench: pending.
   * - DR-11
     - A write to n while locked moves the target beyond the frozen band.
     - minor
     - An accepted write to n restarts the sequencer and reloads icp and pi_i.
     - Logic bench cases for n in and out of range, also while locked.
   * - DR-12
     - The bias has a zero-current state and a symmetric ring can sit latched.
     - minor
     - Start-up paths in both; benches start from an asymmetric state.
     - Oscillator bench prints start_ok from rest, and the loop bench starts the whole IP from rest.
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
       the bias wait. Cold start on the model: pending.
   * - R-2
     - The 40-cycle loop run passes with the integral path dead or inverted, because the proportional
       path alone removes the 30 ps error.
     - serious
     - The loop run starts 8 LSB from the settled DAC code in the 1/2 LSB gear, and the tracking gear
       acts in the last 10 cycles, so a dead integral path leaves about 17 ps.
     - Loop bench ``benches/loop.py``: the logic is built for a warm start 8 codes below the code that
       the oscillator preset found for 4 GHz, in the 1/2 LSB gear with 15 cycles a gear, so the last 10
       cycles run in the tracking gear. The bench prints the start offset that the free run measured.
   * - R-3
     - A narrow divider pulse is low again at the reference edge when div leads by more than its
       width, so the detector steers acquisition the wrong way.
     - serious
     - div is high for 40 to 60% of its period at every N.
     - Divider bench ``benches/divider.py`` prints div's duty at every N and corner (42 to 58%).
       Model detector sampling the waveform: pending.
   * - R-4
     - With frozen bands only 3.4% of tracking range is left, and no row limits drift over
       temperature and supply.
     - serious
     - DAC span sized for 3.6% plus the measured drift over temperature and supply on each side.
     - Oscillator bench prints each band's drift over -40 to 125 C and the shift at +-5% supply. The
       drift reaches 27% at tt and 103% at ss, far beyond the DAC's span, because the bias current is PTAT:
       still open and listed in ``signoff/pending``.
   * - R-5
     - Transistors run only at N = 16, so a divider that fails at odd N passes.
     - serious
     - Run the transistor divider at all seven N up to the ring's highest frequency at each corner,
       and qgen at N = 13, 16 and 19.
     - Divider bench ``benches/divider.py`` at every corner: every N from 13 to 19 at 3 GHz and at the
       ring's highest frequency, with the project row divider_counts (no miscount allowed). qgen at
       N = 13, 16 and 19: pending, as the qgen bench is not built.
