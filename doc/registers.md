# cavquad logic registers

The register port is synchronous to the reference clock (ref_ck, on the `clk` pin). A write takes place at the rising edge of `clk` while `we` is high, and `rdata` is a combinational read of the register at `addr`. Register writes are ignored for the two cycles after reset while the reset synchroniser releases.

## Register map

| Address | Name | Bits | Reset | Access | Use |
|---|---|---|---|---|---|
| 0x0 | ctrl | [0] start, [1] band override, [2] dac override, [3] dcc override, [4] dly override | 0 | R/W, start reads 0 | start = 1 restarts the sequencer. An override drives the output from the written value. |
| 0x1 | n | [4:0] | 16 | R/W | Divider ratio N. Only 13 to 19 is accepted. |
| 0x2 | icp | [4:0] | 16 | R/W | Pump current in units of Iu. Reloaded with N when n is accepted. |
| 0x3 | pi_i | [1:0] | 1 | R/W | Interpolator current. Reloaded from N when n is accepted. |
| 0x4 | ki01 | [3:0] gear 0, [7:4] gear 1 | 0x7A | R/W | Integral step of gears 0 and 1 |
| 0x5 | ki23 | [3:0] gear 2, [7:4] gear 3 | 0x04 | R/W | Integral step of gears 2 and 3 |
| 0x6 | dwell | [7:0] | 32 | R/W | Least cycles in each of gears 0, 1 and 2 after a cold acquisition (see Codes) |
| 0x7 | band | [4:0] | 16 | R/W | Reads the band output. A write takes effect under band override. |
| 0x8 | dac_lo | [7:0] | 0 | R/W | Reads dac[7:0]. A write takes effect under dac override. |
| 0x9 | dac_hi | [2:0] | 4 | R/W | Reads dac[10:8]. A write takes effect under dac override. |
| 0xA | dcc | [5:0] | 32 | R/W | Reads the dcc output (offset binary). A write takes effect under dcc override. |
| 0xB | dly | [5:0] | 32 | R/W | Reads the dly output. A write takes effect under dly override. |
| 0xC | status | see below | 0 | R, write 1 to clear | Flags |
| 0xD | count | [7:0] | 0 | R | Last div_ck count over 64 reference cycles |
| 0xE | state | [3:0] state, [5:4] gear | | R | Sequencer state and integral gear |
| 0xF | | | 0 | R | Reads 0 |

Reads of band, dac, dcc and dly return the outputs, so they show the calibrated codes when no override is set. The reset values of band and dac are BAND0 and DAC0 when the logic is built for a warm start.

| Status bit | Name | Behaviour |
|---|---|---|
| 0 | lock | Decisions balanced over a 64-cycle window and the count at 64 ± 1. Read only. |
| 1 | lol | Sticky. Set by DAC saturation, the one-sided rule (32 equal decisions, armed once lock is declared), a missed count from the gear-down on, or a stopped reference. Write 1 to clear. |
| 2 | cal_done | Calibration finished. Cleared by a restart. |
| 3 | cal_fail | Sticky. Set by the 4.5 µs time-out, a band search that ends at either end of the bands with the target out of reach, or a duty or delay search that ends at either end of its range. Cleared by writing 1 or by a restart. |
| 4 | bad_write | Sticky. Set when n is written outside 13 to 19. Write 1 to clear. |
| 5 | holdover | The div_ck watchdog reports a stopped reference. Read only. |

A flag raised in the same cycle as its write-1-to-clear stays set.

## Codes

