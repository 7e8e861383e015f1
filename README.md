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
| lock_typical | 10 ps or less | see `signoff/pending` and the CI log | `benches/loop.py`, schematic |

## Commands

On a fresh machine, from the repository root:

```
make loop        # sets up the kit cells and runs the closed loop on transistors at tt
make test        # the test command: pytest, then signoff run on signoff/cavquad.toml
```

`make test` is what `.ci/run` calls after installing what it needs. The project needs the `signoff` command,
the machine's sign-off tool, and the ngspice, Icarus, Yosys and OpenROAD installs beside it. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
