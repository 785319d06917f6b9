# Logic bench

The logic bench runs the lane logic (`rtl/`, top `lane_logic`) inside the real-number models of all
17 lanes and checks how each bring-up ends. The loops close as they do in the product. Offset
calibration runs through the slicer models, the eye search through the PI and slicer models,
alignment and deskew through the gear, the FIFO and the deskew delay lines, and the two dies talk
only through the delayed sideband. Every case is one simulation that ends in a stated outcome (state,
status, failing and remapped lane, errors, words), and the bench compares what each lane received
against the bits that lane's serialiser took. A second part runs `lane_logic` alone in Icarus and
checks every output bit for X or Z around reset.

The bench runs on the stated nominal parameter set `tests/cases/model_params_nominal.txt`, not on a
measured corner. None of its values is measured (see the model document), so the bench shows that
the logic and the models work together. It says nothing about the design's margins.

## Running it

`python3 bench/logic.py` builds `model/logic_tb.sv` with `rtl/*.sv` and the block models (Verilator
5.046, `--binary --timing`, one build), runs the seventeen cases and the reset test, at most four
simulator processes at a time (`LOGIC_JOBS=2` for two), and prints its figures as `name = number`. It works in `$SIGNOFF_DIR`,
or in `build/logicbench` of the checkout it runs in when run by hand (a planted fault's copy too). No corner bears on it.

| figure | meaning |
|---|---|
| `failures` | failed checks, plus one for every case that could not run |
| `checks` | checks made, in the cases, the bench's own self-tests and the coverage of divider states |
| `reset_unknown_outputs` | output bits of `lane_logic` found X or Z in the reset test |
| `reset_outputs_checked` | output bits checked in the reset test |
| `CASE_state`, `CASE_status`, `CASE_remap`, `CASE_failing_lane` | how the case ended (information) |
| `CASE_bench_errors`, `CASE_bench_bits`, `CASE_word_errors`, `CASE_words` | the bench's own comparisons over the product lanes (information) |
| `CASE_checker_errors`, `CASE_checker_bits` | the logic's checkers over the check window (information) |
| `CASE_tie_lanes`, `CASE_active_words_between_idles`, `CASE_command_spare_words` | the idles: lanes placed at a tie, words of data between two idles with CTRL[9] held, and the fewest words any die had left before its block end when it took a command (information) |
| `CASE_sim_us`, `CASE_wall_s` | simulated time and wall time of the case (information) |
| `core_minutes` | CPU time of the bench's child processes, the builds included (information) |

The bench checks its tools first (`verilator` 5.046, `iverilog` and `vvp` 13). A missing or wrong
tool, or a build that fails, ends it with no figure and a non-zero exit. A case that asserts in a
model, exits non-zero, prints no result or an unparsed one, or runs past 900 s of wall time counts
as a failure, and the bench then exits non-zero after printing its figures. Failed checks alone
leave the exit at 0, because the sign-off judges the bench by its `failures` row.
`python3 bench/logic.py --self-test` runs only the bench's own known answers. `--case NAME`
(repeatable) runs single cases with the build and the reset test, and no coverage of divider states.
Such a run judges itself: when any check fails it ends with the line `logic: N checks failed` and
exit 1, and with exit 0 and no such line otherwise.

## The testbench

`model/logic_tb.sv` holds the same bench sources as the model bench: CK8T with 0.2 ps of seeded
jitter, the 100 MHz reference, both resets falling at 1 ns and rising at 50 ns, the aggressor
streams and the 3 ns sideband. It instantiates `lane_logic` and the model of every lane, and reads
`agg_src` from `model/ondrel_model.sv`. Each case gets its own set-up file, written by
`bench/logic.py`. It holds the model bench's draws (skews, slicer mismatch, seeds, from seed
20261221), the divider start states of the case and the case's own values, named `tb_*`.

From the entry of DESKEW on, the bench records three things for every lane:

- the bits each serialiser took from `tx_d` at `tx_ck2` rising, bit 0 first;
- the bits the demultiplexers gave on `rx_q` at each `rx_ck2` falling edge, `rx_q[0]` first, so
  even positions are always even-slicer decisions;
