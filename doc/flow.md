# Logic flow

Each part of the logic goes through the kit's stock OpenROAD flow (ORFS, platform asap7) on its own:
`tx_logic` for the TX die, `rx_slice` once for the 17 lanes of the RX die, and `rx_common`. The flow
synthesises at the kit's slow Liberty corner, places, builds the clock trees, routes and extracts,
and repairs and times at the slow and fast corners together, with a 5 % derate on cells and nets,
early and late. The bench `flow` runs the three side by side and reports the worst setup and hold
slack after routing and the violations that are left.

## Running it

```
make flow                                  # the bench: all three blocks, FLOW_CORES=3 threads each
flow/run.sh rx_slice                       # one block by hand
FLOW_WORK=/tmp/mine FLOW_CORES=2 flow/run.sh tx_logic
```

The run folders lie outside the repository: `$SIGNOFF_DIR/flow` under the sign-off, else
`$FLOW_WORK` (default `/tmp/ondrel_run/flow`). Every run starts again from the RTL. The reports are
in `reports/asap7/BLOCK/base` of that folder. The flow's `make lvs` fails as installed, so the flow
stops after the final report and the script says so.

| file | what it holds |
|---|---|
| `flow/run.sh` | runs `make finish` of ORFS for each block named |
| `flow/common.mk` | the settings every block shares |
| `flow/BLOCK.mk`, `flow/BLOCK.sdc` | each block's floorplan and constraints |
| `flow/clocks.tcl` | the SDC helpers: divided clocks, port budgets, derate |
| `flow/pre_cts.tcl`, `flow/post_cts.tcl` | around the clock tree: keep the divided clocks' first gates, then repair with the port budgets read again |
| `flow/corners.tcl` | after the final report: the worst setup and hold slack at each corner, with the worst paths |

## Settings

| setting | value | why |
|---|---|---|
| synthesis corner | `CORNER = WC` | the flow's default is the fast corner |
| repair and timing corners | `CORNERS = slow fast` with the kit's SS and FF Liberty | the stock flow repairs one corner otherwise |
| cells | SLVT (`ASAP7_USE_VT = SLVT`) | with RVT cells the 1 GHz word logic misses by up to 1 ns at SS |
| adders | yosys's own (`ADDER_MAP_FILE` empty) | the kit's map gives ripple adders of full-adder cells |
| repair margins | `SETUP_SLACK_MARGIN = 20` ps, `HOLD_SLACK_MARGIN = 10` ps | the last repair is before routing; the routed slack came out 9 to 16 ps above the global-route estimate |
| clock tree | `-apply_ndr none` | without it, repair after the tree stops with ODB-0445 |
| timing repair | after the tree only (`SKIP_CTS_REPAIR_TIMING = 1`, `POST_CTS_TCL`) | port budgets count from the tree's mean arrival, so the SDC is read again once the tree is built |
| `tx_logic` floorplan | 25 % utilisation, `PLACE_DENSITY` 0.40, one site of padding each side of every cell | routing cost |
| `tx_logic` outputs | unbuffered (`BUFFER_PORTS_ARGS = -inputs`) | `tx_ck_en` has 185 ps from `tx_fck2` at the port |
| `rx_common` die | 30 % utilisation, `PLACE_DENSITY` 0.45 (54 x 54 um), pins allowed on every track | with one read-back word a slice its 1,192 ports fit the edge of a die sized by its cells |

The kit's SS Liberty is at 0.63 V and 100 C and its FF at 0.77 V and 25 C, so the flow's corners are
harsher than the specification's transistor corners (0.665 V and 0.735 V).

## Clocks and budgets

| block | clock | period | what it is |
|---|---|---|---|
| `tx_logic` | `tx_ck2` | 500 ps | TX 2 GHz from ser8's divider chain |
| `tx_logic` | `tx_wck` | 1000 ps | TX word clock, `tx_ck2` / 2 from `tx_gear`'s toggle flop |
| `tx_logic` | `tx_fck2` | 500 ps | free-running copy of `tx_ck2` from the same dividers, beside the root clock gate |
| `tx_logic` | `tx_fwck` | 1000 ps | TX control word clock, `tx_fck2` / 2 from `tx_logic`'s toggle flop |
| `rx_slice` | `rx_ck2` | 500 ps | the lane's 2 GHz from its demultiplexer dividers |
| `rx_slice` | `lane_wck` | 1000 ps | the lane word clock, `rx_ck2` / 2 from `rx_gear`'s toggle flop |
| `rx_slice` | `rx_fck2` | 500 ps | the lane's free-running CKS / 4, the idle gate's clock |
| `rx_slice`, `rx_common` | `rx_wck` | 1000 ps | the common RX word clock (CKRX / 8) |
| `rx_common` | `rx_wck8` | 1000 ps | clock detect's CKRX / 8, taken ahead of the mode mux |
| `rx_common` | `ref_ck` | 10 ns | the RX die's reference clock |
| `rx_slice` | `ref_ck` | 10 ns | virtual, for the register read-back through the slice |

