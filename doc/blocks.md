# Ondrel blocks

An Ondrel lane carries 16 Gb/s NRZ on one single-ended interposer line, timed by a forwarded 8 GHz
half-rate clock. On the TX die, `ser8` turns 8-bit words at 2 GHz into the bit stream and `tx_drv`
launches it, unterminated, onto a 2 mm line. The same 8 GHz clock (CK8T) passes through a copy of
the serialiser's last stage and a copy of the driver onto a shielded line of its own, and on the RX
die `clk_rx` turns it back into a CMOS clock, CKRX. A phase source, which stands in for the RX
multiphase generator, makes four phases of CKRX and their complements. Each lane's interpolator
(`pi`) mixes them into the sampling clock CKS/CKSB at the code that training finds. Two StrongARM
slicers sample the pad, one on each edge of CKS, and two levels of 1:2 demultiplexers hand eight bits
at 2 GHz to the logic.

Measured figures, each with the run that made it, are in the [datasheet](datasheet.md), and a figure
quoted here is a schematic result (pre-layout transistor netlists) of the bench named beside it. What
went wrong on the way, and so why many sizes are what they are, is told in
[Design failures](failures.md).

## Netlist conventions

Every block is one hand-written subcircuit in `spice/NAME.sp`. The leaf cells are `div2`, `ser2`,
`tx_drv`, `clk_rx`, `rx_vref`, `rx_slicer`, `rx_demux2`, `pi_subset`, `pi_avg`, `pi_c2c`,
`pi_bias`, `ck_mux2`, `ck_gate`, `ck_dff` and `inv`. The hierarchy files `tx_clk`, `ser8`, `rx_lane`, `pi`
and `rx_fck` hold only instances and wire loads, and the benches include them. A file may also hold private subcircuits that only its block uses, such as
a latch or a unit cell. Ports are in the order of the tables below, with the supplies last.

The corner header sets `rscale`, `cscale` and `wire`, the bench sets the mismatch sigma `mm`, and
every netlist is written so that they reach every element:

- Every resistor is `{R*rscale}` and every capacitor `{C*cscale}`. Inductors are plain.
- Every local net carries one wire load, `{0.15f*wire*cscale}` to vss. A subcircuit loads the nets
  it creates, its parent loads its ports, and a deck loads its own top-level nets, so every net of
  the flattened deck carries exactly one.
- Every transistor carries `delvtrand={agauss(0,mm,1)}`. `mm` is zero unless the bench turns
  mismatch on (8 mV a device when it does).
- Every transistor has l = 20 nm, and its width is a number of fins.

Two bench elements are exempt from the wire load. The channel's ladder nodes are the line's own
distributed parasitics, and the phase source's internal nodes are ideal generator nodes.

We use lvt devices for logic and clocks, slvt where gm at little headroom matters (input pairs, pass
devices and transmission gates in the analog paths), and rvt for the interpolator's keep-alive
tails.

A few ngspice facts shape the netlists:

- Device names start with N, because ngspice reads a line that starts with P as another element.
- The OSDI BSIM-CMG model adds no gmin, so nodes between two off switches float and a bistable latch
  has no defined operating point. Decks add `.option rshunt` and set latch states with `.ic`. Where
  the operating point still fails (the whole lane, and ser8 and the PI table at fast), a deck starts
  from the `.ic` states with `uic`.
- ngspice 45 replaces an X-line node named like a `.param`, such as `vdd`, by the parameter's value
  when the node stands beyond the line's 100th node. `pi` has 151 ports, so every deck connects its
  supply to a net of another name (`vddpi` in the interpolator bench, `vdd_pi` in the lane).
- `agauss` is drawn in the order the devices are read, so a mismatch seed describes the devices of
  one deck only. A slicer trim found in one deck does not fit the slicers of another (DR-15).

## Transmitter

### div2

`div2` is a static master-slave divide-by-two. Its state moves only on a rising edge of `ck`, and
`en` low freezes it without a runt pulse, so that idle can stop every divider and restart it in the
state it had.

| port | direction | function |
|---|---|---|
| `ck`, `ckb` | in | clock pair, up to 10.4 GHz at slow |
| `en` | in | 1 divides, 0 freezes q and qb (taken while ck is low) |
| `rst` | in | 1 with `en` low presets q = 0; tied low where no preset is needed |
| `q`, `qb` | out | half-rate outputs, changing just after a rising ck edge |
| `vdd`, `vss` | supply | |

An enable latch, transparent while ck is low, hands `en` to the clock gate as `enl` and `enlb`. The
gate makes the internal clock through matched one-gate paths, gckb = NAND(ck, enl) and
gck = NOR(ckb, enlb), so gck is ck AND enl. Because enl can only change while ck is low, when gck is
already low, the gate never cuts a pulse short. The master latch is transparent while gck is low and
follows the slave (mst = slv). The slave latch is transparent while gck is high and takes mstb, so
slv toggles on every rising ck edge. Frozen, the master stays transparent and the slave holds.

Every latch is static: a transmission gate in, an inverter, and a clocked-inverter keeper that is on
only while the input gate is off. Every device is lvt so that the divider toggles at 10.4 GHz, 30 %
above 8 GHz, at the slow corner. Each output inverter drives a ser2 column and the next divider,
about 5 fF.

The preset is one 2-fin nmos that pulls `slv` low. It acts while `en` holds the internal clock
low, so the master follows the slave to the same state, and its 2 fins overcome the slave's keeper.
The TX die's dividers take it from one reset so that they start in step; every other divider ties
`rst` low.

A bench starts a divider in a known state with `.ic` on its latch nodes while ck is low, the master
following the slave. `sim.div2_ic(instance, state)` writes these lines.

| start state | `slv` | `slvb` | `mst` | `mstb` |
|---|---|---|---|---|
| q = 1 | vdd | 0 | vdd | 0 |
| q = 0 | 0 | vdd | 0 | vdd |

### ser2

`ser2` is a latch-and-mux 2:1 serialiser in static CMOS. It serves at every level of `ser8` and, with
d0 = 1 and d1 = 0, as the source of the forwarded clock, whose delay then matches the data's last
mux.

| port | direction | function |
|---|---|---|
| `d0`, `d1` | in | data, both captured on ck rising |
| `ck`, `ckb` | in | clock pair |
| `q` | out | d0 while ck is low, d1 while ck is high, non-inverting |
| `vdd`, `vss` | supply | |

For a capture edge at t0 and a clock period T, q carries d0 from t0 + T/2 to t0 + T and d1 from
t0 + T to t0 + 3T/2. The latency from the capture edge to the start of d0 is T/2 plus the mux delay.
As a clock, q is high while ck is low, in phase with ckb.

The d0 path is a master-slave flop and then an inverter, so that both mux inputs are buffered and
of one polarity. The inverter sits behind the flop, where it has half a clock period before the mux
selects its output, and not in front of it, where it delayed every capture at level 2 (see ser8).
The d1 path is a master-slave flop and then a latch transparent while ck is low, the half-cycle
latch. The mux is two clocked inverters onto node `mx`, passing d0's flop while ck is
low and the half-cycle latch while ck is high. Each mux input changes one latch stage after the edge
that deselects it, so the mux never passes the next bit early. The clock devices sit next to `mx`,
and two inverters drive the output. The mux's pmos clock devices have 4 fins against 3 on the nmos
side, which brought the output's duty distortion as a clock from 1.73 ps to 0.17 ps at typ
(bench `tx`).

### tx_clk

`tx_clk` holds the TX die's clocks: the serialiser's gated root clock, a free-running twin of the
same chain that clocks the TX logic, the reset synchroniser that starts both chains together, and
the retime that brings the logic's gate enable to the gate on a CK8T edge fixed by design. Both
chains are built of the same cells, so they have the same delays, and one preset keeps them in step
(DR-33).

| port | direction | function |
|---|---|---|
| `ck`, `ckb` | in | CK8T and its complement |
| `rst_n` | in | the TX die's reset, 0 = reset, asynchronous |
| `en` | in | the logic's `tx_ck_en`, 1 = run |
| `half` | in | the logic's `tx_half`, 1 = CK8T/2 |
| `rck`, `rckb` | out | the serialiser's root clock pair, stopped high |
| `fck2` | out | the free 2 GHz clock, the logic's `tx_fck2` |
| `rst_sync_n` | out | the synchronised reset, the logic's `tx_rst_n` |
| `div_en`, `div_rst` | out | enable and preset of ser8's two dividers |
| `vdd` | supply | the gated chain (`tx_root`) |
| `vddf` | supply | everything else: the free chain, the reset synchroniser, the speed select and the retime |
| `vss` | supply | |

The gated chain is a hierarchy file of its own, `spice/tx_root.sp` (`tx_root ck ckb en half rst rck
rckb vdd vss`), and it is the first instance in `tx_clk`. The lane's full-rate and half-speed decks
hold `tx_root` alone at the end of the deck, and the wake deck holds the whole `tx_clk` at the same
place, so the gated chain's devices draw the same mismatch in every deck. The two supplies let the
wake deck show the free chain's current apart from the serialiser's.

**Gated chain.** A `ck_gate` on CK8T's complement stops the root, a `div2` behind it (XH, enabled by
the speed select) gives CK8T/2 for the half-speed mode, and two `ck_mux2` pick the full-rate or the
divided pair. The gate's latch is transparent while CK8T is high and closes on its falling edge,
and its output is CK8T or the complement of the latched enable. A stop therefore leaves the root
high right after a CK8T rising edge. We gate the complement because the odd bits, and with them a
word's last bit (bit 15), leave on the root's rising edges: the root stops right after the edge
that sends bit 15, ser8 holds bit 15 on its output through the pause, and the first edge after the
restart is the falling one that sends bit 0 of the next word. The earlier gate worked on CK8T
itself and stopped the root low after a falling edge, which had already sent bit 0 of the next
word. The gate sits ahead of XH, so a pause removes whole CK8T periods in either mode and every
divider keeps its state.

**Free chain.** A `ck_gate` copy with its enable tied high, XH's twin, the two muxes' twins and a
`div2` pair give the free root, fck4 and fck2. The free root follows the gated one within 1 ps at typ.
`tx_ck2` comes 7.5 to 14.3 ps after `fck2` (table below), because ser8's level-1 and level-2
flops load the gated dividers and the free ones drive only the logic's clock pin and one flop.

**Reset.** Three `ck_dff` on CK8T falling edges make the synchroniser, and the die's reset clears
all three at once through an `inv`. The first takes `rst_n`, the second releases the logic's reset
and, from its complement, ends the preset of all six dividers (ser8's two, the free pair, XH and its
twin) and the clear of every other flop here. One CK8T period later the third enables the four
full-rate dividers, 14 to 24 ps after its edge, so both chains leave the preset on the next CK8T
rising edge whatever state each divider started in. XH and its twin are enabled by the speed
select, which the preset clears, so they leave their preset together when the select rises. The
logic sees its reset released 221 ps or more before the first `tx_fck2` edge, because its clocks
start only with the dividers.