- the word at each checker's input (`aligned_word` inside each `rx_slice`, read hierarchically because
  the logic has no data port yet) at each `rx_wck` falling edge.

The marker word 16'h5A3C is sent twice in DESKEW and occurs nowhere else before CHECK. Its first
position in the transmitted and in the received bits fixes the bit offset between the two streams,
and every received bit from the start of the record is then compared. The marker's bit 0 is an even
TX bit, so the lane is in the right eye exactly when the marker starts at an even received position
(the even slicer takes the even TX bits). At the checker, the second marker must reach every product
lane in the same `rx_wck` cycle. From there on, word k must equal the transmitted word k places after
the second marker, so every received word is compared with its transmitted word at the aligned
latency.

Checks made in every case that ends in ACTIVE:

| check | on |
|---|---|
| state, status and remapped lane as stated; STATUS agrees with the ports | the case |
| TRAIN_TIME within 3 `ref_ck` cycles of the bench's own count | the case |
| clock detect counts 123 to 127 in its last window | the case |
| FAILED and PRODUCT name exactly the lanes expected, and the remapped lane failed in the stated step | the case |
| TX parks only the remapped lane (or the unused spare), and every physical lane carries the generator of its product lane | the case |
| valid, both slicers calibrated, eye centred, checked, aligned, carries product (LSTAT) | each product lane |
| slip even; latency plus deskew delay equal on every lane | each product lane |
| both markers sent and received; marker at an even received bit | each product lane |
| bench comparison error-free over at least 8,192 bits | each product lane |
| second marker at the checker in the same word as every lane; every word equal to its transmitted word, at least 600 words | each product lane |
| checker snapshot taken on entering ACTIVE, no error | each product lane |
| the hop flag agrees with the move of the code between TRAIN and the end (none, or 96 to 160 codes) | each product lane |
| WORDS counts from the aligned marker | the case |

A case that ends in FAIL checks its state and status, that `link_active` is low and every TX lane
is parked, that no lane is named for a clock failure, and when the failure came.

## Cases

| case | stimulus | stated outcome |
|---|---|---|
| `train` | the model bench's set-up, then an idle with IDLE = 0 and two back to back with CTRL[9] held | ACTIVE, status 0, no remap; the idles below |
| `cal_timeout` | slicer 23 (lane 11, odd) offset by -1.5 positive trim ranges (-137 mV) | its search ends in its own time-out (status 3), lane 11 remapped in CAL, spare trained, ACTIVE |
| `dead_lane` | lane 5's slicers read a pad held at 0 V from time 0 | lane 5 fails TRAIN with eye status 2 (no passing code), remapped, ACTIVE |
| `dead_at_check` | lane 12's slicers read a pad held at 0 V from 100 ns into CHECK | lane 12 fails CHECK, remapped, the check runs again, ACTIVE |
| `clock_absent` | no forwarded clock | FAIL, status 1, at the 10 us clock-detect time-out, count 0 |
| `clock_6g4` | forwarded clock at 6.4 GHz | FAIL, status 1, count 100 a window |
| `clock_4g8` | forwarded clock at 4.8 GHz | FAIL, status 1, count 75 a window |
| `clock_late` | forwarded clock starting 5 us after reset release | calibration within two windows of the clock's start, then ACTIVE |
| `clock_late_0u4` | the same at 0.4 us, divider start states of seed 2 | the same |
| `clock_late_2u0` | the same at 2.0 us, seed 3 | the same |
| `clock_late_8u0` | the same at 8.0 us, seed 5 | the same |
| `clock_stop` | forwarded clock stopping 1 us into TRAIN | FAIL, status 2, within two windows of the stop |
| `second_eye` | skews that put the odd eye first in the code scan on every lane, the clock lane moved for ties, then an idle with IDLE = 65535 | at least one lane finds the odd eye first; every lane ends in the even eye with an even slip (DR-18); the ties and the idle below |
| `half_0` | half speed (CTRL[8] at the restart), every post-PI divider started at 0, then two idles back to back with CTRL[9] held | both dies at half speed, ACTIVE, and still ACTIVE with status 0 three clock-detector windows (3 us) later (DR-25, DR-26); every word and bit equal as in the full-rate cases, the slip's parity free (DR-3), the edge search's window and the code against the bench's half-speed prediction (R2-4); the idles below |
| `half_1` | the same with every post-PI divider started at 1, the clock lane moved for ties, then an idle with IDLE = 0 | the same; the ties and the idle below |
| `prbs23` | PRBS23, TX generators set 200 words ahead of their run of 23 ones at the entry of CHECK | the run is sent and its all-ones word reaches the locked checker; ACTIVE, no error |
| `prbs31` | the same for PRBS31 and its run of 31 ones | the same |