- The integral step of gear g is 2^ki[g] fraction LSBs, and the fraction has 8 bits. The defaults 10, 7, 4 and 0 give 4, 1/2, 1/16 and 1/256 DAC LSB per decision.
- After a cold acquisition, gears 0, 1 and 2 each end at a reversal of the decisions that follows an earlier one, both taken after half the dwell and the second after the whole dwell, and the accumulator is then loaded with the mean of the two reversal levels. A logic built for a warm start steps down after exactly dwell cycles in gears 1 and 2.
- For the first 1024 tracking cycles after a cold gear-down, a run of four or more equal decisions in gear 3 steps by gear 2's step until the run ends. From the 512th of those cycles that step halves every 128 cycles, never below gear 3's.
- dcc is offset binary, as the output phase buffers' balance takes it, with 32 balanced. A higher code widens ck180 and ck90 and narrows ck0 and ck270.
- A higher dly code is taken to add delay, so quad_hi = 1 (θ above 90°) clears the trial bit.
- pi_i follows N as below.

| N | 13, 14 | 15, 16 | 17, 18, 19 |
|---|---|---|---|
| pi_i | 0 | 1 | 2 |

| State | Code |
|---|---|
| bias wait | 0 |
| band search | 1 |
| band pick | 2 |
| acquisition | 3 |
| gear-down | 4 |
| lock detection | 5 |
| duty trim | 6 |
| delay trim | 7 |
| done | 8 |
| holdover | 9 |

## Sequence

After reset the sequencer holds `settle` high for BIAS_CYCLES cycles (48, 192 ns) with the pump off (icp output 0) and the accumulator at 1024.0. The band search then counts div_ck over 64 reference cycles for each band bit from the MSB, keeping a bit while the count is at least 64, and finally counts the band found and the next slower one and keeps the nearer. The pump stays off for all seven counts.

Acquisition runs in gear 0 until the decisions have reversed four times (at most 255 cycles). If the DAC then lies more than 494 codes (5% of fout at a span of 20.7%) from 1024, the band steps once towards the DAC centre, the accumulator returns to 1024.0 and acquisition repeats. Gears 1 and 2 then last `dwell` cycles each, and gear 3 tracks from then on.

Lock detection counts early decisions in 64-cycle windows and declares lock when a window holds 24 to 40 of them and the latest count is 64 ± 1. The one-sided rule (32 equal decisions in a row) is armed after 64 cycles in gear 3.

Lock starts the quadrature calibration (below). The band, dcc and dly codes freeze at done, and the accumulator keeps tracking.

## Quadrature calibration

`cavquad_qcal` holds the delay and duty trims. It runs on the reference clock and can be simulated alone. The delay trim runs one search on dly. The duty trim then runs a 6-bit successive approximation on dcc twice, the second time with `chop` high, and keeps the rounded mean of the two results, so the duty comparator's offset cancels to first order. The duty trim acts at the output phase buffers, whose error follows θ, so it comes second. Each search starts at code 32 and tries one bit a decision from the MSB. Each decision takes four cycles, with `cmp_ck` at fref/2. The comparators are clocked one and three cycles after the code moves, and the decision is taken from the second, one cycle after it, which leaves the detectors' filters (τ about 1 ns) three cycles to settle. A calibration takes 18 decisions, 72 cycles (288 ns).

| Port | Direction | Use |
|---|---|---|
| clk | in | Reference clock |
| rst_n | in | Asynchronous reset, released synchronously to clk |
| start | in | One cycle high starts a calibration and clears done and fail |
| abort | in | Stops a search, parks chop and cmp_ck low, and clears done and fail. The codes keep their values. |
| duty_hi | in | Duty comparator. With chop low, 1 means the rising-edge spacing from ck0 to ck90 is shorter than the one from ck180 to ck270, and the trial bit of dcc is cleared. With chop high the detector's phase pairs are swapped, so 1 means longer and the trial bit is kept. |
| quad_hi | in | Quadrature comparator. 1 means θ is above 90°, and the trial bit of dly is cleared. |
| override_dcc, override_dly | in | Drive dcc or dly from the written value. A calibration started under an override skips that search. |
| dcc_write, dly_write [5:0] | in | Written codes |
| dcc [5:0] | out | Duty code, offset binary, 32 balanced. A higher code lowers the skew (ck0 to ck90 against ck180 to ck270). |
| dly [5:0] | out | Delay code. A higher code is taken to add delay, so to raise θ. |
| chop | out | High during the second duty search |
| cmp_ck | out | Comparator clock at fref/2 during a search, low otherwise |
| delay_search | out | High during the delay search |
| done | out | High from the end of the calibration until the next start or abort. The codes are frozen then. |
| fail | out | Set with done when a duty search (either chop state) or the delay search ended at 0 or 63 |

