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

Every figure below comes from the schematic (no block is drawn on this kit) and names the run that made it.
The rows are those of `signoff/cavquad.limits.toml`; what is not met yet is listed in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| range_low | 3.25 GHz or lower | 2.86 / 2.78 / 2.70 GHz (tt / ss / ff) | `signoff sim signoff/cavquad.toml vco`, schematic |
| range_high | 4.75 GHz or higher | 6.43 / 5.78 / 6.70 GHz | same run |
| band_overlap | 20% or more | 79.4 / 82.6 / 73.6% | same run |
| divider_counts (project row) | 0 | 0 at tt, ss, ff | `benches/divider.py` by hand at each corner, schematic |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | `benches/logic.py`, RTL in Icarus |
| logic slack and routing | 0 or more, 0 | 0.838 ns setup, 0.026 ns hold, 0 violations | `flow/run.py`, stock OpenROAD flow |
| lock_typical | 10 ps or less | not met yet: the tt run stopped at 126.8 ns (time step too small), see `signoff/pending` | `benches/loop.py` under `signoff run`, schematic |

The closed-loop run in `benches/loop.py` simulates the whole IP on transistors: the PLL, one quadrature
generator lane at its preset codes and a transistor 4:1 serializer on its own supply as the lane's load,
with the logic running in Icarus through ngspice's d_cosim. It first finds the band and DAC code for 4 GHz on
the oscillator with its real loads, then starts the deck from rest with the logic built for a warm start 8
codes below that code, in the 1/2 LSB gear. The first reference edge arrives 30 ps before the divider's edge,
and the run lasts 40 reference cycles at a 5 ps maximum step. Its lock figure is the largest error at the
bang-bang detector's inputs over the last 10 cycles, with the ring's count checked in each of them.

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
- `doc/plots/`: band tuning ranges (`tools/plot_tuning.py`) and the lock transient (`tools/plot_lock.py`),
  each made from a signoff run's output.

The first full run of `.ci/run` here took 54 minutes on 8 cores (its closed-loop run at tt stopped at 126.8
ns after 37 CPU-minutes in its last deck); the oscillator preset taken from the ring alone missed the whole
deck's frequency by 1% at tt and 7% at ss, because the whole deck starts its bias from rest. Both are open.

## Commands

On a fresh machine, from the repository root:

```
make loop        # sets up the kit cells and runs the closed loop on transistors at tt
make test        # the test command: pytest, then signoff run on signoff/cavquad.toml
```

`make test` is what `.ci/run` calls after installing what it needs. The project needs the `signoff` command,
the machine's sign-off tool, and the ngspice, Icarus, Yosys and OpenROAD installs beside it. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