**Dead lanes.** Lanes 5 and 12 each carry a second `rx_lane` on the same clocks and trims, whose
slicers read a pad held at `pad_low_v` (0 V). While the lane is dead its `rx_q` comes from that
receiver. The second receiver is clocked only in the case that uses it, so the other cases do not
pay for it. With the slicer inputs at 0 V the calibration still converges (it does not look at the
pad), and the lane fails the first step that uses data.

**Calibration that cannot converge.** The offset lies beyond what the positive trim can cancel, so
the search saturates and its check at full scale fails every time. The bench checks slicer status 3,
a trim with the sign the offset needs, and that CAL ended between 0.512 us (the 512-word search
time-out) and 1.5 us, before the step's own 2 us time-out. The trim left behind is wherever the last
search stood (0x3F in the run below), as the logic document says.

**Clocks.** The forwarded clock is the model's `clk_rx` output, or a bench clock at the wrong rate,
through a gate that changes only while the clock is low. The wrong-rate cases are the two aliases of
DR-19. Counting CKRX/64 edges in the reference domain would read 4.8 GHz as 25 a microsecond and
6.4 GHz as none, while the Gray counter must read 75 and 100. These two cases write TO_CLOCK = 400
(4 us) before the bring-up, with the hold and restart of CTRL, to save 12 us of simulation. Three
failing 1 us windows are then seen. `clock_absent` keeps the default 10 us time-out and checks it.

**Late clock.** The forwarded clock starts inside the first clock-detect window (0.4 us), in the
middle of a later one (2.0 us), between two windows in the middle of the time-out (5 us) and late in
the 10 us time-out (8.0 us, passing in the window that ends at 9.26 us). The three added runs draw
their divider start states from fixed seeds outside the plan below. Each of these seeds starts the
word clock's last divider at 0, so `rx_wck` first rises only when the clock arrives, which is when
the decoder's reset used to take effect (see the logic's failures, DR-30). The `clock_late` case's
own word-clock state starts at 1, and its first value is an `rx_wck` edge at time 0. On the logic
of 584ee48 with the present PI model, each of the three added runs stops at the first CKS edges
after its clock starts.

**The second eye.** Which eye a code falls in depends only on where the even slicer samples: dividers
rotate the word by an even number of bits and do not change it. The bench predicts the even eye's
centre code from the parameter file. An even TX bit leaves on a CK8T falling edge after the mean
`ser_ckfall_*` delay, its pad crossing follows after the victim step's 50 % time, and its centre is
half a UI later. The even slicer samples at `ckrx_rise_delay_ps + p0_delay_ps + skew + pi_rise(code)
+ slicer_delay_ps` after the same edge (one UI more when `ckrx_rise_from` is +1). In `second_eye`,
each lane's skew puts that centre at codes 188 to 198. The odd eye then covers the low codes, which
the scan meets first, and because the scan keeps the first of two equal windows, the even eye wins
only when it is strictly wider. In `train`, the prediction is checked against the trained codes of
all 16 product lanes and must lie within 6 codes (it lay within 2).

**The half-speed eye.** At half speed bits leave on the root clock's edges, which follow CK8T
rising edges by `half_tx_delay_ps` and the TX root gate, and both slicers sample
`half_sample_delay_ps` after CKS rising edges one bit apart. The bench predicts the centre code of
the one 125 ps eye from these and the same channel and clock delays as above. In `half_0` and
`half_1` every product lane must read back the edge search's window (255 codes, the code 127 past
the window start) and a code within 6 codes of that prediction.

**Idle and wake.** Once ACTIVE, a case runs the idles that its plan names (`tb_idle_plan`). In
each, the reference moves by 20 mV and the clock-to-data skew by 5 ps once every product lane's CKS
is gated, and both go back after the wake.