In half speed a `ck_mux2` outside the blocks gives `rx_wck` from CKRX / 16 (2000 ps), and the lane
clocks halve as well. Each block still sees one clock of the full-rate period, which covers half
speed: a path inside one clock gains a whole period, hold does not depend on the period, and the
bounds between clocks are absolute. `rx_wck8` keeps its 1000 ps in both modes, so clock detect
counts the same rate. It meets `ref_ck` only through clock detect's Gray counter and keeps the
one-word bound, and it has no path to `rx_wck` inside the block (the two are asynchronous).

A divided clock is created on the inverters that turn its divider flop's QN into the clock, found
through the buffers synthesis puts ahead of them. A generated clock on the flop's own output kept
the tree builder running without end, and the inverters are kept from the tree builder's inverter
cloning, which crashes on them.

Clocks of one family (`tx_ck2`, `tx_wck`, `tx_fck2` and `tx_fwck`, `rx_ck2` and `lane_wck`) are
timed together. `tx_ck2` and `tx_fck2` leave ser8 on the same CK8T edges and run in step whenever
the gate is open, so the TX word pipeline on `tx_wck` takes its commands from `tx_ctrl` on `tx_fwck`
within one word, with no exception. `tx_gear`'s held word takes a word on the 2 GHz edge that starts the next word and gets two
cycles from `tx_wck`. The gate enable's stop flop takes `tx_ctrl`'s enable on the `tx_fck2` edge
halfway through the word, one cycle after `tx_fwck`.
At the fast corner the tree of `tx_wck` (about 1,000 sinks) ends about 170 ps after that of
`tx_fwck` (150 sinks), so hold repair puts 50 to 380 delay buffers into the commands' paths to the
word registers. Clocks that only meet through synchronisers keep a bound of one word (1000 ps,
`set_max_delay -ignore_clock_latency`) and no hold check, and so do the RX die's asynchronous
resets and the sideband. `tx_rst_n` is released by `tx_clk`'s synchroniser one CK8T period before
every TX clock starts: its release leads the first rising edges of `tx_fck2` and `tx_ck2` at the
ports by 221 ps at fast (bench `tx_clk`) and their first falling edges by 471 ps. It is timed as an
input 29 ps after a falling edge of each, with no hold check. Counted from a rising edge (280 ps
after it), the flow checked `tx_gear`'s flops on `tx_ck2` falling against the falling edge before
the release (see the failures document).

Ports on a 1 GHz clock get 300 ps outside the block, except the two paths that go round
`rx_common` and a slice within one `rx_wck` cycle:

| path | in `rx_common` | in `rx_slice` | in `rx_common` |
|---|---|---|---|
| `cmd` to `lane_done` | register to `cmd`, 250 ps | `cmd` to `lane_done`, 300 ps | `lane_done` to register, 350 ps |

| path | in `rx_slice` | in `rx_common` | in `rx_slice` |
|---|---|---|---|
| `mark_hit` to `mark_first` | register to `mark_hit`, 250 ps | `mark_hit` to `mark_first`, 300 ps | `mark_first` to register, 350 ps |
| `latency`, `marked` to `lat_max` | as `mark_hit`, two cycles | as `mark_first`, two cycles | as `mark_first`, two cycles |

Register reads go round every slice within one `ref_ck` cycle, because `reg_rdata` is registered
on the edge after `reg_addr`. Each slice returns the word of its lane that `read_addr`
(`reg_addr[3:0]`) selects, and `rx_common` picks the lane:

| path | outside | in `rx_common` | wire | in `rx_slice` | wire | in `rx_common` |
|---|---|---|---|---|---|---|
| `reg_addr` to `reg_rdata` | 3000 ps | to `read_addr`, 1000 ps | 500 ps | `read_addr` to `read_data`, 1500 ps | 500 ps | `read_data` to register, 3500 ps |