**Speed select.** Two `ck_dff` on CK8T falling edges take `tx_half`, which arrives from the logic at
no fixed time against CK8T, so the second flop never sees a value in motion. The select then moves
XH, its twin and the five muxes while CK8T is low, when both inputs of every mux are low, so the
switch cuts no pulse and both chains see the same edges.

**Gate enable.** The logic's stop flop launches `tx_ck_en` on the `tx_fck2` edge halfway through a
free word, up to 99 ps later at slow. An `inv` turns it into a stop, so that every retime flop
clears to "run". Five `ck_dff` then carry it to the gate:

| flop | clock | takes the stop | why this clock |
|---|---|---|---|
| P | fck4 rising | two root periods after the launch | a window of two root periods covers the logic's delay |
| R1, R2 | free root rising | one root period each, R2 on the next word start | P's output lands 27 to 51 ps after a root edge |
| B0 | CK8T rising | one CK8T period later (half speed only) | see below |
| B | CK8T rising | one CK8T period later | its output lands 11 to 20 ps after CK8T rising |
| gate's latch | CK8T falling | half a CK8T period later | the gate itself |

A `ck_mux2`, set by the speed select, feeds B from R2 at full rate and from B0 at half speed. At
full rate the latch closes 9.5 CK8T periods after the launching edge's root edge. That is the CK8T
falling edge right after the rising edge that sends bit 15 (one root period after a word start).
At half speed a root period is two CK8T periods, and bit 15 leaves on the CK8T rising edge two
periods after a word start, so the CK8T part needs one more flop: the latch closes 18.5 CK8T
periods after the launch. The restart goes the same way, a whole number of words later.

We need this many flops because the latch closes on CK8T falling, 62.5 ps after each rising edge,
and every free-chain edge lands a fixed delay after a CK8T rising edge: the root 15 to 25 ps at
full rate and 30 to 53 ps at half speed, fck4 34 to 60 ps at full rate and up to 90 ps at half speed,
each flop 15 to 29 ps later again. One flop on fck4 straight into the latch (the first plan) would
change the enable 49 to 89 ps after CK8T rising, across the latch's edge, so the CK8T edge of a stop
would change with the corner. Only a flop on CK8T itself is early enough for the latch. That flop
can take a root flop's output (about 30 to 80 ps after its CK8T edge) but not an fck4 flop's at
half speed (about 120 ps at slow), and the root flops cannot take the logic's output, which arrives
38 to 173 ps after a root edge, more than a root period, so P takes it first.

A reset during a pause clears the retime, which opens the gate while every divider of both chains
is held at its preset. No divider moves before the common release, and both chains start together
on the edge that begins the free word grid.

Bench `tx_clk` (`python3 bench/tx_clk.py --events`, at fe451de, schematic, 16.6 core-minutes)
starts both chains from unequal `.ic` states (gated XH, div4, div2 at 1, 1, 0 and the free ones at
0, 0, 1 at full rate; 0, 1, 1 against 1, 0, 0 at half speed) with every flop at 0 V, releases the
die's reset, and runs two stops at full rate (the second ended by a die reset inside the pause) and
one at half speed. The logic's launch is 100 ps after `tx_fck2` for each stop and 12 ps for each
restart, the earliest the bench's stand-in gives. A window is the time from the data's 50 %
crossing to the capturing edge (setup) and from the edge before it (hold). The need comes from the
bench's sweep deck, worse direction.

| figure, ps | typ full | typ half | slow full | slow half | fast full | fast half |
|---|---|---|---|---|---|---|
| `tx_ck2` after `fck2`, worst | 9.5 | 9.9 | 12.7 | 14.3 | 7.6 | 7.9 |
| root's shortest high / low pulse | 61.6 / 62.5 | 61.6 / 62.5 | 61.5 / 62.3 | 61.5 / 62.6 | 61.7 / 62.5 | 61.6 / 62.5 |
| stop: root periods after a word start | 1 | 1 | 1 | 1 | 1 | 1 |
| stop: bits high on q into the pause (14 and 15) | 2 | 2 | 2 | 2 | 2 | 2 |
| restart: pause in words; bits low after it (0 to 6) | 2; 7 | 1; 7 | 2; 7 | 1; 7 | 2; 7 | 1; 7 |
| P setup / hold (hold at a 0 ps launch) | 116 / 33 | 366 / 33 | 102 / 47 | 351 / 47 | 126 / 24 | 375 / 24 |
| R1 setup / hold | 89 / 34 | 215 / 32 | 74 / 48 | 202 / 46 | 98 / 25 | 224 / 24 |
| R2 setup / hold | 110 / 14 | 239 / 8.8 | 104 / 19 | 234 / 14 | 114 / 10 | 242 / 6.1 |
| B0 setup / hold | | 71 / 51 | | 52 / 71 | | 84 / 38 |
| B setup / hold | 78 / 46 | 96 / 27 | 60 / 63 | 86 / 37 | 90 / 35 | 103 / 21 |
| gate's latch setup / hold | 48 / 77 | 48 / 77 | 43 / 82 | 43 / 82 | 51 / 74 | 51 / 74 |
| dividers' release setup / hold at the root | 63 / 61 | 63 / 61 | 63 / 60 | 63 / 60 | 63 / 61 | 63 / 61 |
| logic's reset ahead of the first `tx_fck2` edge | 231 | 231 | 246 | 245 | 222 | 221 |

| what the element needs, ps (setup / hold) | typ | slow | fast |
|---|---|---|---|
| `ck_dff` | 20 / -16 | 26 / -20 | 16 / -12 |
| gate's latch | 12 / -10 | 18 / -12 | 10 / -8 |
| `div2`'s enable | 12 / -10 | 18 / -14 | 10 / -8 |

The smallest slacks, window less need, are 24.7 ps for the latch's setup at slow, 25.6 ps for B0's
setup at slow, 18.1 ps for R2's hold at fast and half speed, and 45.3 ps for the release's setup at
slow. A `ck_dff` takes its data about 19 ps ahead of its clock's 50 % point at typ (the input
inverter and the master's write), which is why its hold need is negative. R2's hold is the
shift-register case on one clock, R1's output against the next edge of the same root.

The block measurements for the model read the gate's and the free chain's delays, a retime flop's
clock-to-q and the dividers' release from their own `tx_clock` deck (see
[Block measurements for the model](measurements.md)). At typ (fe451de, run by hand): `rck` follows
CK8T by 19.62 ps at full rate (`gate_delay_ps`) and 18.55 ps later at half speed
(`half_tx_delay_ps`), the free root by 18.85 ps (`tx_free_root_ps`), `fck2` the free root by 52.25
ps (`tx_fck2_after_root_ps`), the retime's last flop its CK8T edge by 14.41 ps
(`tx_retime_ckq_ps`), and the dividers' enable its CK8T falling edge by 19.92 ps
(`tx_rst_release_ps`).

### ck_gate

`ck_gate` is div2's own clock gate as a cell. A latch transparent while ck is low takes `en`, and
gck = NOR(ckb, enlb) and gckb = NAND(ck, enl) come out of one gate each. Since enl moves only
while ck is low, when gck is already low and gckb high, a stop or a restart never cuts a pulse. The
gate devices are a size up on div2's because they drive a divider and two muxes.

| port | direction | function |
|---|---|---|
| `ck`, `ckb` | in | the clock and its complement |
| `en` | in | 1 = pass, 0 = gck low and gckb high |
| `gck`, `gckb` | out | the gated pair |
| `vdd`, `vss` | supply | |

`tx_clk` wires both its gates to CK8T's complement (`ck` to CK8T's complement, `ckb` to CK8T), so
`gckb` is the gated CK8T, which stops high, and the latch closes on CK8T's falling edge.

### ck_dff

`ck_dff` is a static master-slave D flip-flop on the rising edge of `ck`, with a clear. It is built
like `div2`'s latches, with an input inverter ahead of the master. `tx_clk` uses ten of them for the
reset synchroniser, the speed select and the gate enable's retime. A flop on CK8T's falling edge
takes CK8T's complement as `ck`.

| port | direction | function |
|---|---|---|
| `d` | in | data |
| `ck`, `ckb` | in | clock pair, capturing on `ck` rising |
| `rst` | in | 1 clears q while `ck` is low; while `ck` is high it fights the slave |
| `q`, `qb` | out | the stored bit (2 fins) and its complement (1 fin, a local load) |
| `vdd`, `vss` | supply | |

Clock-to-q is 20, 29 and 15 ps into 1 fF at typ, slow and fast. What it needs (bench `tx_clk`'s
sweep deck) is in the `tx_clk` section. Every clear in `tx_clk` is asserted either while its flop's
clock is held low by the preset (the flop on fck4), or on a flop whose input the flops ahead of it
bring to the cleared value, so during a reset a fight lasts a few clock phases at most and ends at
the cleared value.

### inv

`inv` is a minimum static inverter for control levels. `tx_clk` uses one to make the die's reset
active high for the synchroniser's clears and one to turn the logic's gate enable into a stop.

| port | direction | function |
|---|---|---|
| `a` | in | level |
| `y` | out | its complement |
| `vdd`, `vss` | supply | |

### ck_mux2