| idle | cases | how it ends |
|---|---|---|
| `cleared` | `train`, `half_1` | IDLE = 0, and CTRL[9] cleared a block after S |
| `timer_65535` | `second_eye` | IDLE = 65535, and CTRL[9] cleared a block after S |
| `held_1`, `held_2` | `train`, `half_0` | IDLE = 1 with CTRL[9] held, so two idles of one block follow each other, and CTRL[9] is cleared inside the second |

After each idle the bench checks that the sequencer is back in ACTIVE with status 0, and that:

- both dies took the same block ends S and W (read in `rx_common` and `tx_ctrl`), W - S being a
  whole number of blocks, exactly one for the held idles and one or two more than the blocks that
  passed before the clear otherwise.
- the TX root clock stopped between a bit 15 and the next bit 0 for W - S words and one bit, within
  a quarter of a bit, and the checkers held for W - S words.
- every product lane skipped a nonzero multiple of 64 CKS pulses.
- every product lane's FIFO wrote at least one word after the last data word before its gate
  closed (the stop margin, read from the FIFO's four entries while the gate holds them).
- every product lane's first data bit reached its sampler at least a word after its gate opened
  (the wake margin: the TX root's first edge after the pause plus the bit's flight to the middle of
  its eye at the pad, `tb_flight_ps`, against the PI's first CKS edge after the gate).
- every product lane's checker took its first word after the hold without error.

Across the idles of a case, no checker error may come between the snapshots before and after, on at
least 1,600 more bits, and every product lane keeps its slip and FIFO fill. With CTRL[9] held, the
second idle must start at least a block after the first one's W, and no third idle may follow once
CTRL[9] is cleared. The bench prints the fewest words any die had left before its block end when
it took a command (`command_spare_words`).

**Ties.** Training puts every lane's CKS at its eye, so a lane's skew moves its code but not where
CKS falls against `rx_wck`. Where a lane's `rx_fck2` rising edges fall after the `rx_wck` edges on
which its gate request changes is set by the eye's place against the clock lane, modulo a CKS
period, and by the lane's free divider state, which picks one of four CKS edges. In `second_eye`
and `half_1` the bench moves the clock lane's delays (`ckrx_rise_delay_ps` and
`ckrx_fall_delay_ps`, in a parameter file of the case) by its own prediction of that phase, -17.5
ps at full rate and +42.5 ps at half speed on the nominal set, so that the phase becomes 0. The
free divider states are spread over the lanes, so about a quarter of them see an `rx_fck2` edge
within 10 ps of the change, and at least 4 must. Before the idle the bench measures each such
lane's phase and gives it a skew drift that puts the edge 2 ps after the change, 2 ps before it,
or on it (within the CK8T jitter, 0.2 ps rms an edge). Inside the gate two of the groups move 4 ps
to the other side in place of the usual 5 ps drift:

| group | `rx_fck2` edge at the request's rise | at its fall |
|---|---|---|
| 1 | 2 ps after | 2 ps after |
| 2 | 2 ps before | 2 ps before |
| 3 | 2 ps after | 2 ps before |
| 4 | 2 ps before | 2 ps after |
| 5 | on it | on it |

An edge 2 ps after the change takes it, and one 2 ps before leaves it to the next edge, so groups 1
to 4 run every combination of the two ways the synchroniser can resolve the rise and the fall. The
bench reads the synchroniser's output 750 ps after each change, between the two edges it can take
the change on, and checks that it went the expected way. Group 5 is left to the simulator, which
takes a tie at the sampling edge as the old value; the bench prints what it did. All the idle
checks above apply to every group.

**Long runs.** At the entry of CHECK the bench writes each TX generator's register (`hist`, a plain
hierarchical deposit between two word clock edges) with the state that puts its run of ones 200
words later. The checker has locked by then, and the check window is still open when the run comes. For PRBS23 the
run starts at word phase 0 or 9 to 15, the phases at which 23 ones hold a whole all-ones word. For
PRBS31 it starts at every phase from 0 to 15 over the lanes. The bench checks that the TX sent the
run and that a 16'hFFFF word reached each checker while it was locked. The checker errors, the bench
comparison and the window must all stay clean.