The results behind `read_data` hold still while they are read, as the other held results do, so
in the slice they keep the `rx_wck` bound of the held ports (300 ps outside) and the two clocks are
not timed against each other there.

`lat_max` gets two cycles because the slices read it only at the VERIFY command, words after the
latencies settle. `rx_q` arrives 20 to 100 ps after `rx_ck2` rises and is taken on its falling edge.
`tx_d` leaves on `tx_ck2` falling with 150 ps outside. `tx_ck_en` must settle within 185 ps of
`tx_fck2` at the port: `tx_clk`'s first retime flop takes it on fck4 two root periods (250 ps) after
the fck4 edge that raised `tx_fck2`, less that divider (37 ps) and the flop's setup (26 ps) at slow.
Its budget and `tx_rst_n`'s count from the clocks at the ports, not from the registers' mean
arrival, because the flops at the other end sit in `tx_clk`, outside the block's tree. The block's
outputs are still left unbuffered. `tx_park`, `tx_drv_en` and `tx_half` are static and count as
1 GHz ports on `tx_fwck`. Every input is driven by a BUFx4 and every output loads 2 fF.

`tx_d` leaves on `tx_ck2` falling with 150 ps outside. `tx_ck_en` must reach the gate within one
CK8T period (125 ps) of `tx_fck2`, because the gate retimes it on a CK8T edge, and the block's
outputs are left unbuffered for it. `tx_park`, `tx_drv_en` and `tx_half` are static and count as
1 GHz ports on `tx_fwck`. `cks_gate` leaves the slice's gate flop on `rx_fck2` and gets 200 ps,
because the PI's retime flop takes it on the next rising edge of the free fck4, 250 ps less the
fck2 divider's delay after `rx_fck2` rises. The gate request enters `rx_fck2` through a two-flop
synchroniser with a bound of 500 ps. Every input is driven by a BUFx4 and every output loads 2 fF.

## Figures