`ck_mux2` is a static clock mux: two transmission gates into one node and two inverters of one
P:N ratio, so that their skews cancel. `y` follows `a` while `s` is low and `b` while it is high.
The select is static and changes only while the clock is stopped, so the mux needs no
glitch-free switching. Both paths are built alike and see the same delay (about 20 ps at typ into
the lane's clock load, from `cks_after_ckp_ps`).

| port | direction | function |
|---|---|---|
| `a`, `b` | in | the full-rate and the half-speed clock |
| `s` | in | select, 1 = `b` |
| `y` | out | the selected clock |
| `vdd`, `vss` | supply | |

### ser8

`ser8` is the 8:1 tree of seven `ser2` and two `div2`.

| port | direction | function |
|---|---|---|
| `d0` ... `d7` | in | the word, captured on ck2 rising, changed by the logic on ck2 falling |
| `ck`, `ckb` | in | the 8 GHz clock pair (CK8T) |
| `en` | in | enable of both dividers |
| `q` | out | 16 Gb/s stream, d0 first and d7 last |
| `ck2`, `ck2b` | out | the 2 GHz word clock |
| `vdd`, `vss` | supply | |

`xdiv4` divides ck to ck4 and `xdiv2` divides ck4 to ck2, each toggling on the rising edge of its
input clock. Four ser2 at 2 GHz capture the word on ck2 rising, and their outputs change on both ck2
edges, just after ck4 rises. Two ser2 at 4 GHz, clocked by ck4b, capture those on ck4 falling, half a
4 GHz period after launch, and their outputs change just after ck rises. The last ser2 captures on ck
rising and sends one bit while ck is low and the next while it is high.

The last level captures one whole 8 GHz period after the ck edge that launched its inputs, not half a
period. From ck through `xdiv4` and the level-2 mux takes 45 ps at typ and 61 ps at slow (bench
`tx`), too close to 62.5 ps. Its hold margin is that same delay, 27 ps at fast.

Level 2 has the tightest capture. Its inputs change one xdiv2 delay and one level-1 mux delay after
ck4 rises, and its flops capture when ck4 falls. A master closes on the earlier of ck4b rising and
ck4 falling, and ck4b leads by about 12 ps at slow because xdiv4's qb comes one inverter ahead of q.
Bench `tx` with `--l2-window` compares the time a0 gives a level-2 flop with the time the flop
needs (the need lies within the sweep's 4 ps step above the largest setup that failed).

| figure, ps (`python3 bench/tx.py --l2-window`, a95688b) | typ | slow | fast | slow, wire = 2 |
|---|---|---|---|---|
| a0 falling, settled before ck4 falls (`l2_setup_fall_ps`) | 78.1 | 58.5 | 90.2 | 44.4 |
| a0 rising (`l2_setup_rise_ps`) | 78.7 | 62.4 | 89.5 | 49.4 |
| need of a falling input (`l2_need_fall_ps`) | 9.8 | 10.2 | 8.0 | 17.1 |
| need of a rising input (`l2_need_rise_ps`) | 14.4 | 19.1 | 12.4 | 25.6 |
| spare, falling / rising | 68.3 / 64.4 | 48.3 / 43.3 | 82.2 / 77.1 | 27.3 / 23.8 |

With the input inverter in front of the d0 path's flop (the ser2 of 584ee48 in the same window
deck) a falling input needed 34.2 ps at slow and 48.7 ps at slow with wire = 2, where ser8 gave
it 45 ps, and d4 and d5 were lost (see Design failures).

The tree interleaves the word bit-reversed, so the first level pairs (d0, d4), (d2, d6), (d1, d5) and
(d3, d7). The even bits d0, d2, d4 and d6 leave while ck is low, launched at ck falling, and the odd
bits while it is high.

### tx_drv

`tx_drv` is an unterminated voltage-mode driver: a pre-driver and four equal inverter segments on one
pad.

| port | direction | function |
|---|---|---|
| `a` | in | data from ser8 |
| `en0` ... `en3` | in | segment enables, 1 = on |
| `park` | in | 1 drives the pad low through every enabled segment, whatever `a` is (idle) |
| `pad` | out | the line's transmit end, non-inverting |
| `vdd`, `vss` | supply | |

The input NAND of `a` with the park enable keeps ser8's load at 9 fins, and two inverters (17 and
55 fins) drive `apn` into the segments. Each segment forms px = NOR(apn, NOT en) and
nx = NAND(apn, en) and drives its output gates `pg` and `ng` through plain inverters at a fan-out of
about 4, so an enabled segment puts the data on the pad and a disabled one holds both output devices
off. An enabled gate is held by one on device of 14 to 18 fins. The earlier driver drove `pg` and
`ng` straight from a NAND and a NOR, and the pad's swing coupled back through Cgd into those weakly
held nodes, so the launch depended on the pad's history (10 ps of data-dependent timing on the
segment gates at slow, against 0.8 ps before them).

The output devices (130 pmos and 106 nmos fins a segment) are sized on the launch as well as on the
half-swing resistance. Every edge starts from a rail into the line's 40 ohm, far from the half-swing
point, so a driver rated at 55 ohm at half swing launched like 89 ohm at slow and the far end waited
for the line's round trips. We quote two resistances. The launch resistance is VDD over the current
into a 40 ohm load from a rail; the output resistance is the chord (VDD/2)/I with the pad held at
VDD/2, averaged over pull-up and pull-down, which is what the returning far-end reflection sees.