## Divider start states

The k-th full-rate case that reaches ACTIVE (eight of them) takes word-clock divider state k (the three
`wck_div_start` bits), TX divider state k mod 4, and gives lane L the RX divider state (L + k) mod 4
and the state (3L + k) mod 4 of the free divider pair beside its PI. Over the eight cases every
start state of the TX dividers (4), the RX lane dividers (4, spread over every lane), the free
dividers (4) and the word-clock divider (8) runs with every product lane's words equal to the
transmitted ones. A coverage check for each kind of divider counts only the states of cases in which every word
of every product lane was equal. The three seeded late-clock runs lie outside this plan and its
coverage, and so do the half-speed cases, which keep the model bench's draws and set only their
post-PI dividers, and in `half_1` the free dividers (state L mod 4 on lane L).

The TX die's free divider pair starts (k + k // 4) mod 4 states away from the serialiser's, and its
half-speed divider and the free twin start at k mod 2 and k // 2 mod 2. `ser8`'s reset synchroniser
presets every TX divider and releases them together, so these offsets must leave no trace: the
coverage counts every offset between the chains (4, `tx_chain_offsets`) in cases whose words were
all equal. With the nominal set on the RTL and models of 6f6ab2e (`LOGIC_JOBS=2 python3
bench/logic.py`, models, not transistors) the bench made 2,646 checks with no failure, found 0
unknown bits in 29,241 in the reset test, and covered all four offsets.

## Reset test

`model/logic_reset_tb.sv` runs `lane_logic` alone in Icarus 13 (`iverilog -g2012`, `vvp`). Every
input is driven to a known level, and the sideband loops back with 3 ns of delay. Both resets fall
from 1 to 0 at 1 ns. A reset held low from time 0 gives Icarus no edge, and the flops then stay
unknown. The 2,798 output bits are checked at seven points:

| point | clocks |
|---|---|
| resets held, before any clock edge | none |
| resets held, 200 ns later | all running (`tx_ck2`, `rx_wck`, 17 `rx_ck2`, `ref_ck`) |
| 20 ns, 200 ns, 1 us and 1.6 us after release (BIAS, CLKDET, then CAL) | all running |
| after the register read-back | `ref_ck` only |

The read-back addresses every register (0x000 to 0x019 and 0x100 to 0x20F, 298 addresses) one
reference cycle apart, and checks all 32 bits of each `reg_rdata`. All of these bits count in
`reset_outputs_checked` (7 x 2,798 + 298 x 32 = 29,122). The test's counter is checked on a
known vector (three X and two Z) and must read 5. A second run with `+no_edge` holds the resets low
from time 0 without an edge and must find unknown outputs (2,795 of the 2,798, all but the three
constant outputs). That shows the test can see them.

## Self-tests

Each simulation first checks the bench's own measurements on known answers. A framed PRBS7 stream
is received 37 bits late with 3 flipped bits and 90 bits late with none; the marker position,
error count and offset parity must come out right, a stream without the marker must give none,
and a run of 23 ones must be read at its place and length. The stop margin's reader must find a
word 0, 2 and 3 entries back in a FIFO of known entries, and none when it is absent, and a time
must be taken to the nearest 500 ps edge on either side. The Python part checks its figure
parser on a garbled and a missing figure, and its classification of a case that asserts, exits
non-zero, lacks or garbles a figure, or runs past its limit. It also checks the generator deposits,
by running the register forward to its run at the intended bit and word phase, and the even-eye
prediction, on a synthetic link with a known centre code and on both `ckrx_rise_from` edges. On
the same link it checks the predicted `rx_fck2` phase at both speeds (16.25 and 90 ps), that the
tie shift brings it to 0 and stays within half a period, and the flight of a bit at both speeds.
Finally
it checks that the divider plan covers every state and that its coverage count misses a state that
is left out.

## Results

Run by hand: `LOGIC_JOBS=4 python3 bench/logic.py` at 263128e, on the nominal parameter set
(models, not transistors). Bench bits are those compared by the bench over the 16 product lanes,
and checker bits are those counted by the logic's checkers in the check window.