`tx_logic` ran through `bench/flow.py tx_logic` on 33002f9 with three threads (`FLOW_CORES=3`) in
9.4 minutes of wall time, beside other work (a load of about 7 on 8 cores at its start and end).
`rx_slice` and `rx_common` ran on cdc9ae1 through `bench/flow.py`, one after the other with three
threads (`FLOW_CORES=3`) at `nice -n 5`, on a machine loaded with about 30 runnable processes on its
8 cores. The figures are read from the flow's own reports by `bench/flow.py`'s reader: the slack
after routing and extraction (`6_corners.rpt`), the detailed router's last violation count and the
final slew, capacitance and fanout counts (`6_finish.rpt`). CPU is the bench's `core_minutes` for
the two RX blocks (the flow's whole process tree) and the sum of the flow steps' own CPU times for
`tx_logic`.

| block | commit | cells after synthesis | setup slack, slow | hold slack, fast | setup slack, fast | hold slack, slow | route DRC | slew, cap, fanout | CPU min | of which routing | wall min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tx_logic` | 33002f9 | 7,782 | 53.3 ps | 15.6 ps | 88.6 ps | 28.1 ps | 0 | 0, 0, 0 | 17.0 | 10.8 | 9.4 |
| `rx_slice` | cdc9ae1 | 11,277 | 20.5 ps | 7.4 ps | 122.1 ps | 7.2 ps | 0 | 0, 0, 0 | 27.2 | 17.4 | 13.4 |
| `rx_common` | cdc9ae1 | 6,127 | 53.7 ps | 7.5 ps | 165.7 ps | 21.2 ps | 0 | 0, 0, 0 | 18.0 | 12.0 | 10.5 |

With the half-speed edge search in `eye_search` (R2-4, fcc16b7), `rx_slice` through `bench/flow.py
rx_slice` (three threads, beside a CI run): setup slack 34.1 ps at slow, hold slack 8.3 ps at fast,
0 route DRC and 0 slew, capacitance and fanout violations, 28.2 core-minutes, 13.7 minutes of wall
time.

With the idle in whole blocks and each lane's gate on its free-running `rx_fck2` (the RTL of
4a4eb26), the two RX blocks ran through `bench/flow.py rx_slice` and then `bench/flow.py rx_common`,
one at a time with two threads (`FLOW_CORES=2`):

| block | cells after synthesis | setup slack, slow | hold slack, fast | setup slack, fast | hold slack, slow | route DRC | slew, cap, fanout | CPU min | wall min |
|---|---|---|---|---|---|---|---|---|---|
| `rx_slice` | 11,036 | 19.7 ps | 7.7 ps | 123.7 ps | 17.1 ps | 0 | 0, 0, 0 | 24.1 | 14.4 |
| `rx_common` | 7,576 | 41.9 ps | 8.3 ps | 181.2 ps | 19.7 ps | 0 | 0, 0, 0 | 19.9 | 11.6 |

In the routed slice `cks_gate` leaves 74 to 159 ps after `rx_fck2` reaches the block (the fast
corner's shortest path to the slow corner's longest, the clock tree's 19 to 33 ps included), 74 ps
inside its budget at slow. The gate request's synchroniser input arrives 37 to 68 ps after `rx_wck`,
well inside its bound.

With one TX reset from `tx_clk` and the gate enable taken halfway through the free word (4916081),
`tx_logic` through `FLOW_CORES=2 python3 bench/flow.py tx_logic`, run alone: setup slack 45.6 ps at
slow and 112.5 ps at fast, hold slack 26.4 ps at slow and 13.7 ps at fast, 0 route DRC and 0 slew,
capacitance and fanout violations, 18.4 core-minutes, 10.8 minutes of wall time. `tx_ck_en` leaves
95.5 ps after `tx_fck2` at slow and 56.7 ps at fast (slack 89.5 and 128.3 ps against its 185 ps),
and `tx_rst_n`'s release meets recovery with 67.8 and 112.5 ps. The run before it, with the reset
counted from a rising edge (c34bd35), failed recovery by 24.3 and 29.1 ps (see the failures
document) and took 21.8 core-minutes.

Before these, on the RTL of 585f21d: `tx_logic` 44.2 / 14.0 ps (setup at slow / hold at fast) in
25.0 CPU-minutes with one thread, `rx_slice` 37.3 / 11.8 ps in 33.2, and `rx_common` unfinished
(see Cost).

## Cost

The bench is meant to cost 30 core-minutes and each block 15 minutes on 8 cores. It costs far
more, and detailed routing is most of it. At 40 % utilisation and `PLACE_DENSITY` 0.60, `rx_slice`
took 47 CPU-minutes, 37 of them in detailed routing, whose first pass left 2,501 violations (M2
and M3 spacing and end-of-line rules) that took several passes to clear (14.4 ps of setup slack at
slow, 11.3 ps of hold at fast, no violation left). At 30 % and 0.45 it took 33 CPU-minutes, 21 in
detailed routing (585f21d, two threads). On cdc9ae1 it took 27 CPU-minutes with three threads,
although synthesis now gives 11,277 cells instead of 9,989 (the idle, wake and half-speed logic and
the read-back mux): the first pass left 2,874 violations, cleared in a few cheap passes, and the
slice has 345 ports fewer than before. Spreading the cells further (`PLACE_DENSITY` 0.35) gave
no gain clear of the machine's changing load and took 12 ps from the slice's setup slack (see the
failures document, Logic flow), so both RX blocks keep 0.45.

`rx_common` did not finish detailed routing while `regs` took every lane's 16 words as ports
(6,806 ports on every track of a 90 x 90 um die, 10.5 CPU-minutes of pin access alone). Each slice
now returns one word at `read_addr`, so the block has 6,127 cells and 1,192 ports on a 54 x 54 um
die. It routes in 12 CPU-minutes, whose pin access takes 1.3 minutes in global and 1.3 in detailed
routing.

`tx_logic` took 21.6 CPU-minutes at 30 % and 0.45 with no padding (4cb6087, `FLOW_CORES=3`, bench
`flow`), 15.2 of them in routing. Its pin access took 2.2 minutes in global routing and 2.0 in
detailed routing, and the detailed router's first pass left 1,720 violations. One site of padding
each side of every cell brings each pin access under half a minute, and with 25 % and 0.40 as well
(33002f9) the block took 17.0 CPU-minutes, 10.8 in routing, under about the same machine load. The
first pass still leaves about 1,550 violations, and its first two passes are most of what remains.
The repair after the tree spends about 80 s more than it needs: it retries the hold of one sideband
synchroniser flop, a few ps short of the 10 ps margin, for some 800 iterations. ABC mapped against
1000 ps instead of 500 gave the same netlist, bit for bit, and a second run of the flow on it the
same slack with 17.7 CPU-minutes.
