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
 qgen: ck -[dcc]-[dcdl]- 0, theta, 180, theta+180 -[pi]-[pi]-[phbuf]- ck0 ck90 ck180 ck270 -> serializer
       detectors: [dcd]+[strongarm] -> duty_hi, [qed]+[strongarm] -> quad_hi
 [bias]: resistor-referenced constant-gm mirror with start-up -> every mirror, vcm
```

The proportional path is analog: the PFD and a binary-weighted pump (N units of 10 uA) drive Rp and Cp2 on the
fine-control node, and a gm cell adds that to the ring's supply current. The integral path is digital: a
StrongARM samples the divided clock at the reference edge, and the logic's saturating 11.8 accumulator with a
first-order sigma-delta drives an 11-bit current DAC beside the ring's feed mirror.

## Results

Every figure below comes from the schematic (no analog block is drawn on this kit) and names the run that
made it. The rows are those of `signoff/cavquad.limits.toml`; what is not met yet stands in `signoff/pending`
with its figure and cause.

| Row | Limit | tt / ss / ff | Run |
|---|---|---|---|
| range_low | 3.25 GHz or lower | 3.265 / 3.022 / 3.389 GHz, not met at tt and ff | `benches/vco.py`, worse of -40 and 125 C (set at 125 C) |
| range_high | 4.75 GHz or higher | 6.124 / 5.491 / 6.738 GHz | same runs (set at -40 C) |
| band_overlap | 20% or more | 78.0 / 79.0 / 73.6% | same runs |
| tracking_room | 1% or more | -12.8 / -8.3 / -15.6%, not met | same runs |
| divider_counts (project row) | 0 | 0 / 0 / 0 | `benches/divider.py` |
| lock_typical, lock | 10 ps or less | 0.44 / 7.65 / 2.68 ps | `benches/loop.py`, settling run |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | `benches/logic.py`, RTL in Icarus |
| logic slack and routing | 0 or more, 0 | 0.837 ns setup, 0.037 ns hold, 0 violations | `flow/run.py`, the stock OpenROAD flow's routed logic |

The bench figures were taken by hand with `python3 benches/NAME.py --corner C` on this tree; CI runs the same
benches under `signoff run`. The oscillator figures are measured at both ends of the temperature range at
each corner's process and supply. The other oscillator figures at the 4 GHz band are Kf of 1.64 / 0.65 /
2.85 GHz/V and supply pushing of 1.77 / 4.00 / 1.54 GHz/V (same runs). Bands drift 12 to 21% from -40 to
125 C against a DAC span of 13 to 15%, which is why range_low and tracking_room miss.

## Closed loop

The loop bench (`benches/loop.py`) takes the specification's two-run form. Its first run is built, and each
figure that it prints comes from it or from the block runs that feed it.

- **Preset.** The PLL alone runs free with the pump idle (icp = 0), from an operating point taken with
  `settle` holding the ring and released in the transient, so the feed filter starts at its operating
  point (`feed_offset_mv` below 0.003 mV at release). Three runs pick the band nearest 4 GHz at the DAC's
  centre and measure the DAC's slope, vring and the divider's output waveform at that band.
- **Fit.** The ring's frequency and its net load on vring come from a run with vring pinned by a source,
  with vfine stepped for the gm cell's share, and pass through the free-running preset point, where the
  DAC's current is taken from an operating point. The pump's idle current moves vcm by -1.6 / -10.2 /
  +1.2 mV when the pump is enabled, and the gm cell sees vfine against ground, so the settled code is the
  preset plus that shift times the gm cell's gain over the DAC's step.
- **Settling run.** refbuf, PFD, pump, bang-bang detector, DAC and bias on transistors, the logic in Icarus
  through d_cosim (every output through a kit BUFx2), and a behavioural ring and divider fitted at the
  corner. It starts 8 codes below the settled code in the 1/2 LSB gear with the product's gear steps and a
  dwell of 15 cycles a gear, so the tracking gear acts over the last 10 of its 44 cycles. The first
  reference edge reaches the detectors 22.5 / 34.7 / 15.5 ps ahead of div. The lock figure is the largest
  error at the bang-bang detector's inputs over the last 10 cycles, and the run settles at DAC codes 895.5 /
  1133.5 / 839.6 against 895 / 1133 / 840 expected.
- **Transistor run.** Ten reference cycles of the whole IP and the serializer on transistors, started in
  lock, for lock_count, lock_correction, the spur, power and the model's agreement: not built yet.

The bench takes about 16 to 18 CPU-minutes a corner (`cpu_s` 1056 / 950 / 1037 s), two thirds of it in the
settling run. `doc/plots/lock.png` shows the tt settling run.

## Ports

| Block | Ports |
|---|---|
| pll (`top/pll.sp`) | ref_in, band[4:0], dac[10:0], icp[4:0], n[4:0], settle, ck, div_ck, ref_ck, early, vdd, vss |
| qgen (`top/qgen.sp`) | ck, dcc[5:0], dly[5:0], pi_i[1:0], chop, cmp_ck, ck0, ck90, ck180, ck270, duty_hi, quad_hi, vdd, vss |
| cavquad (`top/cavquad.sp`) | the two above, with a kit BUFx2 on every logic output |
| logic (`rtl/cavquad_logic.sv`) | clk, rst_n, div_ck, early, duty_hi, quad_hi, addr[3:0], wdata[7:0], we, rdata[7:0], band, dac, icp, n, dcc, dly, pi_i, chop, cmp_ck, lock, lol, cal_done, cal_fail, settle |

`settle` is high while reset is applied and during the bias wait. It shorts the ring's bias filter resistor
and holds the ring stopped with one edge stored in it. The register map is in `doc/registers.md`.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and what covers each.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/plots/`: band tuning ranges at each corner's own temperature (`tools/plot_tuning.py`, from the
  oscillator bench's output) and the lock transient of the tt settling run (`tools/plot_lock.py`, from its
  `settling.txt`). Both are generated files, made by those scripts from the runs named above.

The last full run of `.ci/run` here, in a fresh clone with an empty HOME on 8 cores, took 1398 s (23.3
minutes) of wall time and about 119 CPU-minutes in all, and ended SIGNOFF OPEN: everything that failed is in
`signoff/pending`, and both planted faults were caught. Its `cpu_s` figures were 20 to 22 CPU-minutes a
corner for the loop bench, 5 to 6 for the oscillator bench, 4.4 to 5.2 for the divider bench, 22 for the flow
on two cores and 4 seconds for the logic bench. Its lock figures were those in the table above.

## Commands

On a fresh machine, from the repository root:

```
make loop        # sets up the kit cells and runs the loop bench at tt: preset, fit and settling run
make test        # the test command: pytest, then signoff run on signoff/cavquad.toml
```

`make test` is what `.ci/run` calls after installing what it needs. The project needs the `signoff` command,
the machine's sign-off tool, and the ngspice, Icarus, Yosys and OpenROAD installs beside it. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