| case | state, status | remap | bench errors / bits | word errors / words | checker errors / bits | lanes hopped | sim us | wall s |
|---|---|---|---|---|---|---|---|---|
| `train` | 8, 0 | none | 0 / 477,588 | 0 / 26,832 | 0 / 142,512 | 8 | 8.75 | 53.1 |
| `cal_timeout` | 8, 0 | 11 | 0 / 480,276 | 0 / 27,008 | 0 / 142,544 | 7 | 9.32 | 53.3 |
| `dead_lane` | 8, 0 | 5 | 0 / 477,720 | 0 / 26,848 | 0 / 142,560 | 9 | 8.92 | 53.3 |
| `dead_at_check` | 8, 0 | 12 | 0 / 656,788 | 0 / 38,032 | 0 / 142,544 | 9 | 9.38 | 56.5 |
| `clock_absent` | 15, 1 (count 0) | | | | | | 10.80 | 3.0 |
| `clock_6g4` | 15, 1 (count 100) | | | | | | 4.87 | 18.8 |
| `clock_4g8` | 15, 1 (count 75) | | | | | | 4.87 | 16.6 |
| `clock_late` | 8, 0 | none | 0 / 477,582 | 0 / 26,832 | 0 / 142,496 | 9 | 13.84 | 52.1 |
| `clock_late_0u4` | 8, 0 | none | 0 / 477,580 | 0 / 26,832 | 0 / 142,576 | 8 | 9.67 | 51.5 |
| `clock_late_2u0` | 8, 0 | none | 0 / 477,586 | 0 / 26,832 | 0 / 142,512 | 9 | 10.84 | 52.9 |
| `clock_late_8u0` | 8, 0 | none | 0 / 477,590 | 0 / 26,832 | 0 / 142,560 | 8 | 16.54 | 55.9 |
| `clock_stop` | 15, 2 (count 21) | | | | | | 3.81 | 13.8 |
| `second_eye` | 8, 0 | none | 0 / 477,712 | 0 / 26,864 | 0 / 142,544 | 16 | 8.84 | 45.7 |
| `prbs23` | 8, 0 | none | 0 / 477,716 | 0 / 26,848 | 0 / 142,336 | 9 | 8.97 | 51.1 |
| `prbs31` | 8, 0 | none | 0 / 477,588 | 0 / 26,832 | 0 / 142,240 | 8 | 8.80 | 48.5 |

The run made 2,169 checks with no failure, and the reset test found 0 unknown bits in 29,122. In
every case that reached ACTIVE, between 7 and 9 of the 16 product lanes first centred in the odd eye
and hopped, so the path of DR-18 runs in every training, and in `second_eye` all 16 did. The status 1
failures came 10.01 us (and 4.01 us with TO_CLOCK = 400) after CLKDET. The stopped clock was seen
0.86 us after the stop. Calibration started 1.88 us after the clock in `clock_late_0u4` and 1.28 us
after it in the other three late-clock runs. The search that could not converge ended its CAL step
after 0.63 us and left trim 0x3F. The bench's prediction of the even eye lay within 2 codes of the
trained centres.

### Idle, wake and half speed

Run by hand: `SIGNOFF_DIR=DIR LOGIC_JOBS=2 python3 bench/logic.py` at acea223, on the nominal
parameter set (models, not transistors). It made 3,237 checks with no failure, the reset test found
0 unknown bits in 29,241, and every TX (4), RX lane (4), free divider (4) and word-clock (8) start
state was covered. The same command at 080020b, where the RX idle block and the lane gate are
modules of their own (`rx_idle`, `lane_gate`) so that the transistor wake deck can run them, made
3,238 checks with no failure and the same reset test and coverage, in 18.45 core-minutes. Every other case ended as stated, with no bench, word or
checker error. The cases with idles:

| case | state, status | bench errors / bits | word errors / words | checker errors / bits | lanes hopped | train us | sim us | wall s |
|---|---|---|---|---|---|---|---|---|
| `train` | 8, 0 | 0 / 477,588 | 0 / 26,816 | 0 / 142,560 | 8 | 7.66 | 14.82 | 81.5 |
| `second_eye` | 8, 0 | 0 / 477,712 | 0 / 26,848 | 0 / 142,560 | 16 | 7.77 | 11.86 | 56.5 |
| `half_0` | 8, 0 | 0 / 314,533 | 0 / 17,856 | 0 / 137,424 | 0 | 10.48 | 20.25 | 85.1 |
| `half_1` | 8, 0 | 0 / 314,516 | 0 / 17,856 | 0 / 137,456 | 0 | 10.40 | 18.12 | 72.9 |

