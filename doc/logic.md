# Lane logic

The lane logic (`rtl/`, top `lane_logic`) holds both dies' digital parts of the Ondrel slice. On the
TX die it makes each lane's PRBS or framing words and hands them to the serialiser 8 bits at a
time. On the RX die it turns each lane's demultiplexed bits back into 16-bit words, moves them onto
the common word clock, calibrates the slicers, centres each lane's interpolator code in its eye,
aligns the words of all lanes and checks them. A sequencer on the RX reference clock runs this
bring-up from reset with no register write, and a register port gives its status and every lane's
results. The two dies share nothing but a 16-bit sideband from the RX to the TX.

All 17 physical lanes (16 product lanes and the spare) run every step in parallel. A product lane
that fails a step is moved to the spare once. Because the spare has been calibrated, trained and
aligned with the others, the move needs no second pass.

## Files

| file | what it holds |
|---|---|
| `lane_logic.sv` | wrapper for the model and the logic bench: `tx_logic`, `rx_common` and 17 `rx_slice` |
| `tx_logic.sv` | the TX die's logic: generators, scatter, sideband end, gear |
| `rx_common.sv` | the RX die's common part: `seq`, `regs`, `clk_det`, `rx_cmd`, `align_common` |
| `rx_slice.sv` | the RX die's logic of one lane, beside its analog |
| `tx_gear.sv` | word clock from `tx_ck2` by a toggle flop, each word taken on `tx_ck2`, 16 bits to 8 on `tx_ck2` falling |
| `prbs_gen.sv` | PRBS7/15/23/31 generator, 16 bits a word |
| `tx_ctrl.sv` | TX end of the sideband: synchroniser, filter, word choice, park |
| `remap.sv` | spare-lane remap, scatter on the TX, gather on the RX |
| `rx_gear.sv` | 8 bits captured on `rx_ck2` falling, 16-bit words on the lane word clock, bit-slip barrel |
| `rx_fifo.sv` | 4-word phase-compensation FIFO, lane word clock to `rx_wck` |
| `prbs_chk.sv` | PRBS checker: seeds once, then runs free; check window; counter snapshot |
| `offset_cal.sv` | one slicer's offset calibration |
| `eye_search.sv` | one lane's code sweep, window search and eye hop |
| `pi_dec.sv` | code to interpolator lines, one step at a time |
| `align.sv` | one lane's slip search, marker latency and deskew delay line |
| `align_common.sv` | marker word count, largest latency, first arrival and the RX word counter |
| `rx_cmd.sv` | `rx_wck` end of the step handshake and of the counter snapshot |
| `rx_idle.sv` | RX end of an idle: block ends S and W, checker hold, the lanes' gate request (in `rx_common`) |
| `lane_gate.sv` | one lane's idle gate: request delay, synchroniser into `rx_fck2`, 16-cycle counter (in `rx_slice`) |
| `clk_det.sv` | clock detect: Gray counter on `rx_wck`, windows on `ref_ck` |
| `seq.sv` | bring-up sequencer |
| `regs.sv` | register port, lane result read-back, sideband to the TX |
| `sync2.sv`, `rst_sync.sv` | two-flop synchroniser, reset synchroniser |