In cavquad_logic, lock starts the calibration, and a restart or a reference loss during a search aborts it. The sequencer leaves the trim states one cycle after done, and cal_done and a cal_fail from fail are both raised then, so no status read sees cal_done without its failure. The sequencer's 4.5 µs time-out sets cal_fail as well, from outside the calibration.

## Special cases

- An accepted write to n restarts the sequencer from the bias wait and reloads icp and pi_i. A refused write keeps the old N and sets bad_write.
- The watchdog counts div_ck cycles without a reference edge. After 16 it clears the lock output, raises lol, turns the pump off and the sequencer holds its codes. The reference must then run steadily for 64 div_ck cycles before the watchdog releases. After release a calibrated part goes back through gears 1 and 2 to lock detection and done, and a part that had not finished restarts.
- The dac override loads the accumulator with the written value every cycle, so tracking resumes from it when the override is cleared.

## Warm start

The module parameters below set the state left by reset. With WARM = 1 the sequencer starts in acquisition (GEAR0 = 0), gear-down (GEAR0 = 1 or 2) or lock detection (GEAR0 = 3), with the pump on, `settle` low, band = BAND0 and the accumulator at DAC0.0. The first decision is taken on the second rising edge after the reset synchroniser releases.

| Parameter | Default | Loop run |
|---|---|---|
| WARM | 0 | 1 |
| BAND0 | 16 | settled band of the model |
| DAC0 | 1024 | settled code of the model, offset by 8 LSB |
| GEAR0 | 0 | 1 |
| DWELL | 32 | 15 |
| N0 | 16 | 16 |
| BIAS_CYCLES | 48 | 48 |
| TIMEOUT_CYCLES | 1125 | 1125 |

With GEAR0 = 1 and DWELL = 15 decisions 0 to 14 step 1/2 LSB, 15 to 29 step 1/16 LSB and the rest 1/256 LSB.

## Co-simulation wrapper

`cavquad_cosim` packs the ports into one input vector and two output vectors for ngspice's d_cosim with Icarus, whose shim carries at most 32 bits a port. The d_cosim instance lists every output node in one bracket (loop_vec, then aux_vec), and the first node of each vector is its MSB. The wrapper is left out of synthesis by `ifndef SYNTHESIS`.

| Vector | Bits, MSB first |
|---|---|
| in_vec[18:0] | clk, rst_n, div_ck, early, duty_hi, quad_hi, we, addr[3:0], wdata[7:0] |
| loop_vec[30:0] | band[4:0], dac[10:0], icp[4:0], n[4:0], settle, lock, lol, cal_done, cal_fail |
| aux_vec[23:0] | dcc[5:0], dly[5:0], pi_i[1:0], chop, cmp_ck, rdata[7:0] |

d_cosim delays its outputs by 1 ns unless its `delay` parameter is set, so the deck sets it to 5 ps.

## Modules

cavquad_logic is the top and holds the reset synchronisers, the capture of early and the integral path's glue. Each function below is one module under it.

| Module | Function |
|---|---|
| cavquad_sequencer | States, time-out, count requests and the band re-step decision |
| cavquad_band | Binary band search, the final pick and the re-step itself |
| cavquad_integral | Saturating accumulator with its sigma-delta |
| cavquad_lock_monitor | Lock detection, the one-sided rule and the count check |
| cavquad_qcal | Quadrature calibration |
| cavquad_registers | Configuration, status flags and read-back |
| cavquad_count | div_ck count, returned by toggle handshake |
| cavquad_watchdog | Reference-loss watchdog in the div_ck domain |
| cavquad_sync, cavquad_reset_sync | Two-flop synchronisers |