| idle | case | S, W (words) | TX root stopped | checkers held | CKS pulses gated a lane | stop margin | wake margin | words to spare, TX idle / wake |
|---|---|---|---|---|---|---|---|---|
| `cleared` | `train` | 3072, 3584 | 512.062 ns | 512 | 3,968 | 4 or more | 4.25 to 5.63 | 202 / 204 |
| `held_1` | `train` | 5120, 5376 | 256.063 ns | 256 | 1,920 | 4 or more | 4.25 to 5.63 | 200 / 196 |
| `held_2` | `train` | 5888, 6144 | 256.063 ns | 256 | 1,920 | 4 or more | 4.25 to 5.63 | 178 / 204 |
| `timer_65535` | `second_eye` | 3072, 3584 | 512.062 ns | 512 | 3,968 | 4 or more | 4.76 to 5.26 | 202 / 204 |
| `held_1` | `half_0` | 3328, 3584 | 512.125 ns | 256 | 3,840 | 4 or more | 4.82 to 6.01 | 118 / 219 |
| `held_2` | `half_0` | 4096, 4352 | 512.125 ns | 256 | 3,840 | 4 or more | 4.82 to 6.01 | 206 / 217 |
| `cleared` | `half_1` | 3328, 3840 | 1024.125 ns | 512 | 7,936 | 4 or more | 4.76 to 6.01 | 103 / 220 |

Every product lane kept its slip and FIFO fill (2 on some lanes, 3 on the others), took its first
word after every wake without error and counted no checker error across its case's idles, with 20
mV and 5 ps of drift inside each gate. The margins are in words. With CTRL[9] held, 512 words of data
(two blocks) lay between the two idles at both speeds, and no third idle followed. The RX took
every command 21 to 28 words earlier than the TX (`command_spare_words` 178 at full rate, 103 at
half speed).

The ties: in `second_eye` the bench's prediction put the four tied lanes' `rx_fck2` edges 0.07 ps
and 0.00 ps from their `rx_wck` edges before any drift, and in `half_1` its five within 1.8 ps. The
drifts that placed them were 1.2 to 2.8 ps. Groups 1 to 4 took the rise and the fall on the edges
expected, at both speeds. Group 5 (lane 15 of `half_1`, 0.18 ps after the edge once placed) was
taken an edge later at the rise and at the fall.

The whole run took 485.1 s of wall time and 15.85 core-minutes with two simulator processes, against
15.73 at 16a40bd with one idle in each of two cases. The four cases with idles took 296 s of the
843.6 s of simulation, against 250 s at 16a40bd.

## Cost

The idles run on the product's block of 256 words. A shorter block would need a second Verilator
build (about 100 CPU seconds) so that the product's block still runs once, which is more than the
idles add (about 46 CPU seconds against the single idles of 16a40bd), so the bench builds the
product's block only.

The run at 263128e took 221.5 s of wall time with four simulator processes and 12.86 core-minutes
(`core_minutes`, the builds included). The Verilator build took 50.1 s of wall time, about 100 CPU
seconds. The machine carried no other load before the run (load average near 1).

The same command at 8c1bb9a, before the model changes listed in the failures document, gave every
figure above except the times, and every case log equal line by line apart from the simulator's
own run-time lines. It took 463.5 s and 21.51 core-minutes beside other jobs (load average 13 to
17), and 336.6 s and 20.51 core-minutes while the load rose from 1 to 10. Run side by side, two
simulator processes each (`LOGIC_JOBS=2`) under a load that rose to 30, 8c1bb9a took 552.5 s and
17.88 core-minutes and 263128e took 346.7 s and 11.06 core-minutes. A case's CPU time depends on the
machine's load. `train` on its own took 47 CPU-s at 263128e against 79 at 8c1bb9a, the two started
together on a machine at a load of 5.