The strength code `drv_en` (CTRL bits 7:4, reset 4'hF, one bit a segment) reaches the enables
through the sideband and tx_ctrl. It is fixed by corner so that the launch stays between 25 and
32 ohm: four segments at slow, three at typ and two at fast. This is tighter and lower than the
architecture's first 35 to 60 ohm, because the pad eye at slow needs the launch current. The table is
`DRIVER_STRENGTH` in `bench/sim.py`, and the lane, measurement, tx and model benches all read it
there. The model bench writes the code into CTRL, the measured parameters carry it as
`drv_strength`, and the channel model refuses an edge at any other strength. The forwarded clock's
driver copy runs at the same code, so CKRX's delay tracks the data driver. Calibrating the code
against a reference resistor is later work.

| figure (bench `tx`, e8bf34e) | slow | typ | fast |
|---|---|---|---|
| strength code, segments on | F, 4 | 7, 3 | 3, 2 |
| launch resistance up / down | 31.7 / 26.6 ohm | 26.5 / 24.8 ohm | 27.3 / 28.5 ohm |
| output resistance at the code | 32.1 ohm | 29.5 ohm | 31.0 ohm |
| duty distortion at the far end | 5.89 ps | 1.94 ps | 0.03 ps |

The far-end duty distortion at slow (5.89 ps, 3.75 ps with the earlier driver) comes from a pull-up
weaker than the pull-down at that corner. A pmos near 150 fins would balance it but was not tried in
the lane; the lane's eye at slow (0.748 UI) already carries it.

## The channel (bench element)

`bench/channel.sp` models the interposer and is not a product block. It holds four lines side by
side on the redistribution layer: the data victim between its two data neighbours (the aggressors),
and the forwarded clock on its own shielded line. `line4_sec` is one 0.1 mm section, `line4` the bare
2 mm of 20 sections, and `channel` adds 150 fF of pad and ESD capacitance at each end of each line.

| port | function |
|---|---|
| `tv`, `rv` | victim, transmit and receive ends |
| `ta1`, `ra1`, `ta2`, `ra2` | neighbours 1 and 2 |
| `tc`, `rc` | forwarded clock |
| `vss` | ground |

The per-mm values come from a copper strip 2.1 um wide and 0.8 um thick, about 2 um of oxide and
polyimide (er about 3.5) above a ground plane, and 2 um of space to the next line.

| element | per mm | reason |
|---|---|---|
| Rdc | 9.945 ohm | 1.7e-8 ohm m over the section is 10.1 ohm/mm, and 9.945 sets the bare loss to 2.5 dB at 8 GHz with 50-ohm ports |
| skin effect | four parallel R-L branches in series with Rdc, corners 3.02, 12.1, 48.3 and 193 GHz | fits R(f) = Rdc sqrt(1 + f/fs), fs about 5 GHz, within 2 % from 0.1 to 200 GHz |
| Lext | 200 pH | strip over a plane 2 um below |
| Cg | 145.2 fF | a total of 180 fF/mm with quiet neighbours is Cg plus two Cm |
| Cm | 17.42 fF to each neighbour | 12 % of Cg |
| k | 0.10 between the victim's and each neighbour's external inductors | inductive coupling |
| dielectric loss | 4.5 fF (part of Cg) in series with 2.21 kohm, corner 16 GHz | loss tangent about 0.01, oxide with the substrate under it |

Each skin branch is its inductance below its corner and its resistance above it, so R rises and the
internal inductance falls with frequency as a skin-effect impedance must. The neighbours see the
victim on one side and a quiet line (Cm to ground) on the other, and the clock line sees its two
grounded shield wires, so all four lines have the same capacitance and delay. From the per-mm values
the line has Z0 = 48 - j17 ohm and 8.4 ps/mm of phase delay at 8 GHz. A section's delay is about
0.8 ps, so the ladder's own cut-off, near 400 GHz, lies far above the pulse's spectrum.

## Forwarded-clock receiver (clk_rx)

`clk_rx` turns the attenuated clock at the clock line's receive pad into CKRX. It takes its
threshold from the clock itself, so a drift of the lane's reference cannot move the odd sample
against the even one (DR-21).

| port | direction | function |
|---|---|---|
| `in` | in | the clock line's receive pad |
| `en` | in | 1 = run, 0 = out held low and no current drawn |
| `out` | out | CMOS clock, rising when in rises through its own mid-level |
| `vdd`, `vss` | supply | |

The input gate feeds a 0.7 fF capacitor into node x, which drives a slvt inverter (7:4 fins). A
200 kohm resistor from d, three inversions on (c = NOT b, d = NAND(c, en)), sets x's DC level.
Because the resistor carries no DC current, the loop holds x's mean where d's mean equals it, so x
rests at the trip point of the chain itself and the chain's offsets reach the output divided by the
loop gain. The coupling blocks the clock's common level: a 20 mV step of that level moves the edges
by about 0.01 ps once the loop has settled (about 0.3 ns). We chose slvt for the pair because its
duty error stays within about 1 ps over the corners, where an lvt pair spread by 2 ps.

With en = 0 an rvt pmos ties x to vdd and an 8-fin header opens the inverter's p side. The n device
then holds b low, d and out are forced by the NAND, and only leakage flows (0.04 uA at typ). After
en rises, x walks down to its trip point through the resistor and the duty has settled within 0.8 ns.
clk_rx stays on through idle, so only bring-up sees this.

The input load is matched to a data lane, so that the clock and the data see the same pad load and
the same delay through the input gate (DR-29). The data pad drives two slicer inputs, each a series
transmission gate (28 + 28 slvt fins) into a node that holds the 16-fin input device and the
calibration tie, a 28 + 28-fin slvt pair to ref that is off in use. `clk_rx` puts the same two gates
on its input, and each gate's node carries a copy of the tie. A copy's far end sits on the opposite
rail (the n half on vdd, the p half on vss), so that like the tie, whose ends both rest near VDD/2,
it is off by VDD/2 and leaks little. Gate 1 feeds a copy of the slicer's node (`clk_rx_gload`), and
gate 2 feeds the coupling capacitor. At 8 GHz the loop holds x as a virtual ground, so gate 2's load
is the capacitor itself, sized like the slicer's pair node.

Bench `clk_rx` at ac09fe5 measures the input capacitance 5.0 % above two slicers at typ, 10.5 % at
slow and 0.9 % at fast (the slicer of 1af7bee). The two tie copies add 1.26 fF at typ, and the two
slicers' ties 1.04 fF (the copies' far ends sit on the rails, the ties' on ref). The rest comes from
the capacitor and the node copy: with no tie on either side the same input-load deck reads clk_rx
2.9 % above the slicers at typ, 8.3 % at slow and 1.1 % below at fast. The spread comes from the
capacitor following the capacitance corner while the slicer's device capacitances move the other
way, and the match must be measured again whenever the slicer's input changes. The coupling
capacitor and the resistor are ideal and carry no mismatch; neither sets the DC balance.

## Receiver

### rx_vref

| port | direction | function |
|---|---|---|
| `vref` | out | VDD/2 for the slicers |
| `vdd`, `vss` | supply | |

Two equal 5 kohm resistors give VDD/2 at every corner and draw 70 uA at 0.7 V (about 0.003 pJ/bit at
16 Gb/s). A 1 pF capacitor absorbs the slicers' kickback, about 0.5 fC each, which moves vref by
under 2 mV (1.85 mV peak to peak at fast, `bench/rx.py slicer`). The Thevenin resistance is
2.5 kohm and the time constant 2.5 ns, so a deck that starts from `uic` sets vref by `.ic`, or the
reference is still settling through a 13 ns lane run.

### rx_slicer

| port | direction | function |
|---|---|---|
| `in` | in | the data pad |
| `ref` | in | the reference |
| `ck` | in | sampling clock, decides on its rising edge |
| `cal` | in | 1 = calibration, input gate open and the pair's gate tied to ref |
| `t0` ... `t6` | in | offset trim, t6 the sign and t5..t0 the binary magnitude |
| `q`, `qb` | out | SR latch outputs, q = 1 when in is above ref after trim |
| `vdd`, `vss` | supply | |

The slicer is a StrongARM comparator with a NAND SR latch. While ck is low the StrongARM's nodes are
precharged (xa and xb by 3 fins, the pair's drains dp and dn by 5 fins, which restore them fully in
reset at slow) and the SR latch holds the last decision. ck rising turns on the 24-fin tail and
starts the next decision. `in` reaches the 16-fin input pair through a series transmission gate of
at most 300 ohm, matched by a dummy gate from `ref` to the other input. With cal = 1 the series gate
opens and the pair's gate, not the pad, is tied to ref, so calibration never pulls the reference
toward a parked line (DR-8). The tie is a 28-fin gate like the input gate, and in calibration the
dummy opens too while a matched tie holds the other input, so each input sees one 28-fin gate to its
source in either mode. The evaluation's kickback then moves both inputs as it does in use, and
calibration trims the offset that use has. With a 2-fin tie against the always-on dummy, kickback
moved only the tied input and calibration trimmed about 41 mV that use does not have.

Two inverters on each side carry xa and xb to the latch. The first is skewed to switch early as its
node falls, and the second drives the NAND input. They keep the latch's state-dependent load off the
integrating nodes, which set the aperture. An input above ref pulls xa down first, so za falls and
sets q.

The offset trim has a current of its own, which the code steers between one side of the StrongARM
and a dump. The trim sink `Ntt` (18 fins, on ck like the tail) pulls node ts. Magnitude bit k has
three units of 2^k slvt fins with their gates on ref: one on dp (the in side), one on dn (the ref
side) and a dump unit on vdd. The units of bits 2 to 5 are built of 4-fin cells (one, two, four and
eight cells) on the unit's nodes. Our mismatch model gives every device 8 mV whatever its size, so a
single 32-fin unit would carry 32 times the current error of bit 0, and under mismatch the carry
from code 31 to 32 stepped by up to 6 mV. With cells the errors add like the square root of their
number, as in a unit-element array. A set bit switches its in-side and ref-side units to the sign rails ra
and rb, and a clear bit switches its dump unit to ts. Only one rail reaches ts, ra while t6 = 1 and
rb while t6 = 0. So every code keeps exactly 63 unit fins on the sink, and the total trim current is
the same at every code. Extra current on the in side acts as a higher input, so t6 = 1 moves the
trip point (the input less ref at which q flips) negative and t6 = 0 moves it positive. Magnitude 0
puts every unit in the dump and loads neither side. The units are slvt like the pair, so the step
tracks gm over the corners.

A few details hold the trim steady from one decision to the next:

- Every unit that is not in use has its source switched to the park rail `pk`, which a 6-fin pmos
  precharges to vdd in every reset. With its gate at ref and its source near vdd, such a unit is
  deep off and gathers no charge. The unused sign rail is parked the same way.
- The keeper (`Nkpe`, enabled by the inverted clock, and `Nkp`, its gate on ref) lifts ts to the
  units' threshold early in reset, so the units stop drawing on dp and dn while those precharge.
- The sign rails are 128 fins each, because their drop at full scale would weaken the small bits
  most. Two inverters in series give t6b and t6p, so both rails see the same driver.
- Every switched source node carries the same 0.15 fF of wire, which slows a small bit more than a
  large one as the sources follow ts down when ck rises. With switches as large as their units the
  lower bits added up to about 6 % short of the next bit, and at slow the carries from 15, 31 and 47
  stepped by up to 3.9 mV. The switches of bits 0 to 3 are therefore larger than their units (3, 3,
  5 and 9 fins for units of 1, 2, 4 and 8). Going larger still evens the slow carries but
  overshoots at fast, where every node is quick, so the sizes sit in between.
- Near full scale the trip point runs away once in and ref are about 100 mV apart, because the
  pair's differential current saturates. This happens first at slow and on the in side, where a
  lower in also lowers the tail current. Two dumps keep the trim short of it. A fixed 32-fin lvt
  dump (`Nfd`) always shares the sink, and because it is lvt it takes a larger share at slow than
  at fast, which shortens the slow range most. A 36-fin dump (`Nbu`, switched on the ts side by
  `Nbs`) joins the sink only while t6 = 1, so the two ranges come out within 9 % of each other.

Why the trim is built this way, and what the earlier ones did, is told under Receiver in
[Design failures](failures.md).

Bench `rx` (`python3 bench/rx.py slicer`) measures the slicer from an ideal 8 GHz clock with 10 ps
(10-90 %) edges, each output loaded by a retime latch's input as in `rx_lane`:

- Trim. All 127 codes are found by a successive approximation, each code one slicer, split over two
  decks run side by side. A positive code sets t6. After decision n the slicer's input moves down
  after a 1 and up after a 0 by 150 mV x 0.6^n, for 18 decisions. A ratio above 0.5 lets a later
  step make good an early wrong one. The trip is the middle of the bracket between the highest input
  that gave a 0 and the lowest that gave a 1. A 0 above a 1 gives a negative width, a decision that
  the input does not explain, and the largest width counts as the trim's resolution.
- Memory. The same search at codes -63, 0 and +63, with every trial preceded by a decision 10 mV
  above it (a 1) or 10 mV below it (a 0). The difference of the two trips is how far the last
  decision moves the next one.
- Kickback. Two pads, each driven through 50 ohm with 150 fF of pad capacitance and each with an
  even slicer on CKS, an odd one on CKSB and an `rx_vref` of its own. One pad sits 5 mV above VDD/2
  and the other 150 mV. The figure is the largest peak-to-peak ripple within one clock period over
  the last eight periods, on the pads and on the references.
- Clock load. The capacitance of the ck pin at 8 GHz, small signal, with ck held low and held high.
- Clock to SR output for inputs of 5 to 350 mV, the sampling delay and the 10-90 % aperture (a step
  moved across the clock edge in 0.25 ps steps), and the input gate's resistance at DC.

Schematic results without mismatch, from runs by hand of `RX_JOBS=1 python3 bench/rx.py slicer`
at each corner on the trim of 7eb7f48 (the calibration-mode gates of the next section came later
and leave these figures to the bench rerun listed in the datasheet):

| figure | typ | slow | fast |
|---|---|---|---|
| clock to SR output at 5, 20 and 350 mV | 33.3, 29.8, 28.4 ps | 46.1, 41.1, 38.5 ps | 24.6, 22.1, 21.2 ps |
| sampling delay, aperture (10-90 %), 10 ps clock edges | 3.9, 5.5 ps | 4.9, 7.0 ps | 2.9, 4.5 ps |
| the same with 20 ps clock edges | 3.6, 6.5 ps | 4.6, 8.0 ps | 2.4, 5.0 ps |
| input gate on-resistance | 194 ohm | 284 ohm | 132 ohm |
| kickback at the pad, on vref (peak to peak) | 1.27, 1.04 mV | 0.97, 0.54 mV | 1.70, 1.84 mV |
| clock pin load, ck low and high | 2.42, 3.40 fF | 2.11, 2.87 fF | 2.87, 4.19 fF |
| trip point at code 0 | -0.03 mV | -0.04 mV | -0.03 mV |
| trim step: mean over the 126 steps, smallest, largest | 1.21, 0.94, 1.70 mV | 1.51, 1.16, 2.44 mV | 1.02, 0.73, 1.36 mV |
| trip point at code -63 and +63, from code 0 | +74.4, -78.0 mV | +91.4, -99.2 mV | +64.4, -63.6 mV |
| non-monotonic steps | 0 | 0 | 0 |
| resolution (largest bracket width) | 0.48 mV | 0.18 mV | 0.56 mV |
| memory, largest over codes -63, 0, +63 | 0.25 mV | 0.48 mV | 0.19 mV |

The trim is monotonic over all 127 codes at every corner, with the mean step inside 1.0 to 2.0 mV and
the ranges beyond 63 steps on both signs (DR-11). The largest steps sit at the in side's top codes
(+59 to +62). The fast mean step, 1.02 mV, has little room above 1.0 mV. The sampling aperture at
slow, 7.0 ps with this bench's 10 ps clock edges and 8.0 ps with 20 ps edges, lies above the 6 ps
that the timing budget gives the aperture and the setup and hold window together. It is set mostly
by the 63 unit drains on each of dp and dn: without them it would be 4.5 ps. A 36-fin tail (6.5 ps),
a 32-fin slvt tail (6.75 ps) and a halved bank (6.0 ps, but bit 0 weighed 0.3 of bit 1) did not
close it.

### rx_demux2

| port | direction | function |
|---|---|---|
| `d` | in | serial data |
| `ck`, `ckb` | in | clock pair |
| `q0`, `q1` | out | the earlier and the later bit, both changing just after ck rising |
| `vdd`, `vss` | supply | |

Five static latches make the 1:2 demultiplexer. q1 takes d as sampled at ck rising (a low latch then
a high latch, a flip-flop). q0 takes d as sampled at the ck falling edge before, held through a low
latch and released at ck rising (latches high, low, high). Both outputs change one latch delay after
ck rises and hold until the next rising edge, and q0 carries the bit half a ck period earlier than
q1. The latch, `rx_demux2_lat`, is non-inverting and transparent while its ck is high. It is a
clocked input inverter, an output inverter, and a minimum clocked-inverter keeper that is on while ck
is low. `rx_lane` uses the same latch to retime the even slicer.

### rx_lane

| port | direction | function |
|---|---|---|
| `in`, `ref` | in | the data pad and the reference |
| `cks`, `cksb` | in | the interpolator's sampling clock |
| `en` | in | enable of both dividers |
| `cal` | in | calibration of both slicers |
| `te0` ... `te6`, `to0` ... `to6` | in | trims of the even and the odd slicer |
| `q0` ... `q7` | out | eight bits, stable at ck2 falling |
| `ck2`, `ck2b` | out | the 2 GHz clock of the demultiplexers and the logic |
| `vdd`, `vss` | supply | |

Every handoff in the receiver launches on one clock edge and captures on the opposite one (DR-1):

- The even slicer decides on CKS rising. Its SR output is retimed by a latch transparent while CKSB
  is high, so it changes at CKS falling.
- The odd slicer decides on CKSB rising.
- `xdiv4` toggles ck4 on CKS rising, and `xdiv2` toggles ck2 on ck4 rising.
- The first demultiplexer level retimes on ck4 falling, opposite the edge that toggles `xdiv2`, and
  the second level on ck2 rising.
- q0 ... q7 are stable at ck2 falling, where the logic captures them.

So both slicers' data change about half a period after the dividers toggle. With the divider start
states of bench `rx`, q0 ... q7 hold eight consecutive bits in time order, q0 the earliest. q0, q2,
q4 and q6 always come from the even slicer and q1, q3, q5 and q7 from the odd one, and other start
states rotate the word by an even number of bits.

## Interpolator

### pi

`pi` holds the two subsets, the averaging stage, the CML-to-CMOS converter and the bias mirror.

| port | direction | function |
|---|---|---|
| `p0`, `p45`, `p90`, `p135` | in | CMOS 8 GHz phases |
| `n0`, `n45`, `n90`, `n135` | in | their complements, 180 degrees later |
| `ta0` ... `ta63`, `sea`, `soa` | in | subset A lines for code c |
| `tb0` ... `tb63`, `seb`, `sob` | in | subset B lines for code (c - 32) mod 256 |
| `iref` | in | bias current, about 27 uA |
| `en` | in | 1 = run, 0 = CKS stopped low (idle), from `rx_fck`'s retime flop |
| `hen` | in | enable of the post-PI divider, low at full rate |
| `half` | in | 0 = CKS at 8 GHz, 1 = the post-PI divider's 4 GHz pair |
| `cks`, `cksb` | out | the slicers' clock, cks rising about 360 c/256 degrees after p0 plus a fixed delay |
| `ckt`, `ckbt` | out | pi_c2c's ungated taps, in phase with CKS and CKSB, for `rx_fck` |
| `vdd`, `vss` | supply | |

Subset A mixes 0 and 90 degrees (and 180 and 270 through crossed branches) at code c. Subset B mixes
45 and 135 degrees at code c - 32, so both aim at the same phase. `pi_avg` sums them on equal tails,
`pi_c2c` restores CMOS edges and gates the clock, and `pi_bias` mirrors `iref` to every tail.
Behind the converter, a `div2` (the post-PI divider) and two `ck_mux2` give the slicers either the
8 GHz pair or the divided 4 GHz pair. The full-rate path goes through a mux too, so both modes see
the same kind of stage, and the model's PI table is measured at the mux output.

At half speed the PI stays at 8 GHz, so 256 codes span one 125 ps UI and there is one eye. The
divider's start state decides which slicer takes the even bits, and word alignment resolves it. The
even slicer takes the divider's q and the odd one its qb, and qb leads q by one inverter, so the odd
sample comes early. At typ the slicers' clocks follow pi_c2c's CKS by 23.28 ps (even) and 14.04 ps
(odd) more than at full rate (`half_sample_delay_ps`, `half_odd_sample_delay_ps`, the block
measurements of bench `lane` at a976771), an odd-to-even spacing 9.2 ps short of the 125 ps UI.
The model must carry both.

Each subset's interpolation error repeats every 90 degrees of code. The two subsets sit 45 degrees of
code apart, where their errors are of opposite sign, so the mean of the two phases cancels most of
it. This is phase averaging as in "Multi-Rate SerDes Transceiver for IEEE 1394b Applications",
section 2.2 (Clock and Data Recovery). In the sign-off at 3a0c219 (bench `pi`, schematic, 256 codes
at typ) subsets A and B alone have 7.13 and 6.99 degrees of INL, and the averaged output 1.44.

### pi_subset

| port | direction | function |
|---|---|---|
| `i`, `ib`, `q`, `qb` | in | CMOS phases 90 degrees apart, i/ib and q/qb complements |
| `t0` ... `t63` | in | unit steering, unit k in the odd branch when tk = 1 |
| `se` | in | even branch select, 0 = branch 0 (i), 1 = branch 2 (ib) |
| `so` | in | odd branch select, 0 = branch 1 (q), 1 = branch 3 (qb) |
| `op`, `on` | out | CML output, op - on rising 90 (k + m/64) degrees after i plus a fixed delay |
| `nbias` | in | tail bias from pi_bias |
| `vdd`, `vss` | supply | |

A subset code s = 64k + m (quadrant k = 0..3, m = 0..63) puts 64 - m units in branch k and m units in
branch k + 1 (mod 4), so |a| + |b| = 1, the total current stays constant, and no input polarity is
switched while it carries current. Branches 0 and 2 are the even branches (i and ib) and share the
source node `e`. Branches 1 and 3 are the odd ones (q and qb) and share `o`. Branches 2 and 3 are
branches 0 and 1 with their outputs crossed.

A unit is a 1-fin lvt tail at nbias, an nmos pass to `o` when t = 1 and a pmos pass to `e` when t = 0.
The pmos needs no complement of t, which keeps the unit at three devices (a five-device unit cost
about 55 CPU-s per ns of transient, this one about 20). The nmos pass has 5 slvt fins so that it loads
`o` as the 4-fin pmos passes load `e`. With 2 fins the odd branch was 1.3 ps early.

A branch is selected at its pair's gates. The selected pair takes the clocks through transmission
gates and the deselected pair's gates are held at vss. No switch sits in series with the current,
because with full-swing clocks at 0.7 V only about 0.35 V remains under the pairs' sources, too little
for a switch, a pass device and a tail. Every clock passes one transmission gate, so the four
branches have matched delays.

A selected pair that carries no units still couples charge from its gates into `e` and the outputs,
and that signal flips sign when se or so moves. With 48-fin pairs it made a 3-LSB phase jump at every
quadrant boundary, and with 24 fins about 1 LSB, still the largest INL term. 24 slvt fins carry the
full 290 uA with `e` near 0.3 V. A keep-alive tail of two rvt fins in series, about 1/8 unit, holds
the source of a branch with no units at a defined level (DR-10). A larger one would itself jump by
twice its weight when se or so moves.

The unit current is about 4.5 uA at typ (pi_bias mirrors iref 1:6), so 64 units give about 290 uA,
and the 1000 ohm loads give about 0.3 V of single-ended swing into `pi_avg`. The 15 fF load
capacitors, with the pairs' drains and the pi_avg gates, set the output time constant near 31 ps,
the spacing of the inputs, because the output must integrate across both input edges to interpolate.

### The decoder rule

`bench/pi_code.py` holds the rule from code to lines, which the logic's decoder implements and the
benches drive directly. Subset A takes code c and subset B (c - 32) mod 256. Unit i sits in the even
branch when t_i = 0 and in the odd branch when t_i = 1 (DR-5).

| k | even branch (units) | odd branch (units) | t_i = 1 for | se | so |
|---|---|---|---|---|---|
| 0 | 0 (64 - m) | 1 (m) | i < m | 0 | 0 |
| 1 | 2 (m) | 1 (64 - m) | i >= m | 1 | 0 |
| 2 | 2 (64 - m) | 3 (m) | i < m | 1 | 1 |
| 3 | 0 (m) | 3 (64 - m) | i >= m | 0 | 1 |

One code step moves exactly one t line, and the selects form a Gray code (00, 10, 11, 01 for k = 0
to 3). At a quadrant boundary (s = 64k entered from 64k - 1), t63 has just moved the last unit into
the shared branch, and only se or so changes, selecting a branch that carries no current. For example, code 63 to 64 in subset A
moves t63 from 0 to 1, so branch 1 now holds all 64 units, and then se moves from branch 0 to
branch 2, which holds none. The logic moves the t lines first and se/so a cycle later. The boundary
codes of the two subsets together are 0, 32, 64, 96, 128, 160, 192 and 224. `pi_code.py` checks the
rule over all 256 steps, 255 to 0 included, whenever it is imported.

### pi_avg

| port | direction | function |
|---|---|---|
| `ap`, `an` | in | subset A's CML output |
| `bp`, `bn` | in | subset B's CML output |
| `op`, `on` | out | CML output in phase with the mean of the two |
| `nbias` | in | tail bias |
| `vdd`, `vss` | supply | |

Two nmos pairs of 12 slvt fins, each on a 32-fin tail of about 145 uA, share one 1000 ohm load, so
the output is the equal-weight sum of the two subsets and its phase lies midway. The inputs sit near
0.55 V with about 0.3 V of swing. The 5 fF load capacitors are small because the two inputs are nearly
in phase and the stage only sums and smooths.

### pi_c2c

| port | direction | function |
|---|---|---|
| `ip`, `in` | in | CML input from pi_avg |
| `en` | in | 1 = run, 0 = ck stopped low and ckb high (taken while ck is low) |
| `ck`, `ckb` | out | CMOS clock (CKS, CKSB), ck rising when ip - in crosses zero rising |
| `ckt`, `ckbt` | out | ungated copies of ck and ckb, which clock the lane's free dividers (`rx_fck`) |
| `vdd`, `vss` | supply | |

Each input is AC coupled (20 fF) into an inverter that a 20 kohm feedback resistor biases at its own
trip point, so the CML common mode and its drift over corners never reach the duty cycle. The
coupling settles in about 1 ns from the operating point. Weak cross-coupled inverters tie the two
inverters into complements, so both output edges are set by the differential crossing, and a matched
pair of restoring inverters gives full edges, c1 in phase with ip and c2 with in.

The clock gate is built like div2's. A latch transparent while c1 is low takes en, and
ck = NOR(c2, enlb) = c1 AND enl and ckb = NAND(c1, enl) come from opposite phases through one gate
each. enl can change only while c1 is low, when ck is already low and ckb high, so stopping and
starting cut no pulse. The latch's keeper is clocked, on only while the latch holds, so the input
gate never fights it. The NOR's series pull-up (9 fins) against its 4-fin pull-down sets the CKS
high time into the lane's load. The converter adds about three gate delays.

Two tap inverters of 2 fins each bring out the ungated clock: `ckt` from c2, in phase with ck, and
`ckbt` from c1, in phase with ckb. They load c1 and c2 alike, so the duty holds, and they drive one
div2's clock pins (9 fins a side) with 7 ps rising and 5 ps falling edges at slow. One fin each
gave 12 ps rising edges there. The tap edge lies within about 1 ps of pi_c2c's own ck edge (scratch
decks at slow on an ideal 8 GHz sine pair, before the gate latch's keeper was clocked).

### rx_fck

`rx_fck` sits beside each lane's interpolator and gives the lane its free-running clocks and the
retime of its idle gate. Two div2 on pi_c2c's taps divide the ungated root clock to fck4 (4 GHz) and
fck2 (2 GHz). Nothing gates or presets them, and they run the same in both speeds, since the
half-speed mode divides only behind the gate. fck2 is the logic's clock `rx_fck2`, on which the
logic's gate flop launches its level. A ck_dff on fck4 rising takes that level and drives
pi_c2c's `en`.

| port | direction | function |
|---|---|---|
| `ckt`, `ckbt` | in | pi_c2c's taps |
| `gate` | in | the logic's gate level (`cks_gate`, 1 = run), launched on `rx_fck2` rising |
| `fck2` | out | `rx_fck2`, the root clock / 4, to the logic |
| `en` | out | the retimed enable, to pi's `en` |
| `vdd`, `vss` | supply | |

Every stage is a synchronous path, so the root cycle on which a stop or a restart takes effect
follows from the circuit alone, at every code and in either eye. Let the tap edge T toggle fck4
high. fck2 toggles about 25 ps after that fck4 edge (typ), and the logic launches its level some
time after fck2. The flop takes the level on the next fck4 rising edge, T + 250 ps, and not on the
fck4 falling edge at T + 125 ps, which would leave the logic's launch far too little room. The
flop's output then reaches pi_c2c's latch about 35 ps after the tap edge T' = T + 250 ps that
clocked it (typ), while the latch is open, and the latch closes on the next root edge. So the level
stops or restarts the root clock from the root edge that follows T' by one period, and a level
held for 16 `rx_fck2` cycles stops CKS for exactly 64 root cycles (32 CKS cycles at half speed).

The window of each stage is measured by bench `rx_gate` (below) at each corner, as setup and hold
margins against the stage's capture:

| stage | launch | capture | what the window must hold |
|---|---|---|---|
| logic to retime flop | the logic's level, a stated 0 to 150 ps after `rx_fck2` rises | ck_dff on fck4 rising | the level changes after the fck4 edge that raised fck2 and before the next one |
| retime flop to gate latch | ck_dff's output after fck4 | pi_c2c's latch, closing on c1 rising | en changes after the root edge of T' and before the next |

Bench `rx_gate` at a53bc6d, schematic, one run a corner (`SIGNOFF_CORNER=C python3 bench/rx_gate.py`),
gave these figures. The flop's and the latch's setup and hold are the worse of both data edges (and
for the latch of both speeds, which differ by under 2 ps); the logic's launch is the stated 0 to
150 ps after `rx_fck2`. `rx_slice` has no such output through the flow yet. The bound takes the TX
die's `tx_ck_en`, a flop behind a 2 GHz tree like the one the slice's gate flop will have, which
leaves 99 ps after `tx_fck2` at slow in the flow, with room for a slice's larger tree.

| figure | typ | slow | fast |
|---|---|---|---|
| `rx_fck4_after_cks_ps` (fck4 after CKS) | 3.05 | -0.06 | 4.71 |
| `rx_fck2_after_fck4_ps` | 25.19 | 36.64 | 18.06 |
| `rx_gate_retime_ckq_ps` | 9.88 | 14.36 | 7.07 |
| retime flop setup, hold against fck4 rising | 27.39, -18.01 | 37.17, -28.15 | 19.53, -14.01 |
| launch window after `rx_fck2` rising | -43.2 to 197.4 | -64.8 to 176.2 | -32.1 to 212.4 |
| stage 1 setup, hold margin | 47.4, 43.2 | 26.2, 64.8 | 62.4, 32.1 |
| gate latch setup, hold against the tap edge | 17.62, -11.87 | 25.44, -17.87 | 13.71, -9.95 |
| retimed `en` after the tap edge (all gate decks) | 32.65 to 35.43 | 46.44 to 49.33 | 23.99 to 26.42 |
| stage 2 setup, hold margin | 72.0, 44.5 | 50.2, 64.3 | 84.9, 33.9 |
| root cycles stopped, every gate deck | 64 | 64 | 64 |
| runt pulses, every gate deck | 0 | 0 | 0 |
| first stopped and first restored root edge after the tap edge, every gate deck | 1, 1 | 1, 1 | 1, 1 |
| free chain on each tap (`tap_load_ff`, `tapb_load_ff`) | 0.48, 0.48 | 0.42, 0.43 | 0.56, 0.56 |

The flop samples 20 to 30 ps ahead of fck4's crossing. Its master closes as fck4b falls, and the
divider drives fck4b one inverter ahead of fck4. The smallest margin is stage 1's setup at slow, 26 ps with a
launch of 150 ps: the logic's level must leave `rx_slice` within 176 ps of `rx_fck2` rising at slow,
and at fast no earlier than the clock edge itself (32 ps of hold margin there). At half speed the
post-PI divider behind the gate holds its level through the stop, so CKS may stay high for the whole
stop (it did at slow) and then goes on from where it stood. At full rate CKS stops low.

### pi_bias

| port | direction | function |
|---|---|---|
| `iref` | in | bias current, sunk here |
| `nbias` | out | gate voltage of every CML tail |
| `vdd`, `vss` | supply | |

The bench source (20 uA ideal with a 50 kohm output resistance, about 27 uA in use) flows into a
diode-connected 6-fin lvt device, so one lvt fin at nbias carries iref/6, the subset's unit of about
4.5 uA. The unit tails (1 fin), the pi_avg tails (32 fins) and the keep-alive tails mirror it. The
diode's gate reaches nbias through 2 kohm, and 200 fF decouples nbias. That 0.4 ns low-pass has no DC
drop and holds nbias against the kick of about 200 tail fins whose drains switch at 8 GHz.

### phase_src (bench element)

`bench/phase_src.sp` stands in for the RX multiphase generator; it is not a circuit of the design.
Its ports are `ckrx p0 p45 p90 p135 n0 n45 n90 n135 vdd vss`, with parameters `skew` (the unknown
skew, seeded by the bench in [0, 125) ps), `tbase` (a fixed base delay, at least 14 ps), `rel` and
`vcmp`.

- **Timing.** The 50 % crossing of each ideal phase lands `tbase + skew + k * 15.625 ps` (k = 0..3)
  after the 50 % crossing of CKRX; nK is pK's inverse (same instant, opposite edge).
- **How.** CKRX, centred on VDD/2, drives four lossless T lines with matched ends (ideal delays,
  exact in transient). A comparator (tanh of the input over `vcmp`) at each far end restores a step
  between vss and VDD, and a two-pole filter of fixed time constant (7.8 ps each, a
  transconductance and a capacitor, so it does not follow the corner's R and C spread) gives 17 ps
  edges (20-80 %) at every corner. Its 50 % delay (1.678 x 7.8 ps = 13.09 ps) is taken off the line.
  The filtered edge is buffered to the ideal source node x_pK (x_nK), which drives the output pin
  through `{100*rscale}`.
- **Breakpoints.** With `rel = 1` (ngspice's default) each line posts a breakpoint one delay after
  every reversal of its input's slope, ripple on the rails included, and in a lane deck these set
  most of the time points. The lane uses `rel = 10`, which posts none, with `vcmp = 20 mV`: a 5 mV
  comparator switches within 0.4 ps, and a time step that straddles the switch moves the phase by
  up to half the step. The wider comparator delays the filtered edge by about 0.015 ps more at a
  49 mV/ps CKRX edge. The lane also starts the PI from its operating point, computed in the same
  run, so that CKS does not drift while the PI bias charges (see Design failures, The lane).
- **Power.** The ideal source at x_pK delivers `P = v(x_pK) * (v(x_pK) - v(pK)) / (100*rscale)`,
  averaged over whole periods; the lane bench sums the eight outputs into the energy per bit
  (DR-13). The internal nodes are ideal generator nodes and carry no wire load; the output pins are
  the deck's nets and the deck loads them.

## Block benches

Each bench is a Python script that writes ngspice decks into its run folder, runs them through
`bench/sim.py` (one ngspice thread a deck, a run accepted only when its log shows the analysis
finished) and prints its figures as `name = number`. Run by hand, a bench uses the typical corner
(`python3 bench/NAME.py`, or `SIGNOFF_CORNER=slow` and `fast`). Under the sign-off the corner header,
the netlist and the run folder come from the environment.

### channel

`bench/channel.py` measures the channel in two decks.

1. An ac sweep from 0 to 1 THz in 0.5 GHz steps with 50-ohm ports, every unused line end terminated
   in 50 ohm. It gives S21 = 2 V(out)/V(source, open circuit) of the victim, bare and with pads, and
   the near-end and far-end crosstalk from neighbour 1 into the victim.
2. A transient of one 62.5 ps bit (10 ps linear edges, 1 V) from a 50-ohm source into the victim, with
   50 ohm at the far end, bare and with pads. The same output is rebuilt as the inverse FFT of the ac
   response times the exact spectrum of the source pulse, on the same 0.5 ps grid over 2 ns. The
   check is the worst difference over the window as a percentage of the pulse peak, with no fitting,
   windowing or time alignment.

It prints `loss_db` (bare, 8 GHz), `loss_pads_db`, `pulse_fft_error_pct` (the worse of bare and pads,
and each as `_bare` and `_pads`), `next_db` and `fext_db` (with pads, 8 GHz), `delay_ps` and
`delay_pads_ps` (phase delay at 8 GHz), and `pulse_peak_pads_mv`. It fails when the deck's source
differs from the spectrum used by more than 1 % (`source_fft_error_pct`). At typ it writes
`doc/plots/channel_loss.png`. The planted fault of row `channel_loss` lowers the strip's DC
resistance by 30 % in a copy of `bench/channel.sp`.

### tx

`bench/tx.py` runs four decks.

1. `tx_div2` runs div2 alone at 10.4 GHz with 5 fF on each output and en low for a stretch. It counts
   missed toggles while enabled and toggles while frozen (`div2_toggle_errors`,
   `div2_toggles_while_frozen`) and prints `div2_ck_to_q_ps`.
2. `tx_rout` is a DC deck. tx_drv's pad is held at VDD/2 with a = 1 and a = 0 for one to four
   segments, with park = 1 and a = 1, and with every segment off. It prints the chord resistances
   (`rout_ohm` and `rout_Nseg_ohm`, with `_up` and `_dn`), `park_rout_ohm` (-1 when park pulls up) and
   `off_leak_ua`.
3. `tx_dcd` drives ser2 as a clock from an ideal 8 GHz clock into tx_drv with all segments on and the
   channel behind it. It prints the duty distortion |t_high - t_low| at ser2's q (`dcd_ps`) and at the
   receive pad (`dcd_far_ps`). At the transmit pad the launched step rests near VDD/2 for about 34 ps
   until the far-end reflection returns, so the duty is read where the receiver sees it.
4. `tx_prbs` runs ser8 from an ideal 8 GHz clock (15 ps edges) with its dividers started by `.ic` from
   a fixed seed, eight PWL streams of PRBS7 (20 ps edges, 18 words, 144 bits) changed on ck2 falling,
   and tx_drv into the victim line with pads, the neighbours and the clock line quiet behind 40 ohm.
   Every bit at ser8's q and at the receive pad is compared with the stream (`errors`, `bits`). It
   prints the latency, the setup and hold margins at each level of the tree (flop setup and hold not
   subtracted; the setup also by the data's direction, as `l2_setup_rise_ps`, `l2_setup_fall_ps`
   and the same for l3), and the energy per bit from the supply currents over whole words. The
   clock sources are charged only for the charge they deliver, because an ideal source takes back
   what it puts into the gates.

With `--l2-window` the bench adds a fifth deck, `tx_l2_window`, which measures what a level-2 flop
needs. A ser2 clocked like ser8's level 2 by a real xdiv4 (with xdiv2 and a second ser2 as its
other loads) takes a0 from an ideal source with 7 ps edges. Each falling and each rising a0 edge
follows two ck4 periods of the other value and comes 4 ps later against ck4 than the one before,
over 21 steps. A test passes when the ser2 sends the new value while ck4 is next high. The bench
prints, by direction, the smallest setup that passed above every failure (`l2_need_fall_ps`,
`l2_need_rise_ps`) and the largest that failed (`l2_fail_*`), and the PRBS deck's setup less the
need (`l2_spare_fall_ps`, `l2_spare_rise_ps`). A sweep that does not bracket the limit fails.

The PRBS deck starts from the dividers' `.ic` states with `uic`, because at fast the tree has no
operating point, and every tx deck uses `.option rshunt=1e10`. Eye and waveform plots go to the run
folder.

### tx_clk

`bench/tx_clk.py` (run by `make tx` after `bench/tx.py`) runs three decks a corner, two at a time,
and prints its figures prefixed with the corner and the speed. `--corner` and `--speed` pick some,
and `--events` adds each stop's and restart's own windows.

1. `tx_clk_need` walks a data edge through the capturing edge of a `ck_dff`, of the gate's enable
   latch (closing on CK8T falling) and of a `div2`'s enable, in 2 ps steps from 30 ps before to
   20 ps after, once in each direction. The need for setup is minus the latest offset up to which
   every edge was taken, and for hold the earliest offset from which none was.
2. `tx_clk_full` and `tx_clk_half` run `tx_clk` and `ser8` from an ideal CK8T (15 ps edges) with
   every flop at 0 V and the two chains' dividers at unequal `.ic` states. The die's reset is
   released at 0.53 ns, off every CK8T edge. An XSPICE stand-in of the logic follows the transistor
   clocks: its stop flop on `tx_fck2` takes the bench's request on the edge halfway through each
   free word and drives `tx_ck_en` 99 ps after `tx_fck2` for a stop and as early as it can (about
   12 ps) for a restart, and a flop on `tx_ck2` marks the second byte of each word on `d6`, with
   `d7` high, so `q` carries ones at bits 7, 14 and 15. The half-speed deck's `tx_half` rises at
   1.35 ns. The full-rate deck asserts the die's reset inside its second pause.

For every release of the dividers' enable it prints the window against the first free and gated
root edges, and how far ahead of them the preset and the logic's reset end. Between starts and
stops it prints how far `tx_ck2` lies from the nearest `tx_fck2` edge, and the root's shortest high
and low pulses from the release on. For every stop it prints the root periods between the last
root edge and the word start before it, the words left out, the bits high on `q` into the pause
(2 for bits 14 and 15) and the bits low after the restart (7 for bits 0 to 6), and each retime
stage's setup and hold at its own flop's pins, with the first stage's hold also taken back to a
launch at 0 ps. The summary gives each stage's smallest window and its slack against the need. A
deck that stops fewer times than it asked, a release without its preset's end, or a stage without
a data edge fails.

### clk_rx

`bench/clk_rx.py` drives the clock line of the channel (with pads) from a bench source of 0 to VDD at
8 GHz with 15 ps edges behind 40 ohm, the driver's four-segment resistance. The other lines' transmit
ends are held at 0 V through 40 ohm. The output drives 2 fF for the multiphase generator's input (a
stated estimate) on a supply of its own. The first deck runs to 3.0 ns with en = 1 and measures the
last eight cycles, then holds en = 0 and checks the last four cycles up to 3.6 ns. It prints
`duty_error_ps` (|mean high time - 62.5 ps| at out), `duty_error_worst_ps`, `delay_ps` and
`delay_fall_ps` (from the source's 50 % crossing), `out_rise_2080_ps`, `out_fall_2080_ps`,
`swing_in_mv`, `in_mean_mv`, `energy_fj_per_cycle`, and `off_out_max_mv` and `off_current_ua` with
en = 0.

A second deck raises en at 0.5 ns, steps the source's common level by 20 mV at 3.0 ns and runs to
5.5 ns. It prints `start_ns` (en to the first cycle after which every high time is within 0.5 ps of
its settled value) and the step's shifts of the rise, fall and high time, each averaged over eight
cycles before the step and eight at the end (`step_*_shift_ps`), with `step_duty_peak_ps` the
largest excursion on the way. A small-signal deck at 8 GHz compares the input capacitance of clk_rx
with that of a data pad's two slicers (cal = 0, trim 0, clock high) as `cin_ff`, `cin_lane_ff` and
`cin_mismatch_pct`. With `--mismatch N` it adds N runs with 8 mV of threshold mismatch a device,
seeds 1 to N, and prints the worst, mean and standard deviation of the signed duty error (`mm_*`).

### slicer

`bench/slicer.py` runs the logic's own offset calibration on 20 mismatched slicers and measures what
it leaves (rows `slicer_offset_after_cal` and `slicer_seeds`). Each seed is one deck (`.option
seed` 1 to 20, written ahead of the corner header) with one slicer, its own `rx_vref` and one
`offset_cal`, which Icarus runs inside ngspice through d_cosim (`bench/offset_cal_cosim.sv`).
Every device draws an 8 mV sigma threshold shift, and each trip is measured in the same transient as
its calibration, so a code is judged on the draws that produced it.

`offset_cal` runs on the slicer's 8 GHz clock with one decision a trial. The wrapper clocks it on
the falling edge, so each new trim arrives in the slicer's reset phase. The decision right after a
trim change is discarded, because a trim set 62 ps before a decision did not reach it even at typ,
and the next one, 190 ps after the change, is counted. A trial therefore takes two cycles.
The sign, the six bits and the walk's first step take 16 cycles, and the window of 20 cycles leaves
room for two more walk codes. A calibration that needs more ends in its time-out, which fails the
bench. The gated clock keeps offset_cal's events out of the searches.

A deck measures the trips at codes 0, +63 and -63, then calibrates with the pad parked at 0 V
through 50 ohm (150 fF of pad), then with full-swing 16 Gb/s PRBS7 through 50 ohm (DR-8), and
measures the trip at each code found. The trips use the rx bench's successive approximation in 7
trials. At the fixed codes the first step is 40 mV (reach 80 mV, brackets of about 2.5 mV). At the
codes found it is 5 mV (reach 10 mV, brackets of about 0.3 mV), which covers the one trim step and
the memory a code on a crossing can leave, and a trip beyond it fails the bench. The LSB of a seed is
(trip(-63) - trip(+63))/126. The bench prints `residual_offset_mv` (the worst |trip| at a code
found, over seeds and both input modes), `untrimmed_offset_mv`, `trim_lsb_mv` with its smallest and
largest seed, `trim_range_pos_mv` and `trim_range_neg_mv` (the worst seed's), `search_resolution_mv`
and `residual_resolution_mv` (the widest bracket of all searches and of those at the codes found),
`cal_codes`, `cal_timeouts`, `seeds` and `core_minutes` (the CPU of ngspice and Icarus). A corner
simulates 206 ns (82 cycles a seed).

Schematic, 20 seeds a corner, `signoff sim signoff/ondrel.toml slicer --corner C` at 8915169:

| figure | typ | slow | fast |
|---|---|---|---|
| worst offset left after calibration | 1.83 mV | 1.74 mV | 2.56 mV |
| worst offset before calibration | 32.2 mV | 35.1 mV | 32.3 mV |
| LSB, mean (smallest, largest seed) | 1.22 (1.02, 1.41) mV | 1.52 (1.31, 1.74) mV | 1.06 (0.88, 1.24) mV |
| range of the worst seed, code -63 / +63 | +67.1 / -60.9 mV | +82.8 / -78.8 mV | +58.1 / -50.3 mV |
| calibrations ending with a code, of 40 | 40 | 40 | 40 |
| CPU of ngspice and Icarus | 13.9 core-minutes | 13.6 core-minutes | 11.2 core-minutes |

The trips at the fixed codes come from 7 trials, so the offset before calibration and the ranges are
good to about 1.3 mV. The same decks took 1.45 to 1.84 ms of CPU a Newton iteration (about 23,000
iterations a seed) as the machine's load changed, and the CPU figure moves with it. A walk past its
first step was needed in three calibrations of 40 at slow and none at typ and fast, never more than
one code.

### trim_bits

`bench/trim_bits.py` checks the order of the slicer's trim bits on one nominal slicer at typ. One
deck holds 13 slicers on an ideal reference and one clock, at code 0 and at +-1, +-2, ... +-32, and
finds each trip in 12 trials from a 40 mV first step (reach 80 mV). A bit's weight is
(trip(-2^k) - trip(2^k)) / 2^(k+1), in mV a code. Every weight must lie within a factor of 2 of the
median, and the trips must fall in code order, or the script fails with "trim bits not binary". It
prints `bit0_weight_mv` to `bit5_weight_mv`, `weight_spread` (largest over smallest) and
`codes_out_of_order`. It is the planted trim-bit fault's own test.

Nominal slicer at typ, `python3 bench/trim_bits.py` at 8915169: bit weights 1.21, 1.15, 1.18,
1.15, 1.13 and 1.14 mV a code for bits 0 to 5 (spread 1.07), no code out of order, 2.4 core-minutes.
With bits 1 and 4 swapped (the planted fault) bit 1 weighs 9.03 mV and bit 4 0.14 mV a code, four
codes fall out of order and the check fails.

### pi

`bench/pi.py` runs the interpolator from the phase source, fed by an ideal 8 GHz CKRX (15 ps edges,
50 % duty) with a seeded unknown skew, and from the bench bias source. CKS and CKSB carry stated
capacitances of 4 fF and 2 fF for the receiver's clock load, and the taps clock the lane's own
`rx_fck` (free dividers and retime flop, its gate level held open), with a stated 2 fF on `rx_fck2`
for the logic's clock pin. The post-PI
divider runs (`hen` high) while the muxes pass the full-rate clock, so the sweep measures CKS at
8 GHz and the divided clock at once. Five decks run, four at a time.

1. The sweep steps the code from 0 to 255, one code every 0.25 ns, so that each code settles for one
   8 GHz period and is measured in the next. The t lines move at the step and se/so 20 ps later, with
   10 ps edges. The first code holds 1.5 ns while pi_c2c's coupling settles. For each code the bench
   takes the phase of the CKS rising edge after p0's, in degrees of the 8 GHz period.
2. The crossing deck enters each of the 8 boundary codes from the code below, once with se/so 20 ps
   before the t line and once 20 ps after, 0.375 ns at b - 1 and then 0.25 ns at b. It keeps the
   shortest CKS high and low times among the pulses that lie wholly between one period before the t
   line's move and the next segment.

| figure | meaning |
|---|---|
| `inl_deg` | largest \|phase(c) - (360 c/256 + phi0)\| with the phase unwrapped, the slope fixed and phi0 the mean residual |
| `min_step_deg`, `max_step_deg` | smallest and largest step over the 256 adjacent pairs, 255 to 0 included |
| `codes` | codes with a measured CKS edge |
| `duty_error_ps` | worst \|CKS high time - 62.5 ps\| over the codes |
| `min_high_ps`, `min_low_ps` | shortest CKS high and low time at the boundary crossings (DR-5) |
| `sim_ns` | transient of both decks, 65.5 ns of sweep and 11.1 ns of crossings |
| `skew_ps`, `pi_supply_ua` | the seeded skew, and the mean supply current over the sweep |
| `inl_a_deg`, `inl_b_deg`, `inl_avg_deg` | the INL rule on the zero crossings of subset A, subset B and pi_avg (information) |
| `half_duty_pct` | the post-PI divider's duty at the code farthest from 50 %, over all 256 codes |
| `half_duty_min_pct`, `half_duty_max_pct` | its smallest and largest duty over the codes |

The divided clock's duty at a code is the high time of its first pulse that rises at least half an
8 GHz period into the code's 0.25 ns slot, over the time to its next rising edge. Each divided
period then spans one code step, which moves an edge by one LSB (0.2 % of the period). The duty is
taken at the divider's output, the muxes' `b` input. At typ the mux took another 0.5 % off the high
time in a half-speed deck at a few codes (48.9 % at the slicers' clock against 49.4 % at the divider,
scratch decks at 769b3a9), and the lane's half-speed decks print the slicers' own duty
(`half0_cks_duty_pct`, `half1_cks_duty_pct`).

At slow (`signoff sim signoff/ondrel.toml pi --corner slow` at 99f7027, schematic; the bench and its cells are those of 769b3a9) the divided
clock's duty lay between 48.73 and 49.17 % over the 256 codes (`half_duty_pct` 48.73, row
`half_clock_duty` 47 to 53 %). Against the sign-off of 4ea9353 at slow, the divider and the muxes
moved the INL from 2.57 to 2.61 degrees, the smallest and largest steps from 1.15 and 2.95 to 1.16
and 2.94 degrees, the shortest high and low times at the boundary crossings from 58.8 and 62.0 to
57.7 and 63.1 ps, and the supply from 860 to 909 uA (the divider runs in this bench). CKS's worst
duty error went from 1.84 to 2.84 ps, because it is now measured at the mux output, whose buffer
adds about 1 ps at slow. The bench cost 20.7 core-minutes beside the lane bench's measurements
(19.2 in the sign-off of 4ea9353), 81.1 ns simulated as before.

The taps' load in this bench is a stated 0.48 fF a tap, the switched capacitance that bench `rx_gate`
measures on the free chain's clock pins at typ (0.42 fF at slow, 0.56 fF at fast). We ran the bench
once more with the real free dividers and flop on the taps, gate held open, to see what the stated
load leaves out. The table below holds the bench's figures on the circuits of a53bc6d (the 2-fin
taps and the clocked gate latch) against f047a73 at typ and 99f7027 at slow (above), all schematic,
256 codes, one run each by `python3 bench/pi.py` with `SIGNOFF_CORNER` at the corner.

| figure | typ, f047a73 | typ, a53bc6d | typ, real chain | slow, 99f7027 | slow, a53bc6d | slow, real chain |
|---|---|---|---|---|---|---|
| `inl_deg` | 2.148 | 2.188 | 2.252 | 2.61 | 2.684 | 2.685 |
| `min_step_deg` | 1.159 | 1.169 | 1.237 | 1.157 | 1.046 | 1.047 |
| `max_step_deg` | 2.581 | 2.596 | 2.597 | 2.94 | 2.960 | 2.961 |
| `half_duty_pct` | 49.27 | 49.25 | 49.41 | 48.73 | 48.71 | 48.71 |
| `duty_error_ps` | 0.59 | 0.73 | 0.78 | 2.84 | 2.54 | 2.50 |
| `min_high_ps`, `min_low_ps` | 61.06, 61.48 | 61.18, 61.35 | 61.19, 61.34 | 57.7, 63.1 | 58.01, 62.80 | 58.05, 62.77 |
| `pi_supply_ua` | 992 | 997 | 1031 | 909 | 914 | 948 |
| `core_minutes` | 13.9 | 14.8 | 18.2 | 20.7 | 16.5 | 16.6 |

The real chain adds 34 uA to the PI's supply at both corners, and moves the figures by less than 0.07
degrees. The smallest step at slow fell by 0.11 degrees (0.04 ps) with the new taps and latch, with
or without the real chain. The costs were taken on a machine shared with other runs: the four sweep
decks of one run, alike in size, spread by up to 17 % in CPU per simulated ns. At typ the real
chain cost 23 % more than the stated load, at slow the same.

Run by hand at typ without `SIGNOFF_DIR`, it writes `doc/plots/pi_inl.png`. The lane bench builds its
own PI table from the same deck, with its own skew and codes and with `rx_lane` as the load.

### rx_gate

`bench/rx_gate.py` (`make rx_gate`) measures the free chain and the gate's retime at the corner of
`SIGNOFF_CORNER`, two ngspice runs at a time (`RX_GATE_JOBS`). It is not part of the sign-off.

Three gate decks run the whole interpolator from the phase source with the lane's stated clock load,
and `rx_fck` on its taps. An XSPICE stand-in of the logic's gate flop, clocked by `rx_fck2`, takes a
request at 1.6 ns and holds the gate level low for exactly 16 `rx_fck2` cycles (a 16-stage shift
register and a NAND), launched a stated delay after `rx_fck2` rises. The decks are code 0 at full
rate with a 10 ps launch, code 128 at full rate with 150 ps (CKS at the opposite phase, and the two
ends of the launch range), and code 128 at half speed with 10 ps, each 11.2 ns. Each must show one
stop of the root clock of exactly 64 cycles (32 CKS cycles at half speed), `rx_fck2` running
throughout, each change of the level taken on the first fck4 rising edge after it, and the stop's
first missing and first restored root edges one period after the tap edge behind that fck4 edge.

Three window decks drive `pi_c2c` from an ideal 8 GHz sine pair (0.55 V common mode, 0.12 V
amplitude a side, about what `pi_avg` gives) with pi's own loads behind it, which costs 2.6 CPU-s
per simulated ns against 11 for the whole interpolator. A clock deck finds the tap and fck4 edges and
measures the free chain's switched capacitance on each tap through 0 V probes. The flop deck moves
the gate level (10 ps ramps) to each offset from -50 to +20 ps in steps of 2 ps after an fck4
rising edge, falling and rising, one trial every 500 ps. A capture is early (taken on that edge) or
late (on the next), and clean when the flop's output follows within 10 % of its clock-to-output for
data far from the edge and, when late, without a glitch of more than 10 % of vdd. Setup is the lead
of the latest clean early change, hold the earliest clean late change (both may be negative). Two
latch decks, at full rate and with the post-PI divider running at half speed, move pi_c2c's `en`
the same way around a tap edge, one trial every three periods, and class the root clock's pulses at
the tap edges before, at and after the change as full, absent or runt.

| figure | meaning |
|---|---|
| `GATE_stopped_root_cycles`, `GATE_stopped_cks_cycles` | the one stop of the root clock and of CKS, in their own cycles |
| `GATE_runt_pulses` | CKS and root pulses, high or low, more than 10 % from half a period, the two that meet the stop left out |
| `GATE_stopped_high` | 1 when CKS stood high through the stop (the post-PI divider holds its level at half speed) |
| `GATE_stop_after_tap_cycles`, `GATE_restart_after_tap_cycles` | root periods from the tap edge behind the retiming fck4 edge to the first missing and first restored root edge |
| `GATE_arrival_stop_ps`, `GATE_arrival_restart_ps` | the retimed `en` after that tap edge |
| `GATE_launch_ps` | the stand-in's launch after `rx_fck2`, as simulated |
| `rx_fck4_after_cks_ps`, `rx_fck2_after_fck4_ps`, `rx_gate_retime_ckq_ps` | the model's parameters, mean of the two full-rate decks |
| `retime_setup_ps`, `retime_hold_ps` | the flop's setup and hold against fck4's 50 % crossing, worse of both data edges |
| `latch_setup_ps`, `latch_hold_ps` | pi_c2c's latch against the tap's 50 % crossing, worst of stop and restart and both speeds |
| `launch_window_min_ps`, `launch_window_max_ps` | where after `rx_fck2` rising the logic's level may change |
| `stage1_setup_margin_ps`, `stage1_hold_margin_ps` | that window against the stated launch range, 0 to 150 ps |
| `stage2_setup_margin_ps`, `stage2_hold_margin_ps` | the latch's window against the arrivals of every gate deck |
| `tap_load_ff`, `tapb_load_ff` | the free chain's switched capacitance on `ckt` and `ckbt` |

The bench took 12.1, 11.7 and 12.2 core-minutes at typ, slow and fast (131 ns simulated, the three
gate decks 10.5 to 11.3 CPU-s per ns). The stand-in launches about 1.5 ps later than asked, because
the bridge that reads `rx_fck2` acts on the time step after its crossing; the decks print the
launch as simulated.

### PRBS streams

`bench/prbs.py` gives the benches Fibonacci LFSR streams of PRBS7 (x^7 + x^6 + 1), PRBS15
(x^15 + x^14 + 1), PRBS23 (x^23 + x^18 + 1) and PRBS31 (x^31 + x^28 + 1). The PRBS15 and PRBS23
polynomials are those of the ITU-T recommendation "General requirements for instrumentation for
performance measurements on digital transmission equipment", section 5. Each seed is named for what
it feeds. The victim's PRBS7 starts from all ones, so its stream opens with the run of seven ones, and
the neighbours' PRBS15 and PRBS23 start from fixed states of their own. Any non-zero seed gives the
same sequence shifted.