Every file uses `` `timescale 1ps/1fs ``.

## Parts

The logic is split as it is placed (DR-32), and each part is hardened on its own. `tx_logic` is the
TX die's logic. On the RX die, `rx_slice` is hardened once and placed beside each of the 17 lanes,
and `rx_common` holds everything the lanes share. `lane_logic` only wires these together for the
model and the logic bench, with the same ports as before the split.

| part | module | instances | what it holds |
|---|---|---|---|
| TX die | `tx_logic` | 1 | `tx_gear`, 17 `prbs_gen`, `remap` (scatter), `tx_ctrl`, its reset synchronisers |
| RX lane slice | `rx_slice` | 17 | `rx_gear`, `rx_fifo`, two `offset_cal`, `eye_search`, `pi_dec`, `align`, `prbs_chk` |
| RX common | `rx_common` | 1 | `seq`, `regs` (with the gather `remap`), `clk_det`, `rx_cmd`, `align_common`, the reset and result synchronisers |

`rx_common` sends each slice the `rx_wck` reset and each step as `go` with the command and its
settings, all on `rx_wck`. A slice returns `lane_done` and keeps its results, which `regs` reads
while the lane has answered. Two paths cross from the slices to `rx_common` and back within one
`rx_wck` cycle, and the flow's constraints must carry them. The second marker's arrival (`mark_hit`)
is ORed over the lanes into `mark_first`, which each slice's VERIFY state registers. The largest
latency `lat_max` comes from every slice's `latency` and `marked` through a tree of pairwise
maxima, five levels for 17 lanes, and it is only read at the VERIFY command, well after those
settle, so the flow gives it two `rx_wck` cycles.

Cell counts come from yosys 0.69, each part as its own top (`rtl/` at aaae4df). The generic count
is `yosys -p 'read_slang --top X rtl/*.sv; synth -top X; stat'`. The ASAP7 count maps the same
netlist onto the RVT cells of the slow corner, at which the flow synthesises, without the cells
the platform marks as not to use:

```
L=$FLOW_HOME/platforms/asap7/lib/NLDM
SEQ=$L/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
LIBS="-liberty $L/asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz -liberty $L/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz"
LIBS="$LIBS -liberty $L/asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz -liberty $L/asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz -liberty $SEQ"
DU="-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*"
yosys -p "read_slang --top X rtl/*.sv; synth -top X -flatten; dfflibmap -liberty $SEQ $DU; abc $LIBS $DU; opt_clean; stat $LIBS"
```

Keep the yosys script on one line. With line breaks inside `-p` the `abc` step failed here.

| part | generic cells | generic flops | ASAP7 cells | ASAP7 flops | ASAP7 area um^2 | yosys CPU s (ASAP7) |
|---|---|---|---|---|---|---|
| `tx_logic` | 7,190 | 1,185 | 5,772 | 1,185 | 910 | 9 |
| `rx_slice` | 8,325 | 1,225 | 7,877 | 1,225 | 1,091 | 19 |
| `rx_common` | 20,373 | 759 | 10,123 | 759 | 1,321 | 29 |

Every flop has an asynchronous reset and maps onto `DFFASRHQNx1`, the ones on a falling clock edge
included (16 in the slice, 136 in `tx_logic`). The whole logic is one `tx_logic`, one `rx_common`
and 17 `rx_slice`, 169,088 generic cells and 22,769 flops, about the size DR-32 found for the
unsplit `lane_logic`. The largest part to harden is now 10,123 ASAP7 cells. About half of the slice
is `eye_search` (4,003 generic cells), and four fifths of `rx_common` was then `regs` with its
read-back of 17 lanes' results (16,760). That read-back now goes through the slices: `rx_common`
drives the word address to every slice, each returns one 32-bit word, and `regs` picks the lane, so
`rx_common` has 1,192 ports in place of 6,806. The flow's own synthesis (SLVT cells, at cdc9ae1, with
the idle and half-speed logic) gives `rx_common` 6,127 cells and `rx_slice` 11,277 (doc/flow.md).

The split leaves the behaviour as it was. The logic bench gives the same figures and case logs
before and after it (see the bench document), and the model's two cases, `train` and `caltimeout`
(`run_cases` of `bench/model.py` on `tests/cases/model_params_nominal.txt`, the models of fad6ce5),
wrote logs equal line by line with the logic of 584ee48 and of aaae4df, apart from run times.

## Bring-up

After `rst_n` is released the sequencer walks through the states below. Each lane step (CAL to
CHECK) is sent to the lanes with a toggle handshake and ends when every lane that has not failed
yet has answered, or when the step's time-out runs out. The sequencer then looks at the lanes
that carry product data. If none failed it moves on. If exactly one failed, the spare is healthy and
no remap is in place, that lane is moved to the spare, the new mapping is sent to the TX and the
bring-up carries on. A remap made after CHECK runs the check again on the new lane set. Otherwise it stops in FAIL with a
status code and the lowest failing lane. A lane that never answers a step counts as failed.

| `seq_state` | state | what happens |
|---|---|---|
| 0 | RESET | TX parked, `bias_en` low; held here while `CTRL.hold` is set |
| 1 | BIAS | `bias_en` high, wait for the bias to settle |
| 2 | CLKDET | wait for a 1 us window in which the forwarded clock counts 125 +- 2 |
| 3 | CAL | every slicer calibrates, TX still parked |
| 4 | TRAIN | TX sends PRBS; every lane sweeps its code and sets the centre of its widest eye |
| 5 | ALIGN | TX sends the framing word; every lane slips until it matches, hopping to the other eye on an odd slip |
| 6 | DESKEW | a first marker gives each lane's latency L and its delay; a second marker must reach every lane in the same word |
| 7 | CHECK | TX sends PRBS; every checker seeds once and must count a clean window |
| 8 | ACTIVE | `link_active` high; the unused spare is parked; checkers run on |
| 9 | HALF | speed switch at bring-up, between BIAS and CLKDET (Half speed) |
| 10 | IDLE | idle and wake, from and back to ACTIVE (Idle and wake) |
| 15 | FAIL | bring-up stopped; TX parked; `seq_status` says why |

| `seq_status` | meaning |
|---|---|
| 0 | running, or ACTIVE |
| 1 | no passing clock-detect window before its time-out (forwarded clock absent or off rate) |
| 2 | clock lost, a window failed after the clock was detected (in any later state, ACTIVE included) |
| 3 | calibration failed on more product lanes than the spare can cover |
| 4 | training failed (no eye, no failing code, window over 128 codes, or time-out) beyond the spare |
| 5 | alignment failed beyond the spare |
| 6 | deskew failed beyond the spare |
| 7 | check failed beyond the spare |
| 8 | the lanes did not answer an idle step or its wake within TO_CHECK |

The clock monitor keeps running after CLKDET. Any later window outside 125 +- 2 ends the bring-up
(or the active link) with status 2, whatever the lanes are doing, because every RX lane step depends
on that clock.

### Time-outs and waits

All values are in `ref_ck` cycles (10 ns) and are reset defaults of registers, except the first
row. The lane modules also carry two time-outs of their own, counted in `rx_wck` words, so that a
lane ends its step with a stated result well before the sequencer gives up on it.

| step | default | register | on expiry |
|---|---|---|---|
| RESET | 4 | fixed | go to BIAS |
| BIAS | 20 | `WAIT_CFG[15:0]` | go to CLKDET |
| sideband change | 6 | `WAIT_CFG[31:16]` | next lane command is sent |
| CLKDET | 1000 | `TO_CLOCK` | FAIL, status 1 |
| CAL | 200 | `TO_CAL` | lanes not done have failed |
| TRAIN | 1000 | `TO_TRAIN` | lanes not done have failed |
| ALIGN | 200 | `TO_ALIGN` | lanes not done have failed |
| DESKEW, each marker | 50 | `TO_DESKEW` | lanes not done have failed |
| CHECK | 200 | `TO_CHECK` | lanes not done have failed |
| offset calibration search | 512 words | `CAL_CFG[31:16]` | slicer status 3 (time-out), lane failed |
| marker wait in `align` | 200 words | fixed | lane status 5 (no marker) |

A bench that wants other settings for the whole bring-up writes `CTRL` with `hold` and `restart`
set, changes the registers, then clears `hold`. Settings are taken at the start of each lane step,
so a change written while a step starts is not supported.

## TX path

One word clock (`tx_wck`) is made from `tx_ck2` by a toggle flop on its rising edge. Each
physical lane's word is registered on `tx_wck`; `tx_gear` takes it on the `tx_ck2` rising edge that
starts the next word (a whole word after it left the word clock's tree), chooses the byte on
`tx_ck2` rising and sends it on the falling edge after, low byte first. The serialiser captures
`tx_d` on `tx_ck2` rising and sends `d[0]` first, so word bit 0 leaves first. The gear of the first
cut took each word half a 2 GHz period after it changed, which the flow found failing by 422 ps
once the word clock's tree starts behind the divider flop; the present gear adds one word of
latency, and the idle's stop follows it by one word (doc/failures.md, Logic flow).

There is one generator per product lane and one for the spare (used while it trains), each seeded
differently so that neighbours are not correlated. The generators follow x^7+x^6+1,
x^15+x^14+1, x^23+x^18+1 and x^31+x^28+1 with bit 0 of a word first in time. An order change that
leaves the shorter register at zero reloads the seed. The remap scatters the product streams onto
the physical lanes. With lane i remapped, physical lanes below i carry their own stream, lane i is
parked and lane p above i carries product lane p - 1, so the spare carries product lane 15.

`tx_ctrl` takes the sideband through two flops per bit into its free-running word clock and accepts a value once it
has read the same for four words, so a part-way change never acts. The accepted command chooses
each lane's word.

| sideband bits | field |
|---|---|
| [2:0] | command: 0 park, 1 PRBS on all lanes, 2 framing word 16'h00FF, 3 one marker word 16'h5A3C then PRBS, 4 PRBS with the unused spare parked, 5 idle (see Idle and wake) |
| [4:3] | PRBS order: 0 PRBS7, 1 PRBS15, 2 PRBS23, 3 PRBS31 |
| [9:5] | remapped lane |
| [10] | remap valid |
| [14:11] | driver segments en0..en3 (`tx_drv_en` of every lane) |
| [15] | half speed (see Half speed) |

The reset value is 16'h7800 on both dies (parked, PRBS7, all four segments on).

## RX path of one lane

`rx_gear` captures `rx_q` on the lane's `rx_ck2` falling edge into two byte registers (the newer
and the one before). The lane word clock toggles on `rx_ck2` rising, so its rising edge comes half
a 2 GHz period after the bytes settled. The word stage registers the two bytes as a raw word (older
byte in bits 0 to 7), keeps the raw word before it, and the barrel picks 16 bits from the two at
the slip (0 to 15 bits later in time). The 2 GHz stage is therefore two plain byte registers and the
toggle flop. The slip comes from the `rx_wck` domain with a toggle and is taken once the toggle is
through two flops.

`rx_fifo` writes one word per lane word clock into four entries. Its read side starts once the
first write has come through a two-flop synchroniser, which leaves two to three words between the
pointers. Lane clock and `rx_wck` have the same rate; the interpolator moves the lane clock by at
most one 8 GHz period (125 ps), because `pi_dec` steps the code linearly and never wraps from 255
to 0. In an idle the write side stops for a multiple of 4 words while the read side runs on, so the
pointers keep their distance (see Idle and wake).

After the FIFO every lane runs on `rx_wck`. The word passes the deskew delay line in `align` (0 to
7 words) and reaches the checker.

Even word bits always come from the even slicer at slip 0, because `rx_q[0,2,4,6]` are the even
slicer's decisions whatever the dividers' start state. Calibration runs at slip 0 (a CAL command
resets the slip), so it needs no alignment.

### PRBS checker

The checker keeps the last 31 bits. Until it locks it predicts each bit from the received bits, and
it locks after a fully correct word (at least 14 correct predictions) once the correct
predictions since the last miss hold at least 7 ones; a constant word (16'h0000 or 16'hFFFF)
clears that count. Once locked it predicts from its own register and never unlocks, so a slip
shows as errors. Two equal constant words in a row while locked count as 16 errors, since no PRBS
up to order 31 holds 32 equal bits; a single all-ones word of PRBS23 or PRBS31 is fine.

Bits and errors count only while locked. A checker that has not locked since its last reseed
reports errors equal to the bits received, so a stuck lane never reads as clean. A reseed (every
eye-search code) and a check window start (CHECK) clear the counts. The window passes when the
checker locked and counted no error. The counters are read through a snapshot taken on request
(`SNAP`) and on entering ACTIVE.

For PRBS7 and PRBS15 the checker locks two words after a reseed, for PRBS23 and PRBS31 three.

### Offset calibration

Each slicer has its own `offset_cal`; both slicers of a lane calibrate together and `slc_cal`
stays high until both are done. With the input tied to the reference, a majority of ones means the
trip point lies below zero. Each trial sets a trim, waits `discard` words for it to settle and then
takes the majority of the next N decisions, eight decisions a word (the even slicer's are word bits
0, 2, ... 14, the odd slicer's 1, 3, ... 15). The decision word that completes a trial also sets
the next trim, so a trial takes `discard` words plus one word for every eight decisions.

The search first decides the sign at trim 0 (ones give t6 = 0, a positive shift), then tries
magnitude bits t5 to t0 in turn and keeps a bit while the majority still points the same way. A
walk then starts from the last trial. It tries the next code toward the side that trial's majority
points to, and it keeps stepping that way while the decisions stay the same. The first code whose
majority differs from the code before it ends the calibration, so the two codes form a crossing
and the trip point lies between them. We take the code before the crossing (the walk's last code
with the old majority), whose residual is within one trim step of the trip, plus the slicer's
memory. The largest single step measured is 3.94 mV (slow, at the in side's high codes).

The walk only moves one way, so it never comes back to a code it has already tried. Without noise
it usually ends one code after the search. A code whose trip lies within the slicer's memory
(0.25 to 0.5 mV) of zero can answer either way, and the walk then takes one more code. An earlier
rule checked one code either side of the search's result and walked between neighbours until that
check passed, and near such a code it never passed (DR-23).

An offset beyond the trim range drives the search or the walk to full scale. A walk that would
step past code 63 or -63 holds full scale, with the trim's sign as the offset needs, until the
time-out ends it with status 3. The time-out, or a stop from the next step, leaves the trim on the
code the search or the walk had reached.

| slicer status | meaning |
|---|---|
| 0 | never run |
| 1 | searching |
| 2 | converged |
| 3 | time-out (or stopped by the next step) |

N is 16 by default (`CAL_CFG[4:0]`, any value from 1 to 31) and the settle is 8 words, so a trial
takes 10 words. The search and the walk's first step take 8 trials, 80 words after the start, and
every further walk code 10 more. The default time-out of 512 words leaves room for a wrong sign
decision under noise and a long walk back. The noiseless transient benches use N = 1 (slicer
bench) and N = 4 (lane bench).

### Interpolator decoder

`pi_dec` drives both subsets by the decoder rule of the PI: subset A at code c, subset B at
c - 32, each with a 64-line thermometer and Gray branch selects. It moves the applied code one step
toward the requested code, linearly (never across 255 to 0), one step per `EYE_CFG[19:16]`
`rx_wck` cycles. Each step moves exactly one t line in each subset. At a quadrant boundary the
select of the empty branch changes too, in its own cycle, and the order depends on the direction.
Going up, the t line moves first and the select one cycle later. Going down, the select moves first
and the t line one cycle later. In both orders the select moves while its branch carries no unit.
Moving the t line first on the way down would put the unit for one cycle in the opposite branch
(180 degrees away), a glitch of about two codes that the decoder rule is there to avoid. All lines
are flop outputs; at reset they show code 0.

The decoder also drives `cks_en`, the enable of the PI's output gate. It is a flop that is low in
reset and rises one `rx_wck` cycle after the reset is released, so CKS starts only once the lines
hold code 0, whether the forwarded clock runs from reset or starts later. A reset of the RX word
domain while the clock runs closes the gate at once, and the lines then jump to code 0 behind it.

### Eye search

Each lane sweeps its code in steps of 4 (codes 0, 4, ... 252). At each code it waits for the
decoder to arrive, drops `discard` words (8 by default) that were sampled at the old code,
reseeds the checker, gives it `lock` words (8) to lock and then needs N error-free words (32,
that is 512 bits). After the coarse sweep every code takes the result of the coarse code below it.
Then, from the top down, the three codes inside every interval whose two coarse codes disagree are
tried one by one. The pass map (256 bits) is kept for read-back.

A scan of the map finds the widest run of passing codes, joining the run that ends at code 255 with
the one that starts at code 0. Its centre (start plus half the width, rounded down) becomes the
code. The lane fails with no passing code, with no failing code (every code passes) or with a
window over 128 codes, since at full rate an eye cannot be wider than one UI. A dead lane fails
through the checker: constant words never lock.

At full rate there are two eyes per 360 degrees, one where the even slicer takes the even TX bits
and one where it takes the odd ones. The eye search cannot tell them apart, so alignment does. When
a lane aligns at an odd slip, `align` asks its eye search to hop. The hop scans the map again with
the first window masked, takes the widest remaining window, and moves there if its centre lies 96
to 160 codes from the first one (about 128). Otherwise the lane fails with eye status 5. The lane
then aligns again and must now find an even slip.

| eye status | meaning |
|---|---|
| 0 | running |
| 1 | centred |
| 2 | no passing code (half speed: no lock at either start code) |
| 3 | no failing code (half speed: no edge over the whole circle) |
| 4 | window over 128 codes |
| 5 | no other eye for the hop |

### Alignment and deskew

During ALIGN the TX sends 16'h00FF, whose 16 rotations are all different. Each lane starts at slip
0, waits 12 words after each slip change and needs four framing words in a row; at the first
mismatch it tries the next slip. Slip 15 without a match fails the lane. An even slip ends the
step; an odd slip starts the hop described above, once.

DESKEW sends the marker twice. For the first, the lanes' command and the TX's MARKER command
leave in the same reference cycle; each lane counts words from its command and records the count L
at which the marker leaves its delay line (set to 0). The largest L over the healthy lanes that saw
the marker is then taken, and each lane's delay becomes that largest L minus its own (0 to 7 words,
and a larger difference fails the lane). After the TX returns to framing, the second marker must leave every healthy
lane's delay line in the same `rx_wck` cycle as the first one to arrive; a later lane fails. That
cycle starts the RX word counter (the marker is word 0). The TX word counter starts from the same
marker, and `tx_ctrl` takes the idle's block ends from it.

| align status | meaning |
|---|---|
| 0 | running |
| 1 | done (aligned, marker seen, or marker together with the others) |
| 2 | no slip matched the framing word |
| 3 | odd slip again after the hop |
| 4 | the hop found no other eye |
| 5 | no marker within 200 words |
| 6 | marker late against the other lanes, or a delay over 7 words |

## Idle and wake

An idle stops the TX serialiser's root clock and every lane's CKS while the forwarded clock, the
phases, the PI and both word counters keep running, and keeps every code and trim. Both dies count
words from the verify marker, the TX on a free-running word clock and the RX on `rx_wck`, and both
counts step through the idle. Each die splits its count into blocks of B words (the parameter
`BLOCK` of `lane_logic`, `tx_logic` and `rx_common`, 256 in the product). An idle starts at a block
end S and ends at a later block end W that both dies agree on, so it lasts W - S words, a whole
number of blocks and at least one. It works the same way at both speeds, where every count is in
the speed's own words.

### Commands

`CTRL[9]` is a level that asks for idle, and the IDLE register is a wake timer in blocks. The
sequencer sends each command only while the RX word count, which it reads through its Gray
synchroniser, lies in the first half of a block, and both dies then take the next block end.

| command | the sequencer sends it | sideband | RX step |
|---|---|---|---|
| idle | with `CTRL[9]` set, once it has been a whole block in ACTIVE | 5 (IDLE) | 7 |
| wake | after S, once `CTRL[9]` is cleared, or in the n-th block of the idle when IDLE = n | 4 (ACTIVE) | 7 again |

The lanes answer the idle step at once and the wake once their checkers run again after W, and the
sequencer then returns to ACTIVE. IDLE = 0 sets no timer, so the idle lasts until `CTRL[9]` is
cleared. IDLE = 65535 wakes the link after 65,535 blocks (16.8 ms at full rate, 33.6 ms at half
speed) unless `CTRL[9]` is cleared first. Every value is legal (DR-35). With `CTRL[9]` held and
IDLE = n, idles of n blocks follow each other. Each new idle command waits a whole block in ACTIVE
and then the first half of the next block, so two blocks of data lie between the idles and the TX
has long taken the last wake (DR-36).

The first half of a block leaves the command time to reach both dies before the block ends. The
count reaches the sequencer up to three reference cycles late (about 30 words at full rate), the
sequencer and `regs` add two cycles before the sideband leaves, and the TX takes it through two
flops and its four-word filter, with its own count ahead of the RX count by the link's latency.
That adds up to about 75 words at full rate and 50 at half speed, against the 128 of half a
block. A block of 128 words would leave no room with the 100 MHz reference, so a deck that builds
the logic with a short block needs a faster reference as well. In the logic bench every die took
every command at least 178 words before its block end at full rate and 103 at half speed
(`command_spare_words`).

The TX (`tx_ctrl`) arms on the idle command and stops one word after S's count, because `tx_gear`
holds each word for one word, with the words in its pipeline. It parks its drivers from one word
after the stop until one word before the restart. While stopped it waits for any command other
than IDLE (the wake, or PARK after a restart or a failure), takes the next block end as W and
restarts one word after W's count. Park acts on `tx_park` only and leaves the word pipeline as it
stands, so the first word after the restart is the next PRBS word (DR-24).

`tx_ctrl` holds the sideband filter, the word count, park and the gate enable on the word clock
made from `tx_fck2`, the free-running copy of the serialiser's dividers beside the gate. The word
register, `tx_gear` and `prbs_gen` stay on the gated clock, which runs in step with the free one.
`tx_logic` takes the enable into one stop flop on the `tx_fck2` edge halfway through each free
word, one `tx_fck2` cycle after `tx_fwck` moved it, and drives `tx_ck_en` from that flop alone.
`tx_clk` retimes it through the free chain (a flop on `fck4`, two on the free root, one on CK8T and
a second one at half speed) into the gate's latch, so the serialiser stops right after bit 15 of a
word and restarts a whole number of words later, at both speeds (see the blocks document,
`tx_clk`). For the words this is the timing the model had before: the root stops right after bit
15 of the word whose start follows `tx_ctrl`'s change.

The TX logic has one reset, `tx_rst_n`, which `tx_clk`'s synchroniser releases one CK8T period
before it releases both divider chains from their common preset. Every TX clock starts only after
that, so the logic needs no synchroniser of its own: each flop sees the release at least 221 ps
ahead of its first clock edge at the block's ports (the fast corner; the flow checks the rest), and
the gated and free word clocks leave reset on the same edge. The stop flop's reset value leaves the
gate open. A reset during a pause does reopen the gate, but `tx_clk` holds every divider of both
chains at its preset until the common release, so no divider moves before it and both chains start
together on the edge that begins the free word grid.

On the RX die `rx_common` takes S from the idle step and W from the wake, and holds the checkers
(`prbs_chk.hold`) for exactly the W - S words from RX word S on. The lanes keep sampling the parked
pad before and after their own gates, so the aligned stream at the checker carries exactly W - S
words that are not data in every lane after deskew, and the checkers go on with the next word,
checked from the first one. A wake that reached a die before S would restart it a block after S,
on both dies alike, although the sequencer never sends one.

### The lanes' gate

Each lane stops its CKS for a whole number of 16-cycle periods of its own `rx_fck2`, that is a
multiple of 64 CKS cycles (8 words at full rate, 4 at half speed). `rx_fck2` is CKS / 4 from a
free-running divider pair on `pi_c2c`'s ungated tap, at both speeds, so it runs on through the
idle. Every divider behind CKS then comes back in the state it stopped in, and the lane's FIFO
write side skips a multiple of 4 words while its read side runs on, so the pointers keep their
distance without any read hold (R2-1).

`rx_common` raises one gate request for all lanes, and each slice delays it by 8 words less its
deskew delay d, so that the request keeps its place among the lane's own words whatever the delay.
The checkers see the pause's first word at RX word S and the first word after it at W, and a lane
sees both d words earlier ahead of its delay line. Its request rises at RX word S + 2 - d and falls
at W - 16 - d. The slice takes the request
through two `rx_fck2` flops. Its rise closes the gate flop at once and starts a 4-bit counter, and
the gate opens only where the counter wraps with the request down. The rise and the fall lie a
number of words apart that is 2 modulo 8, so the fall comes 4 `rx_fck2` cycles before a counter
boundary at full rate and 8 at half speed. A synchroniser that takes either change a cycle early
or late therefore moves the whole gate and never changes its length (DR-34). For an idle of one
block the request lasts 238 words, and the gate stays closed for 476 + 4 = 480 `rx_fck2` cycles
(1,920 CKS cycles) at full rate and 952 + 8 = 960 (3,840) at half speed.

The gate flop drives `cks_gate`, and the lane's analog side retimes it twice before it acts. The
circuit must keep these stages, which the PI model reproduces:

| stage | clock | takes | window on the nominal set |
|---|---|---|---|
| gate flop (`rx_slice`) | `rx_fck2` rising | the synchronised request | |
| retime flop (`ck_dff`) | the next free fck4 rising edge, 250 ps less `rx_fck2_after_fck4_ps` after `rx_fck2` rises | `cks_gate` | hold 34 ps plus the logic's launch delay, setup 216 ps less it |
| `pi_c2c`'s gate latch | closes at CKS rising | the retime flop's output, `rx_fck4_after_cks_ps` + `rx_gate_retime_ckq_ps` after a CKS rising edge | hold 54 ps, setup 71 ps |

The flow gives `cks_gate` 200 ps from `rx_fck2`, and in the routed slice it leaves 74 to 159 ps
after `rx_fck2` (doc/flow.md). With the fck2 divider's 24 to 46 ps at fast and slow (the clock to
output of `div2`), the gate then changes 98 to 205 ps after the fck4 edge before the one that takes
it, which leaves that edge at least 45 ps less the flop's setup time.

Margins are counted at each end of the pause. At the stop, the words the FIFO wrote after the last
data word before the gate closed must be at least one, so that no data word is held in the lane's
pipeline. At the wake, the first data bit must reach the sampler at least a word after the gate
opened. In the logic bench every product lane had at least 4 words at the stop (the FIFO's four
entries show no more) and 4.25 to 6.01 words at the wake, at both speeds. The deskew delays there
are only 0 and 1, because every lane of the model has the same channel. The delay line takes the
delay out of the request's timing by construction, and what is left (the FIFO's distance of 2 or
3 words and the cycle the synchroniser takes) varies across the bench's lanes.

### Ends and failures

Every state of the idle has an end, and every one that waits on the other side can fail:

| where | ends on | fails |
|---|---|---|
| `seq` ACTIVE with `CTRL[9]` set | the first half of a block, a whole block after entering ACTIVE | clock loss, status 2 |
| `seq` IDLE before the wake | the lanes' answer, then `CTRL[9]` cleared or the timer | no answer within TO_CHECK (status 8), clock loss (status 2) |
| `seq` IDLE after the wake | the lanes' answer once the checkers run again | no answer within TO_CHECK, status 8 |
| `rx_common` | three words after W, or at once on any other step (restart, FAIL) | |
| `tx_ctrl` armed, stopped, waking | S, then any command but IDLE, then W | the TX die has no status |
| lane gate | the first counter boundary after the request falls | |

A restart or a failure during an idle drops the lanes' request at once, so each gate opens at its
next boundary, and the TX restarts at most a block and a half after it takes PARK, before the
bring-up needs data again.

| signal | from | to | meaning |
|---|---|---|---|
| `tx_fck2` | `tx_clk`'s free-running dividers | `tx_logic` | TX control clock, 2 GHz |
| `tx_rst_n` | `tx_clk`'s reset synchroniser | `tx_logic` | the TX logic's only reset |
| `tx_ck_en` | `tx_logic` | TX root clock gate | 0 stops the serialiser's root clock |
| `rx_fck2[p]` | lane p's free dividers beside `pi_c2c` | `rx_slice` | lane p's gate clock, CKS / 4 at both speeds |
| `cks_gate[p]` | `rx_slice` on `rx_fck2` | lane p's retime flop, then `pi_c2c` | 0 gates CKS |

## Half speed

Half speed is chosen at bring-up. With CTRL[8] set, the sequencer goes from BIAS to HALF before
clock detect: it sets the mode (`rx_half`, and sideband bit 15 for the TX die) and holds every
lane's FIFO clear for 40 reference cycles while the clocks change over, then goes on to clock
detect. On the RX die the mode switches `ck_mux2` of the common word clock to CKRX / 16 and each
lane's post-PI divider, so the slicers take CKS / 2 (4 GHz, 8 Gb/s) and the lane's dividers give 1
GHz and 0.5 GHz. On the TX die the serialiser's root clock comes from CK8T / 2 through its mode
mux. The forwarded clock stays at 8 GHz. Clock detect counts an unswitched CKRX / 8 tap ahead of
`ck_mux2` (`rx_wck8`), so the switch and the slower word clock never read as a lost clock
(DR-25). Every count in words (eye search, alignment, check window, time-outs) is then in 2 ns
words. Training takes about 1.35 times as long as at full rate (10.2 to 10.5 us against 7.7 us
in the logic bench), the edge search being shorter than the full sweep.

At half speed the 256 codes span one 125 ps UI, so there is one eye, and its failing zone can be
narrower than a coarse step. A checker reseeded at every code would not see it anyway, because just
past the data edge the slicers take the next bit and the checker simply locks onto that stream. So
at half speed the eye search looks for the edge with a single seed. It locks the checker at code 0
as at full rate (reseed, lock, then N error-free words), or at code 128 if code 0 fails. From there
it steps the code up by 4 and, at every code, drops the discard words and counts N words with the
seed kept. While the sampling instant stays inside the bit, the free-running checker sees no error.
Once the instant crosses the data edge, the received stream is one bit ahead of the checker and
about half its bits are wrong. The search then goes back to the code after the last passing coarse
code and tries the codes one by one up to the failing one. Going back across the edge puts the
stream back in step with the checker, so no reseed is needed. The first failing code is the edge,
and the lane's code is set 128 codes past it, half a UI away. Above code 252 the walk takes single
codes up to 255 and then code 0, because the decoder never steps across 255 to 0 and reaches code 0
by moving down the whole range.

The registers read the result back as a window. The pass map holds every code but the edge, the
window starts one code after the edge and is 255 codes wide, and its centre is the code. Because the
edge is the first failing code, the code lies about half the failing zone's width before the middle
of the passing codes. In the logic bench (`half_0` and `half_1`) the full-rate sweep of 084793a
found failing zones of 5 to 8 codes at half speed, and the edge search sets codes 1 to 4 codes below
the centres of its windows, 2 ps at most. A lane whose checker passes at neither start code fails
with eye status 2, and a lane that walks the whole circle without an error fails with eye status 3.
After a start at code 128, an edge between codes 0 and 128 first shows at code 0 and reads as code
0. Code 0 failed the start, so such an edge normally lies within the failing zone around code 0.

The logic bench compares the trained half-speed codes with its own prediction of the eye centre from
the model's parameters (the even-eye prediction's rule with the half-speed clocks).
`tests/test_eye_search_half.py` runs the search alone against a lane model with one edge, with edges
between coarse codes and above code 252, a noisy code 0, no edge, and a dead lane.

Alignment keeps an odd slip at half speed instead of hopping to another eye (DR-26). The start
state of the post-PI divider decides which slicer sees the even bits, and alignment's slip absorbs
it.

## Registers

The register port is on `ref_ck`. Addresses are word addresses; `reg_rdata` is the register at
`reg_addr` one cycle later. Every reset value is the product's setting, so the bring-up needs no
write.

| address | name | access | fields (reset value) |
|---|---|---|---|
| 0x000 | ID | R | 32'h4F4E_0001 |
| 0x001 | CTRL | RW | [0] restart, write 1 (reads 0); [1] hold (0); [3:2] PRBS order (0, PRBS7); [7:4] driver segments (4'hF); [8] half speed, taken at bring-up (0); [9] idle request, a level (0) |
| 0x002 | STATUS | R | [3:0] `seq_state`; [7:4] `seq_status`; [8] `link_active`; [9] clock detected; [20:16] failing lane; [21] failing lane valid; [28:24] remapped lane; [29] remap valid |
| 0x003 | TRAIN_TIME | R | `ref_ck` cycles from the start of bring-up (reset release or restart, hold excluded) to ACTIVE or FAIL |
| 0x004 | CLOCK | R | [7:0] last window's count (125 expected); [8] last window passed |
| 0x005 | FAILED | R | [16:0] physical lanes failed in any step |
| 0x006 | VALID | R | [16:0] lanes whose results are valid |
| 0x007 | WORDS | R | RX word counter, words since the aligned marker |
| 0x008 | SNAP | RW | write [0] = 1 takes a counter snapshot; [0] reads 1 once it is complete |
| 0x009 | PRODUCT | R | [15:0] product lane failed (product order); [16] unused spare failed |
| 0x010 | CAL_CFG | RW | [4:0] N decisions (16); [11:8] settle words (8); [31:16] search time-out words (512) |
| 0x011 | EYE_CFG | RW | [7:0] N words (32); [11:8] discard words (8); [15:12] lock words (8); [19:16] `rx_wck` cycles per code step (1) |
| 0x012 | CHECK_CFG | RW | [15:0] check window words (512) |
| 0x013 | WAIT_CFG | RW | [15:0] bias wait (20); [31:16] sideband wait (6) |
| 0x014 | TO_CLOCK | RW | [15:0] clock-detect time-out (1000) |
| 0x015 | TO_CAL | RW | [15:0] (200) |
| 0x016 | TO_TRAIN | RW | [15:0] (1000) |
| 0x017 | TO_ALIGN | RW | [15:0] (200) |
| 0x018 | TO_DESKEW | RW | [15:0] per marker (50) |
| 0x019 | TO_CHECK | RW | [15:0] (200) |
| 0x01A | IDLE | RW | [15:0] wake timer in blocks of 256 words, 0 for none (0) |
| 0x100 + 16p | LANE p | R | lane registers below, p = 0..16 (16 is the spare) |

| offset | name | fields |
|---|---|---|
| +0 | LSTAT | [1:0] even slicer status; [3:2] odd slicer status; [6:4] eye status; [7] check passed; [10:8] align status; [11] hopped to the other eye; [12] valid; [13] failed; [14] carries a product lane; [19:16] `seq_state` of the step it failed in |
| +1 | TRIM | [6:0] even slicer trim t6..t0; [14:8] odd slicer trim |
| +2 | EYE | [7:0] code; [15:8] window start; [24:16] window width |
| +3 | ALIGN | [3:0] slip; [15:8] latency L in words; [18:16] deskew delay in words |
| +4 | BITS | bits checked at the last snapshot |
| +5 | ERRORS | errors at the last snapshot |
| +8 .. +15 | MAP0..MAP7 | pass map, code 32k + j in bit j of MAPk |

Lane results live in the `rx_wck` domain. They hold still while the lane has answered the current
step, and only then read back (LSTAT [12] is set); otherwise every field from the `rx_wck` domain
reads 0. In ACTIVE every lane has answered. BITS and ERRORS read 0 until a snapshot is complete.

## Clock domains and crossings

| domain | clock | what runs on it |
|---|---|---|
| TX 2 GHz | `tx_ck2` | word clock toggle, `tx_d` |
| TX word | `tx_wck` = `tx_ck2` / 2 | generators, `tx_ctrl`, lane words |
| RX reference | `ref_ck`, 100 MHz | `seq`, `regs`, clock-detect windows, time-outs |
| RX word | `rx_wck` | FIFO read side and everything after it, `pi_dec`, `offset_cal`, `eye_search`, `align`, checkers, clock-detect counter |
| lane 2 GHz | `rx_ck2[p]` | byte capture (falling edge), lane word clock toggle (rising edge) |
| lane word | lane word clock of lane p | word stage, barrel, FIFO write side |
| lane gate | `rx_fck2[p]`, free-running CKS / 4 | gate request synchroniser, gate counter and flop |

| crossing | from | to | how |
|---|---|---|---|
| resets | `rst_n` | every RX domain | asynchronous assert, release through a reset synchroniser on the domain's clock |
| TX reset | `tx_rst_n` from `tx_clk`'s synchroniser | every TX domain | asynchronous assert, released one CK8T period before every TX clock starts |
| sideband | `ref_ck` register | free-running TX word clock | two flops per bit, value accepted after four equal words |
| step command and settings | `seq`, `regs` | `rx_wck` | toggle through two flops; command and 80 bits of settings held by `seq` and taken on the toggle |
| step done | each lane on `rx_wck` | `ref_ck` | per-lane toggle through two flops |
| lane results | `rx_wck` | `ref_ck` | held still while a lane's toggle matches; read only then |
| counter snapshot | `regs` / `rx_wck` | both ways | request toggle, copy, answer toggle, each through two flops |
| RX word counter | `rx_wck` | `ref_ck` | 32-bit Gray register through two flops |
| clock detect | `rx_wck8` (unswitched CKRX / 8) | `ref_ck` | 8-bit Gray counter advancing every 8 words, through two flops |
| slip | `rx_wck` | lane word clock | toggle through two flops, slip value held |
| FIFO | lane word clock | `rx_wck` | four entries, read two to three words behind; start flag through two flops |
| gate request | `rx_wck` | `rx_fck2[p]` | level through two flops, held for at least a block |
| lane gate | `rx_fck2[p]` | CKS | the PI's retime flop on the free fck4, then `pi_c2c`'s latch (Idle and wake) |
| bytes | lane `rx_ck2` falling | lane word clock | same clock family, half a 2 GHz period |
| words | `tx_wck` | `tx_ck2` rising | same clock family, taken a whole word after they change |

`rx_q` is captured on `rx_ck2` falling, where the demultiplexers hold it still. The PI lines,
trims, `slc_cal` and `bias_en` are static controls of analog blocks and change on their own
domain's clock.

Every output comes from a flop with an asynchronous reset or is a constant, so all outputs are
known while `rst_n` and `tx_rst_n` are low, with or without clocks. A reset test must give the
resets an edge (1 to 0, or X to 0). A reset held low from time zero with no edge and no clock leaves
the flops unknown in simulation.

## Training time

Training of all 17 lanes must finish within 20 us from reset release to `link_active`, a
calibration that cannot converge included. The eye sweep dominates. Per coarse code a lane spends about 4 steps of the
decoder (4 ns), 8 discarded words, one reseed, 2 to 3 words of lock and 32 counted words, about
50 ns; 64 coarse codes take about 3.2 us. Two eyes have four edges, so about 12 fine codes follow
(0.6 us with the moves), then a 256-cycle scan and the move to the centre (0.26 us each at most).
Clock detect needs one full 1 us window. Alignment needs up to 0.3 us, or about 1 us for a lane
that hops, and the check window 512 words.

A behavioural stand-in of the 17 lanes (ideal serialiser, a fixed channel delay, a 0.6 UI eye,
seeded lane skews and divider start states, seeded slicer offsets within +-30 mV; not the
project's real-number model) came up in 7.14 to 7.41 us (`TRAIN_TIME`) over seven seeds. The run
with seed 1 spent its time as follows.

| step | us |
|---|---|
| reset and bias | 0.27 |
| clock detect | 1.02 |
| calibration | 0.37 |
| train | 3.89 |
| align (8 lanes hopped) | 0.98 |
| deskew | 0.23 |
| check | 0.63 |
| total | 7.38 |

A slicer offset of 150 mV (beyond the trim range) ended its search in the 512-word time-out,
the lane was remapped and the link came up in 7.58 us. A lane that died during the check was
remapped and checked again, and the link came up in 8.07 us. Lanes with noisier eye edges add fine
codes (about 50 ns each), so we expect 8 to 9 us on the real-number model, leaving more than half
of the 20 us. The figure that counts is the model bench's `train_time_us`.

## Not built yet

- A change of speed outside bring-up, and stopping the lane clocks during the switch (the model's muxes switch
  glitch-free, so the switch only clears the FIFOs).
- A product data port: lanes carry PRBS only.