A case steps through about a million time steps per simulated microsecond, because each lane's CKS
edges, slicer decisions, retime latch and dividers fall at their own times (about 3.6 steps per UI
and lane). At each step Verilator evaluates all of the model's and the logic's triggers (about 250)
and checks the logic's clocked blocks (about 550) in three or four rounds. In a profile (perf) at
263128e this took 40 % of a case, and the slicers' pad sums about 20 %. A much cheaper case would
need fewer steps, that is, a receiver model that computes its internal edges only when its outputs
are needed.

## Planted fault

`tests/faults/prbs_chk_single_constant_word.patch` makes the checker count every constant word it
sees while locked as 16 errors, as the constant-word rule first read before DR-22. Applied to a copy
of the repository, the bench gives `failures = 3`. `prbs23` and `prbs31` end in FAIL with status 7,
because every product lane's check window sees the all-ones word, and two word-clock states lose
their coverage. The same copy without the patch gives `failures = 0`.

The fault needs only those two cases:

    python3 bench/logic.py --case prbs23 --case prbs31

On a copy of 263128e with the patch applied (`patch -p1`), it printed `prbs23_failures = 1`,
`prbs31_failures = 1` and `logic: 2 checks failed`, and exited 1 after 98 s of wall time and
3.8 core-minutes (`LOGIC_JOBS=4`, the build included). On the same commit without the patch it
exited 0 with `failures = 0` and no `logic:` line, after 91 s and 3.7 core-minutes.

## Simulator notes

- Verilator 5.046 puts `push_back` onto the wrong queue of an array of queues when the array index
  is a loop variable (in `for (l ...) q[l].push_back(x)`, lane 0 grows with every lane's data). The
  bench records each lane in its own generate block.
- A `force` on a flop of the RTL makes Verilator evaluate the logic that depends on it at every NBA
  step of the whole model (a fifth of the run time in a profile here). The bench deposits the TX
  generators' state instead.
- Verilator starts every variable at 0 and sees no edge in that start. The fall of the resets at
  1 ns reaches the reset synchronisers, but each output is reset to the 0 it already holds, so the
  flops behind it take their reset values only at their own clock's first edge.
- Icarus 13's `vvp` crashes on a `for` loop in an automatic task that holds a local queue. The reset
  test builds its address list with a function.
- The register port leaves its reset two `ref_ck` cycles after `rst_n` rises, and a write before
  then is lost. The bench waits four cycles before it writes.
- Verilator evaluates every trigger of the model at every round of every time step, and polls
  every process that waits on an event (a `wait` or an `@` inside a process) at every round as
  well. The models therefore keep their triggers few and their waiting processes fewer: the channel
  reads the lane vectors, so 17 channels share four triggers, the RX record waits on the divider's
  own edge, whose trigger the logic already has, and the PI forks a process for its CKS edges
  instead of keeping one that waits on `pending`. A block that waits inside (`always @(posedge ck)
  begin ... #d ... end`) is such a waiting process, so the models keep `fork ... join_none` for
  their delays.
- A function's local variables are built at each call, queues and strings included. The model
  store's `init()`, called at every access, holds none.
- A dynamic array is indexed through a deque. The step and pulse tables are fixed arrays of 4,096
  samples.
- A `//` comment line whose first word is Verilator is read as a pragma, and an unknown one fails
  the build.
- A bench process woken by a flop of the RTL changing, or by the clock edge that changes it, may
  read that flop's old or new value: reading the gate synchroniser's output in an `always` block
  on that output recorded its fall as a rise. The bench reads the RTL's flops away from their
  clock edges, on the other edge of `rx_wck` or 750 ps after a change.

## What the bench leaves out

- The deskew delays are 0 or 1 word in every case, since every lane of the model has the same
  channel. The idle's timing does not depend on the delay by construction (Idle and wake in the
  logic document), but delays of 2 to 7 words run in no case.
- Idles last one or two blocks. Long idles, with the drift over them, belong to the model bench.
- The wrong-rate cases run with a 4 us clock-detect time-out, as set out above. The default time-out
  is checked only with the clock absent.
- A dead lane is modelled at the slicer inputs by the second receiver. The driver, the line and the
  pads of that lane run on as usual.
- The received words are read inside the lane slices, because the logic has no data port. The
  checker counts, the lane results and the status are read through the register port.
