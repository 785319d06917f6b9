Design review findings
======================

Each row is one way the design could fail, as a design review found it, with the fix the design
carries, the test or run that covers it and what has been shown so far. DR-1 to DR-13 come from the
first review, DR-14 to DR-22 from the second, held on the first lane's measured figures, and DR-23
to DR-32 from the third, held on the lane as built after the corners work against the modes still
to come, and DR-33 to DR-40 from the fourth, held on the idle state as the modes first built it. R2-1 to R2-4 were found by reading the design before the parts they concern existed.

A state names the run that showed it. Lane figures are schematic (pre-layout transistor
netlists), from the lane bench in the sign-off of 4ea9353 at each corner (184 bits of PRBS7 sent,
160 or 152 checked, 8 mV of mismatch on every device); model, slicer and PI figures come from the
same sign-off; logic figures from its logic bench, on the nominal parameter set. Rows whose state names
an older commit were not rerun since. "Not built
yet" names the part that will carry the fix or its test. The rows and parts still open stand on
``signoff/pending`` with their reasons.

Severity is graded on three steps:

- **high** means data errors, or a link that does not come up, in ordinary use, or a sign-off run
  that would misjudge ordinary use.
- **medium** means a failure confined to a corner, a mode (half speed, idle) or a limit case (a dead
  lane, a missing clock, a time-out).
- **low** means a budget or bookkeeping fault that causes no error by itself.

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 22 16 17

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - State

   * - DR-1 Receive handoffs race on one clock edge
     - The even slicer's output moves 25 to 45 ps after CKS rising, just as the divider clocked by
       the same edge closes the first demultiplexer latch. The race repeats at 2 GHz and into
       ``rx_gear``, with errors that depend on pattern and corner at every code.
     - high
     - Every RX handoff launches on one edge and captures on the opposite one. The even slicer is
       retimed on CKSB, each ``rx_demux2`` level retimes on the edge opposite its next divider
       (``spice/rx_lane.sp``), and ``rx_gear`` captures on the 2 GHz falling edge.
     - ``bench/lane.py`` prints ``setup_*_ps`` and ``hold_*_ps`` at every RX handoff.
       ``bench/rx.py`` sweeps the slicer's clock-to-output from 5 to 350 mV.
     - Shown in the lane at every corner (datasheet). The smallest margin is the retime latch's hold,
       18.7, 26.4 and 13.7 ps at typ, slow and fast. ``rx_gear`` is built and captures on the 2 GHz
       falling edge, where the lane measures q0..q7 at least 229 ps from their changes.

   * - DR-2 The model trains a code for the wrong sampling instant
     - The model decides at the clock edge, but a StrongARM samples 5 to 15 ps later at slow. The
       transistor lane run at the model's code sits off centre by that much against about 7 ps of
       margin a side, and a width comparison cannot see it.
     - high
     - The lane's code choice adds the slicer's measured sampling delay to the CKS edge. The model
       takes its sampling delay, aperture and PI table from measurements at the slicer's clock pin
       with the lane's load, and the two are compared on identical bits with one eye routine.
     - ``bench/lane.py`` prints ``sampling_delay_ps``, ``timing_margin_early_ps`` and
       ``timing_margin_late_ps``. Rows ``lane_timing_margin`` and ``model_eye_agreement``.
     - Shown at every corner: the lane runs at the code the logic trained on the model (63, 3 and
       108 at typ, slow and fast), the model replays the lane's own bits and edges, and its eye
       agrees within 2.6, 10.9 and 0 % (row ``model_eye_agreement``, at most 20). The timing margins
       on the smaller side are 22.7, 10.0 and 27.3 ps. At slow the model's eye was first 71 % wide
       of the transistors'; three changes to the model closed it (Design failures, Real-number
       model).

   * - DR-3 A self-synchronising checker cannot find the word boundary
     - Divider start states and the choice of eye give 16 possible bit offsets, and a checker that
       slips until it locks locks at slip 0 in every case, because shifted PRBS is still PRBS. Words
       then straddle two TX words, differently on each lane.
     - high
     - The lane's checker compares the known transmitted bits, and every divider starts from a seeded
       ``.ic`` state that the bench prints. In the logic, ``align`` slips ``rx_gear`` until four
       framing words (16'h00FF) match, and the checker then seeds once and runs free.
     - ``bench/lane.py`` prints ``divider_start_*``. Every logic-bench case that ends ACTIVE checks the
       slip, the marker at an even received bit and every word against its transmitted word at the
       aligned latency, over divider start states that the cases cover between them
       (``bench/logic.py``). Row ``half_speed_start_states``.
     - Shown for the full-rate lane at every corner, whose checker aligns on the known bits and prints its
       divider start states; ``align`` passes the logic bench's cases that end ACTIVE. Half speed:
       in the lane bench at typ by hand at a976771 (schematic) the two half-speed decks' post-PI
       dividers ran a CKS period apart (``half_start_states`` = 2) and both read 0 errors (131
       bits); the logic bench's ``half_0`` and ``half_1`` train from both start states and stay
       ACTIVE (the logic bench at 87188b4 (0 failures in 2638 checks, reset test 0 unknown outputs
       in 29241)). Slow and fast come from the sign-off.

   * - DR-4 A lane stuck at zero passes every PRBS check
     - All zeros satisfies every LFSR recurrence, so a parked driver, a dead line or a stuck slicer
       reads no errors, passes every code of the eye search and is never remapped.
     - medium
     - The lane's checker compares the known PRBS7 bits, so a constant output counts as errors.
       ``prbs_chk`` takes a constant word as an error, locks only after 14 correct predictions
       holding at least 7 ones, and reports errors equal to bits if it never locked. An eye sweep
       with no failing code fails the lane.
     - The lane's checker. Logic-bench cases ``dead_lane`` and ``dead_at_check`` (a lane's slicers
       reading a pad held at 0 V from the start, or from 100 ns into CHECK), which must end with the
       lane remapped to the spare; the planted fault ``tests/faults/prbs_chk_single_constant_word.patch``.
     - Shown in the logic bench: both cases end with the dead lane remapped and the link ACTIVE. No
       transistor run has fed the checker a stuck lane.

   * - DR-5 The interpolator code glitches at every quadrant boundary
     - With a one-hot quadrant select and a thermometer relative to the quadrant, code 63 to 64
       flips the quadrant and 63 lines together. A 10 ps skew between them parks the current in the
       wrong branch, a jump of about 45 degrees that can clip a CKS pulse and flip the dividers,
       every 32 codes.
     - high
     - A bidirectional thermometer with Gray-coded even and odd branch selects (``se``, ``so``), so
       one t line moves a step and at a boundary the current already sits in the shared branch
       (``spice/pi_subset.sp``, ``bench/pi_code.py``). ``pi_dec`` moves t first and se/so a cycle
       later.
     - ``bench/pi.py`` crosses all 8 boundary codes with the selects 20 ps before and after the t
       line and prints ``min_high_ps`` and ``min_low_ps``.
     - Shown at every corner over the 8 boundaries in both orders (bench ``pi``, figures in the
       datasheet). ``pi_dec`` is built: the select moves first going down and the thermometer first
       going up, so the select always moves while the branch it changes carries no current (the
       first order tried put a unit in the wrong branch for a cycle; Design failures, Logic). No
       bench drives the transistor PI from ``pi_dec``.

   * - DR-6 Idle with the forwarded clock parked cannot restart both dies on the same bit
     - If the RX gates on a synchronised command, each forwarded cycle of mismatch moves the word
       boundary by two bits. If CKS stops because the phases stop, the PI output rests at a
       code-dependent level and can chatter into frozen dividers.
     - medium
     - The forwarded clock, ``clk_rx``, the phases and the PI keep running in idle. The drivers park,
       and the TX serialiser and each CKS stop through glitch-free gates at word counts agreed on the
       forwarded clock.
     - The transistor wake run (rows ``wake_*``) and the model's idle and wake run (rows
       ``model_wake_*``, ``wake_idle_words``).
     - Built: the forwarded clock, ``clk_rx``, phases and PI run in idle; ``tx_drv`` parks; the TX root
       clock stops through ``ck_gate`` and each CKS through ``pi_c2c``'s gate on agreed word counts.
       An idle lasts whole blocks from a block end to a block end on both dies (doc/logic.md, Idle
       and wake), and each lane gates a multiple of 64 CKS cycles inside the pause (DR-34). The
       transistor wake deck runs the logic's own scheme co-simulated on its clocks (the lane bench in ``.ci/run`` at fd80201, schematic, typ and slow: 0 errors in 140 and 134 bits after the wake and in 100 and 98 before it, no word lost, the TX root stopped 256 CK8T cycles (32 words) and CKS 128; the fast corner's lane bench stopped in its block measurements there and was not rerun on the fix).
       The model bench by hand at typ on 9cc3980 (model): idles of 256 to 10,240 words with drift,
       wake within 10 words, 0 errors.

   * - DR-7 The RX has no clock of its own for bring-up
     - Offset calibration, the time-outs and clock detect all run on clocks derived from the
       forwarded clock, so when it is absent or late the sequencer hangs with no status.
     - medium
     - A 100 MHz RX reference clock (a bench source) runs ``seq``, every time-out and clock detect.
       The failing lane reaches the TX through an explicit sideband port.
     - Logic-bench cases with the forwarded clock absent, 5 us late and stopping during training,
       each ending in a stated status.
     - Shown in the logic bench: ``clock_absent`` ends at the 10 us time-out, ``clock_6g4`` and
       ``clock_4g8`` fail clock detect, ``clock_stop`` fails within two windows of the stop, each with
       status 1 or 2 in the registers, and ``clock_late`` trains once the clock starts.

   * - DR-8 Calibration ties the pad, and so the reference, to a parked line
     - With ``cal`` tying the pad to ``ref`` while the TX is parked low, the line pulls ``ref`` to
       about 13 mV. The input pair never conducts, and the search runs the trim to full scale.
     - high
     - A series transmission gate from ``in`` to the input pair, matched by a dummy on ``ref``.
       ``cal`` opens it and ties the pair's gate, not the pad, to ``ref`` (``spice/rx_slicer.sp``).
     - The slicer calibration bench (rows ``slicer_*``), with ``in`` driven by a 50-ohm source
       parked at 0 V and then by full-swing PRBS.
     - Met at every corner. Bench ``slicer`` (20 seeds, 8 mV a device) calibrates each seed through
       ``offset_cal`` in d_cosim with the pad parked at 0 V through 50 ohm and then under full-swing
       PRBS: worst offset left 1.83 / 1.74 / 2.56 mV at typ / slow / fast with no time-out in the 40
       calibrations of each corner, 1.83 / 1.56 / 2.56 mV in the parked mode alone. At 1af7bee seed 4
       timed out in both calibrations at typ, which DR-23's end on a crossing removed. The first
       build of the bench found calibration trimming about 41 mV that use does not have (weak
       calibration tie against the always-on dummy); the tie and dummy are now matched to the input
       gate (Design failures, Receiver). The gate is 194 / 284 / 132 ohm against 300 ohm.

   * - DR-9 Half speed underflows the RX FIFO
     - In half speed the common word clock stays at CKRX/8 while the lane writes words at 0.5 GHz,
       so the FIFO empties in about 4 ns and every other word is stale.
     - medium
     - In half speed the common word clock is CKRX/16 through ``ck_mux2``, switched while the clocks
       are stopped, with the FIFO pointers reset.
     - The logic and half-speed benches check data after ``rx_fifo``.
     - Built: at half speed ``seq`` switches the common word clock to CKRX/16 through ``ck_mux2`` and
       clears every FIFO for 40 reference cycles, with the lane clocks running (the switch with the
       clocks stopped is pending, ``rtl_seq_half_speed_idle``). Shown in the logic bench at 87188b4
       (0 failures in 2638 checks, reset test 0 unknown outputs in 29241): ``half_0`` and ``half_1``
       check every word after ``rx_fifo``; the lane's half-speed decks (0 errors at typ) check the
       demultiplexer outputs.

   * - DR-10 The interpolator sweep would break the CI time limit
     - 256 codes of 1.5 ns each are 384 ns of PI transient, at least 34 CPU-minutes a sweep, and the
       benches need 15 or more sweeps.
     - low
     - The sweep steps its code every 0.25 ns, settling one period and measuring the next. A
       keep-alive of about 1/8 unit holds the source of every empty branch
       (``spice/pi_subset.sp``).
     - ``bench/pi.py`` prints ``sim_ns``. CI prints its run time.
     - Shown at every corner in the sign-off at 3a0c219, with ``sim_ns`` = 76.6 ns a run for the
       sweep and the boundary crossings together. That sign-off took 85 minutes on this machine's
       8 cores and 65 minutes in the project's CI.

   * - DR-11 Five trim bits cannot hold both LSB and range over corners
     - +-60 mV in 31 steps needs an LSB of at least 1.935 mV against at most 2 mV, a 3 % window that
       a trim moving 15 to 25 % over corners cannot hold.
     - medium
     - Sign and six magnitude bits (t6..t0) as a current imbalance on the slicer's own tail, so the
       step tracks gm, with an LSB of 1.0 to 2.0 mV at every corner.
     - ``bench/rx.py`` prints ``trim_lsb_mv`` and ``trim_range_mv`` at typ. The slicer bench prints
       them at every corner.
     - Met on the nominal trim (``RX_JOBS=1 python3 bench/rx.py slicer`` at 7eb7f48, every
       corner): monotonic over all 127 codes, mean step 1.21 / 1.51 / 1.02 mV at typ / slow / fast,
       single steps 0.73 to 2.44 mV, ranges +74/-78, +91/-99 and +64/-64 mV, memory at most 0.48 mV.
       Under mismatch (bench ``slicer``, 20 seeds) the mean LSB is 1.22 / 1.52 / 1.06 mV with single
       seeds from 0.88 to 1.74 mV, and the worst seed's range at fast is 50.3 mV on one side
       (sign-off of 4ea9353). The
       units of bits 2 to 5 are built of 4-fin cells so the carries keep their step under mismatch.

   * - DR-12 The duty budget at CKS is smaller than its parts
     - ``clk_rx``'s 2 ps, the PI's 0.5 ps and ``pi_c2c``'s 2 ps add up to 4.5 ps against a 2 ps
       line.
     - low
     - The line is the sum of its parts, 4.5 ps, and the timing budget was summed again.
     - ``bench/lane.py`` prints ``cks_even_to_odd_ps`` and ``cks_spacing_error_ps`` at every corner.
     - The lane prints the CKSB-after-CKS spacing at 60.41, 58.98 and 60.96 ps at typ, slow and fast,
       2.1, 3.5 and 1.5 ps short of 62.5, without mismatch: larger than the 1.1 ps of the first
       lane, with the heavier clock load of the redesigned slicer. Still open as well are
       ``clk_rx``'s duty error with 8 mV of mismatch, 2.95 ps worst over 12 seeds at typ
       (``bench/clk_rx.py --mismatch 12``), and the forwarded clock's duty distortion at the receive
       pad, 3.75 ps at slow (``bench/tx.py``), which has no line in the budget.

   * - DR-13 Energy per bit leaves out the bench-driven clocks
     - CK8T and the eight PI phases come from bench sources, so their C V^2 f (about 0.01 to
       0.02 pJ/bit) and the multiphase generator they stand in for (0.02 to 0.04) appear in no
       supply current.
     - low
     - The lane integrates v*i of the CK8T sources and of the phase source's eight outputs into the
       lane's energy, and adds the multiphase generator as a stated model estimate of 0.03 pJ/bit.
     - ``bench/lane.py`` prints ``energy_*_pj_per_bit``, the breakdown; row ``energy_per_bit_typ``.
     - Shown at every corner: the bench clock sources (0.008 pJ/bit at typ) and the 0.03 pJ/bit
       estimate are charged, 0.210, 0.178 and 0.246 pJ/bit in all at typ, slow and fast.

   * - DR-14 A 100-word idle in transistors breaks the CI time limit
     - In idle the clock path and the PI keep running at 8 GHz, about 35 CPU-s per ns, so 100 idle
       words cost about an hour of one CPU at each corner, in one process that cannot be split.
     - low
     - The model carries the long idles (up to 40 blocks of 256 words) with 20 mV of reference
       drift, 5 ps of skew drift and the 32-word wake. The transistor wake deck runs one idle block
       of the logic's scheme built with a 32-word block, the shortest that holds a lane gate of 8
       words or more with the product's gate constants.
     - Rows ``model_wake_*``, ``wake_idle_words`` and ``wake_transistor_idle_words``.
     - Built: the model bench by hand at typ on 9cc3980 (model): ``wake_idle_words`` 256,
       ``wake_long_idle_words`` 10,240, ``wake_words`` 10. The transistor wake deck (the lane bench in ``.ci/run`` at fd80201, schematic, typ and slow: 0 errors in 140 and 134 bits after the wake and in 100 and 98 before it, no word lost, the TX root stopped 256 CK8T cycles (32 words) and CKS 128; the fast corner's lane bench stopped in its block measurements there and was not rerun on the fix):
       one 32-word pause in a 50.2 ns deck, 2279 and 1848 CPU-s at typ and slow in ``.ci/run`` at fd80201. The lane bench's cost is open (pending key ``cost_lane_bench``).

   * - DR-15 Trims found in one deck do not fit another deck's slicers
     - Mismatch is drawn in the order the devices are read, so a trim found in a slicer-alone deck
       meets other draws in the lane deck and leaves a 13 mV sigma offset uncorrected, or doubled.
     - high
     - The lane calibrates its own slicers inside its own deck through the logic's ``offset_cal``
       (d_cosim) on a 4-decision majority. The slicer bench calibrates its own seeds.
     - The lane prints its slicers' offsets before and after calibration, measured in that deck.
     - Built. The lane deck runs with 8 mV of mismatch on every device (one seed) and calibrates
       its two slicers through ``offset_cal`` in one d_cosim before the PRBS, then measures each
       slicer's trip at code 0 and at the code found in the same deck (``offset_*_mv``,
       ``cal_code_*``): -2.3 / -5.0 mV before and +0.71 / +0.86 mV after (even / odd) at typ,
       -3.5 / -6.4 and -0.05 / +0.68 mV at slow, -1.8 / -4.5 and +0.82 / +0.83 mV at fast, with
       every lane row met. The slicer bench calibrates its own 20 seeds in each seed's deck.

   * - DR-16 The interpolator table is measured five times a corner
     - The ``pi``, ``model`` and ``lane`` benches each measure the PI at three corners, and ``pi``
       and ``lane`` again with wire loads doubled, fifteen sweeps of about 20 CPU-minutes.
     - low
     - The model's table holds every fourth code and both codes beside each subset boundary,
       interpolated between. The block measurements live in one module that the ``model`` and
       ``lane`` benches both call.
     - Each bench prints its simulated nanoseconds, and CI prints its time.
     - Built: ``bench/measure.py`` measures every block for the model in one module, with a PI table
       of 72 codes within 0.2 ps of the full sweep; the ``model`` and ``lane`` benches each call it
       once a corner, about 15 CPU-minutes in the sign-off (905 CPU-s of ngspice in the lane run
       at typ), above the 8 planned (Design failures, Block measurements). The ``pi`` bench sweeps
       its 256 codes apart.

   * - DR-17 The locked rows lacked part of the binding list
     - The half-speed duty at slow, the 32-word wake after drift, the 20 us training with a
       calibration time-out, the 1.2 pJ/bit energy, the untrimmed slicer offset and two stretch rows
       had no row. The energy row counted a sixteenth of the clock lane instead of a seventeenth.
     - low
     - Each is a locked row, binding or stretch, and the energy share is 1/17. The slicer row stays
       at 5 mV because the budget spends 5 mV on residual offset.
     - The rows themselves.
     - The rows are in ``signoff/ondrel.limits.toml``, and the lane charges a seventeenth of the
       clock lane (``CLOCK_LANE_SHARE`` in ``bench/lane.py``).

   * - DR-18 A wake in the second eye loses a bit
     - The TX stops on a whole CK8T cycle and ``pi_c2c`` stops CKS on a whole cycle. In the other
       full-rate eye no RX cycle boundary meets the TX's, so the odd slicer reads the parked pad or a
       bit is lost, and the wake fails whenever that bit is 1.
     - medium
     - The eye search ends in the eye where the even slicer takes the even TX bits. An odd bit slip at
       alignment sends the lane to the other eye's centre, about 128 codes away, and it aligns again.
     - Logic-bench case ``second_eye``, which trains every lane with skews that put the odd eye first
       in the code scan; the transistor wake run at that lane's code.
     - Shown in the logic bench: in ``second_eye`` lanes find the odd eye first and every lane ends in the
       even eye with an even slip, and the case now ends with an idle checked from the first word
       (the logic bench at 87188b4 (0 failures in 2638 checks, reset test 0 unknown outputs in
       29241)). In the model bench by hand at 16a40bd at typ (model, nominal mode delays), 9 lanes
       trained into the other eye first lost no bit over the wake. The transistor wake ran at lane
       0's code (85 at typ), which is in the even eye; no transistor deck was run at a code the
       other eye gave first.

   * - DR-19 Clock detect counts an alias
     - The 100 MHz reference sampling CKRX/64 (125 MHz) reads 25 edges a microsecond instead of 125.
       A 4.8 GHz clock also reads 25 and 6.4 GHz reads as none, so the rate check rejects a good
       clock and training never starts.
     - high
     - A Gray-coded counter clocked by CKRX/64 is sampled by the reference through two flops and
       must advance by 125 +- 2 in every microsecond.
     - Logic-bench cases with the forwarded clock at 8 GHz, at a wrong rate, absent, late and
       stopping.
     - Shown in the logic bench: the Gray counter reads 123 to 127 a window at 8 GHz, and the cases at
       6.4 and 4.8 GHz read 100 and 75 and end in FAIL with status 1.

   * - DR-20 The revised budgets still did not fit CI
     - With the half-speed and wake runs, model measurements rerun in every bench, the faults at
       every corner and calibration and wake at their floors, CI costs about 564 core-minutes, 106
       to 123 minutes on this machine against the 120-minute limit.
     - low
     - The budget is stated in core-minutes for every bench and corner. The model's PI table runs
       with the lane's clock load as a measured capacitance, the wake run aligns from its own
       ``.ic`` states, and the whole-lane deck is brought to at most 1000 time points per ns and
       1.5 ns of start-up, so that CI stays within 75 minutes.
     - Each bench prints its simulated nanoseconds and time points per ns, and ``.ci/run`` prints
       its time.
     - Partly met, and carried on by DR-31. The lane deck runs at 691 to 913 time points per ns,
       22.1 ns a run with its 9 ns of slicer calibration and offset searches in front; the lane
       bench costs 34 to 41 core-minutes a corner, the model bench about 17 and the slicer bench
       about 7. CI's time is printed by ``.ci/run`` (DR-31).

   * - DR-21 The drift line hid the wake margin
     - The wake must survive 5 ps of one-sided skew drift and 20 mV of reference drift. The
       reference drift moves the data crossings by about 1.3 ps and, through ``clk_rx``'s threshold
       on the same reference, the odd sample by as much again, so at the minimum eye the drifting
       side keeps under 1 ps.
     - medium
     - The drift is budgeted one-sided at 7.7 ps, and the design aims at 9 ps or more a side at slow.
       ``clk_rx`` takes its threshold from the clock itself, or the model carries the reference drift
       into ``clk_rx``.
     - The model's wake run with both drifts, and the lane's timing margin at every corner.
     - ``clk_rx`` takes its threshold from the clock itself (AC coupling into a self-biased
       inverter, f44f7f0): a 20 mV step of the clock's level moves its edges by 0.01 ps once
       settled, and rx_vref no longer reaches it; its duty error with mismatch is 1.13 / 1.99 /
       1.37 ps worst over 12 seeds at typ / slow / fast (``python3 bench/clk_rx.py --mismatch 12``
       at f44f7f0; 1.13 ps at typ after DR-29), within 2 ps. The lane's smaller side with mismatch
       is 24.4 / 21.8 / 27.4 ps at typ / slow / fast, over the 9 ps aimed at. The model's wake run is
       not built yet.
       The model's wake run carries both drifts (the model bench by hand at typ on 9cc3980: idles of
       256 to 10,240 words, 20 mV of reference and 5 ps of skew drift, wake within 10 words, 0 errors),
       with the reference drift also moving ``clk_rx``'s edges by 0.0325 ps/mV, an estimate from
       this finding's 1.3 ps at 20 mV rather than a measurement of the self-biased receiver, which
       moves far less.

   * - DR-22 The constant-word rule flags correct PRBS23 and PRBS31
     - PRBS31's run of 31 ones delivers an all-ones 16-bit word once a period, and PRBS23's run of
       23 ones does so at 8 of the 16 word phases, so every long run would report errors on a
       perfect link.
     - medium
     - Two constant words in a row are an error, since no PRBS up to 31 holds 32 equal bits, and a
       constant word before lock blocks the lock.
     - Logic-bench cases ``prbs23`` and ``prbs31``, which send each pattern's longest run through a
       clean link to the locked checkers; the planted fault
       ``tests/faults/prbs_chk_single_constant_word.patch``, which must fail those two cases
       (``python3 bench/logic.py --case prbs23 --case prbs31``, the fault's command in the sign-off).
     - Shown in the logic bench: both cases read no error, and the planted fault fails them in
       the sign-off of 4ea9353, where every planted fault is caught.

   * - R2-1 The FIFO read pointer runs on in idle
     - The write clock, from CKS, stops in idle while the read side (CKRX/8) keeps counting, so an
       idle length that is not a multiple of 4 words leaves the pointers colliding after wake.
     - medium
     - Each lane gates a multiple of 64 CKS cycles (8 words at full rate, 4 at half speed), a
       multiple of the FIFO's four entries, so the write pointer skips whole turns and the read side
       needs no hold.
     - The model's wake runs and the logic bench's idles: FIFO fill and slip before and after.
     - Built: the read hold is gone. Shown: the model bench by hand at typ on 9cc3980 (model) over
       idles of 1, 2 and 40 blocks, 0 changes of FIFO latency or slip on 16 lanes (row
       ``model_wake_fifo_changes``); the logic bench at 080020b, every lane kept its fill
       over every idle at both speeds.

   * - R2-2 A repeated framing word cannot find the lane latency
     - 16'h00FF fixes the bit position within a word but not which word, so the latency is
       ambiguous by whole words and lanes can deliver different words together.
     - high
     - The framing ends with one unique marker word. Both dies start their word counters from it,
       each lane records its latency, and early lanes are delayed so that all deliver the marker
       together.
     - Every logic-bench case that ends ACTIVE: both markers sent and received, latency plus deskew
       delay equal on every lane, and the second marker at every lane's checker in the same word.
     - Shown in the logic bench.

   * - R2-3 The idle gate's enable has no safe timing against CKS
     - The enable comes from CKRX logic and can change near the closing edge of the CKS gate's
       latch, so stop and restart can differ by one 8 GHz cycle, two bits.
     - medium
     - Each lane counts its gate on its own free-running clock from ``pi_c2c``'s ungated tap
       (``rx_fck``, ``lane_gate``), and a flop on that clock retimes the gate level into the gate's
       latch, so the CKS edge of the stop and the restart is fixed by the circuit (DR-34).
     - Stop and restart checked over codes in both eyes, and at ties of the free clock's edge with
       the request's change.
     - Built: see DR-34. Shown: bench ``rx_gate`` at a53bc6d (margins 26 ps or more at every corner);
       the model bench by hand at typ on 9cc3980 (model), 0 gate misses; the logic bench's ties at
       080020b; the transistor wake deck (the lane bench in ``.ci/run`` at fd80201, schematic, typ and slow: 0 errors in 140 and 134 bits after the wake and in 100 and 98 before it, no word lost, the TX root stopped 256 CK8T cycles (32 words) and CKS 128; the fast corner's lane bench stopped in its block measurements there and was not rerun on the fix).

   * - R2-4 In half speed every code may pass the eye search
     - At 8 Gb/s the failing zone can fall between coarse steps, and a reseeded checker passes past
       the edge, so the window has no centre.
     - medium
     - In half speed the checker keeps its seed from code to code, so the one-bit slip marks the data
       edge. The edge is refined in single codes and the code is set 128 away.
     - Logic bench, ``half_0`` and ``half_1``: every product lane reads back the edge search's window
       and a code near the bench's own prediction of the half-speed eye centre. Model bench,
       ``train_half``. The search alone on a lane model, ``tests/test_eye_search_half.py``.
     - Built in ``eye_search``. At half speed the checker locks once at code 0 (or 128) and keeps
       its seed while the code steps by 4 and then by 1, the first failing code is the edge and the
       code is set 128 past it. A lane with no edge over the whole circle fails with eye status 3.
       Shown (model) in the logic bench by hand on f7a850e (LOGIC_JOBS=2, 0 failures in 2645
       checks): every product lane of ``half_0`` and ``half_1`` reads a 255-code window, its code
       lies within 5 codes of the prediction and 1 to 4 codes below the old sweep's window centres,
       0 bench errors, training 10.48 and 10.21 us (12.58 and 12.31 us with the old sweep), and
       every full-rate case reads the same figures and codes as on 084793a. The model bench by hand
       on f7a850e (nominal parameters) trains 17 lanes at half speed with 0 errors in 10.55 us
       (12.65 us on 084793a), its half-speed codes 1 to 4 codes lower (lanes 0 and 1, where the lane
       bench's half-speed decks run, 84 and 206 against 87 and 208), and its full-rate codes
       unchanged. ``tests/test_eye_search_half.py`` covers edges between coarse codes and above code
       252, a noisy code 0, no edge (status 3) and a dead lane (status 2) on a lane model. Not run:
       the lane bench's half-speed decks at the new codes, and a logic-bench case with a dead lane
       at half speed.

   * - DR-23 Offset calibration walks for ever beside an uneven trim step
     - Bench ``slicer`` at typ, mismatch seed 4: the binary search ends at code -7 (+0.32 mV), but the
       check wants ones one code below and zeros one code above, so the walk moves between two
       neighbours and never passes. Both calibrations of that seed time out, also with 240 cycles.
     - medium
     - ``offset_cal`` ends on a crossing. After the binary search a walk steps one way from the last
       trial until a code's majority differs from the code before it and keeps the code before it,
       so it never comes back to a code. Past full scale it holds full scale until its time-out.
     - Bench ``slicer`` (rows ``slicer_offset_after_cal`` and ``slicer_seeds``, 20 seeds, two
       calibrations each, at every corner) and the testbench ``model/offset_cal_tb.sv``
       (``tests/test_offset_cal.py``, even and uneven steps, memory of either sign, noise).
     - Met. Bench ``slicer`` in the sign-off of 4ea9353: each of the 40 calibrations a corner
       ends with a code, none in its time-out, and the worst offset left is 1.83 / 1.74 / 2.56 mV at
       typ / slow / fast. The testbench passes 2,166 cases. The planted swap of two trim bits is
       caught by ``bench/trim_bits.py`` (``trim bits not binary``) in the same sign-off.

   * - DR-24 The TX die's logic stops with the clock that it gates
     - Idle gates ser8's root clock, and ``tx_ctrl``'s sideband filter, park and word registers and
       its word count run on ``tx_ck2`` behind that gate, so nothing on the TX die can count to the
       restart word or see the wake. ``tx_ctrl`` also loads zero words while parked.
     - medium
     - The TX die's control runs on a free-running divider beside the gate, and park acts at
       ``tx_drv`` only, never on the word pipeline.
     - The lane's wake in transistors and the model's wake, each checked from the first word.
     - Built: ``tx_ctrl`` (sideband, word count, park, gate enable) runs on ``tx_fck2`` from a free-running
       copy of the serialiser's dividers beside the gate; park acts at ``tx_drv`` only and leaves
       the word pipeline. Shown: the model bench by hand at typ on 9cc3980 (model) and the logic
       bench at 080020b check every word from the first after the wake; in the transistor wake
       deck the co-simulated ``tx_logic`` pauses and restarts ser8 and its words run on with no word
       lost (the lane bench in ``.ci/run`` at fd80201, schematic, typ and slow: 0 errors in 140 and 134 bits after the wake and in 100 and 98 before it, no word lost, the TX root stopped 256 CK8T cycles (32 words) and CKS 128; the fast corner's lane bench stopped in its block measurements there and was not rerun on the fix).

   * - DR-25 Half speed trips the clock-loss detector
     - ``clk_det`` counts the common ``rx_wck``, which becomes CKRX / 16 through ``ck_mux2`` at half
       speed. Its window then reads about 62 against 125 +- 2, and it reads low while ``ck_mux2``
       switches, so ``seq`` reports a lost clock within 1 us.
     - medium
     - ``clk_det`` counts an unswitched CKRX / 8 tap ahead of ``ck_mux2``.
     - A logic-bench case that trains at half speed and stays ACTIVE over several detector windows,
       and the model's half-speed run.
     - Built: ``clk_det`` counts ``rx_wck8``, an unswitched CKRX/8 tap ahead of ``ck_mux2``. Shown in the
       logic bench at 87188b4 (0 failures in 2638 checks, reset test 0 unknown outputs in 29241):
       ``half_0`` and ``half_1`` stay ACTIVE over 3 us (three detector windows) after training.

   * - DR-26 The odd-slip hop fails half the lanes at half speed
     - At half speed the 256 codes span one 125 ps UI, so there is one eye, and the code 128 away
       from it is the data edge. A lane that frames on an odd slip and hops to the other eye (DR-18)
       ends without a window, and about half the lanes do so.
     - medium
     - No hop at half speed. Both dies stop and restart on single 8 GHz cycles, which are single bits
       there, so an odd slip is kept.
     - The model's half-speed training on every lane from both divider start states, and a
       logic-bench case at half speed.
     - Built: at half speed ``align`` keeps an odd slip. Shown: the model's half-speed training trained 17
       of 17 lanes from their seeded post-PI divider states (the model bench by hand at 16a40bd at
       typ (model, nominal mode delays)); the logic bench's ``half_0`` and ``half_1`` (the logic
       bench at 87188b4 (0 failures in 2638 checks, reset test 0 unknown outputs in 29241)).

   * - DR-27 The gate enable's retime has no ungated CKS
     - R2-3 retimes each lane's gate enable on its ungated CKS, but ``pi_c2c`` brings out only the
       gated ``ck`` and ``ckb``. A flop on the gated clock can stop it and never restart it.
     - medium
     - ``pi_c2c`` brings out an ungated tap ahead of its gate, and the PI table is measured again with
       that load.
     - The lane's wake at its trained code in transistors, and the model's wake over codes in both
       eyes.
     - Built: ``pi_c2c`` has an ungated complementary tap pair ``ckt`` and ``ckbt`` (2 fins) that
       clocks ``rx_fck``, and the PI table of the block measurements is measured with its load.
       Shown: bench ``rx_gate`` at a53bc6d; the transistor wake deck, whose CKS stops and restarts
       through ``rx_fck`` on the taps (the lane bench in ``.ci/run`` at fd80201, schematic, typ and slow: 0 errors in 140 and 134 bits after the wake and in 100 and 98 before it, no word lost, the TX root stopped 256 CK8T cycles (32 words) and CKS 128; the fast corner's lane bench stopped in its block measurements there and was not rerun on the fix).

   * - DR-28 In-deck calibration does not fit separate half-speed and wake decks
     - Each transistor deck calibrates its own slicers (DR-15), so the lane deck is 25.1 ns, 12 ns
       of it calibration and searches. Separate half-speed and wake benches would each rerun the
       block measurements and the training, about 75 core-minutes a corner more.
     - low
     - The lane bench carries every transistor deck of the lane on one set of block measurements and
       one training. The full-rate deck runs on through idle and wake after its PRBS, and two
       half-speed decks run beside it, with the same devices in the same order.
     - ``.ci/run``'s time and each bench's core-minutes.
     - Built: the lane bench runs the full-rate deck and, from the moment its calibration ends, the wake
       deck and two half-speed decks beside it with its trims forced (same mismatch seed; the
       clocks' control devices that only the wake deck holds come after every shared device, and
       the bench checks that three shared devices draw alike in every deck). The wake runs as its own
       full-rate deck rather than on the end of the full-rate one, so the path stays short. Cost in
       the lane bench at typ (the lane bench in ``.ci/run`` at fd80201, schematic, typ and slow: 0 errors in 140 and 134 bits after the wake and in 100 and 98 before it, no word lost, the TX root stopped 256 CK8T cycles (32 words) and CKS 128; the fast corner's lane bench stopped in its block measurements there and was not rerun on the fix): 74.7 and 64.4 core-minutes at typ and slow in ``.ci/run`` at fd80201 (decks 878, 2279, 409 and 399 CPU-s at typ) (pending ``cost_lane_bench``); CI's time is
       printed by ``.ci/run``.

   * - DR-29 The clock receiver's input copy no longer matches the slicer
     - ``clk_rx`` copies the slicer's input gate so that clock and data see the same input delay. Its
       copies of the calibration ties were still 2-fin lvt devices after the slicer's ties became
       28-fin slvt pairs.
     - low
     - The copy in ``spice/clk_rx.sp`` follows the slicer's 28-fin slvt ties (ac09fe5).
     - Bench ``clk_rx`` and the lane's timing margin at every corner.
     - Met. ``python3 bench/clk_rx.py`` at ac09fe5 (schematic): duty error 0.37 / 0.29 / 0.72 ps and
       rise delay 44.3 / 58.8 / 32.7 ps at typ / slow / fast, input load 5.0 / 10.5 / 0.9 % above two
       slicers' gates, worst duty error with mismatch 1.13 ps over 12 seeds at typ. The lane's
       smaller timing side is 24.4 / 21.8 / 27.4 ps in the sign-off of 4ea9353.

   * - DR-30 A late forwarded clock with some divider start states stops bring-up
     - With the forwarded clock starting 1.3, 2.0 or 4.4 us after reset release and other divider
       start states than ``clock_late``'s, the PI model of one lane reports 32 t lines of subset B
       moving in one CKS period about 50 ns after the clock starts.
     - high
     - ``pi_dec`` never saw a reset edge in the simulation (the reset synchroniser's output starts at
       the 0 it resets to), so its lines stayed all zero, which is subset B at code 224, until the
       first ``rx_wck`` edge. ``pi_dec`` now drives the PI's output gate enable, low in reset and
       high one ``rx_wck`` cycle after the release, so CKS starts only on settled lines. The PI
       model checks the first edge after its enable rises against the lines when it rose.
     - Logic-bench cases ``clock_late_0u4``, ``clock_late_2u0``, ``clock_late`` (5 us) and
       ``clock_late_8u0``, each with its own divider start states.
     - Met. In the sign-off of 4ea9353 the four late-clock runs end ACTIVE with status 0, and the
       logic bench reads 0 failures in 2169 checks. On the logic before the fix the PI model stops
       three of the four runs at their first CKS edges.

   * - DR-31 CI spends most of its limit before the modes are built
     - ``.ci/run`` in a fresh clone of the lane before this round took 98 minutes: 65 for the
       benches and 33 for the planted faults, which reran the slicer bench and the model bench at
       every corner.
     - low
     - Each bench prints its core-minutes, and ``make test`` prints them in a table after the
       sign-off. The trim-bit fault and the logic fault are caught by short commands of the
       project's own (``bench/trim_bits.py``, the logic bench's PRBS cases). The slicer bench makes
       one decision a trial, the PI sweep runs in four decks side by side, the lane deck's
       largest step is 1.6 ps and its PRBS starts 9 ns in, and the logic model's scheduling was
       made cheaper. Under the sign-off the benches beside the lane run at a lower CPU priority,
       so the lane's chain of measurements, training and deck keeps its cores.
     - ``.ci/run``'s time and the cost table of ``make test``.
     - Met for CI's time, open for three budgets. ``.ci/run`` in a fresh clone of 4ea9353 took
       3334 s (56 minutes: 40 of benches, 15 of planted faults) with the sign-off OPEN; the run of
       eb86723 before the lower priority took 3668 s. Core-minutes a corner in the sign-off of
       4ea9353 (typ / slow / fast): slicer 9.1 / 8.8 / 9.4 (budget 12), PI 22.0 / 21.6 / 22.5 (15;
       13 on a quiet machine), lane deck 69.5 / 56.3 / 75.7 CPU-s per ns (50; about 40 on a quiet
       machine), block measurements about 17 in the lane runs (8; 14 on a quiet machine, with the
       attempts in Design failures, Block measurements), the whole lane bench 44.5 / 39.2 / 47.6.

   * - DR-32 The whole lane logic is too large for one flow run in CI
     - ``lane_logic`` synthesises to about 168,000 cells and 22,000 flops in one module for two dies,
       which no flow can place as built.
     - low
     - The logic is split as it is placed: ``tx_logic`` (TX die), ``rx_slice`` (RX die, one beside
       each of the 17 lanes) and ``rx_common`` (``seq``, ``regs``, ``remap``, ``clk_det``), with
       ``lane_logic`` only their wrapper. ``rx_common`` reads each lane's registers back through
       its slice one word at a time (1,192 ports in place of 6,806).
     - The sign-off's bench ``flow`` (rows ``flow_setup_slack``, ``flow_hold_slack``,
       ``flow_violations``): the three parts through the kit's OpenROAD flow side by side; yosys
       cell counts of each part (Logic, the split), and the logic bench and reset test.
     - Split and hardened. ``signoff sim signoff/ondrel.toml flow`` on 6bea7e8 (the RTL of the
       sign-off): worst setup slack 20.5 ps (``rx_slice``, SS Liberty), worst hold 7.2 ps, 0 route
       DRC and 0 slew, capacitance and fanout violations over the three; 18.2 / 26.2 / 18.3
       core-minutes for ``tx_logic`` / ``rx_slice`` / ``rx_common``, 62.8 in all against the 30
       budgeted (pending key ``cost_flow_bench``), 13 minutes of wall time. Logic bench 0 failures
       in 2638 checks on the same RTL.

   * - DR-33 The TX die's gated and free-running clock chains are not held in step
     - At power-up the free-running divider copy beside the TX gate starts in another state than
       ``ser8``'s dividers, or the TX resets release one 2 GHz cycle apart, or ``tx_rst_n`` falls
       during a pause and clears the stop at once. ``tx_fck2`` then runs k CK8T cycles from
       ``tx_ck2``, the stop falls on the wrong word start, and the first word after every wake
       carries 2k wrong bits on every lane.
     - high
     - ``tx_clk`` holds both chains of the same cells (gate, half-speed divider and mode muxes, then
       ``ser8``'s two dividers and their free twins). One reset synchroniser of ``ck_dff`` on CK8T's
       falling edge presets all six dividers and releases them on one CK8T edge, and its output is
       the TX logic's only reset. The stop flop in ``tx_logic`` changes only halfway through a
       free-chain word, and its enable reaches the gate through a retime chain (fck4, two free-root edges,
       CK8T) into the gate's latch, so the stop and the restart take effect on a fixed CK8T edge.
     - Bench ``tx_clk`` (``make tx``) at each corner and both speeds, from unequal start states of the
       chains; the model's free-chain start keys (``tx_fdivh_start``, ``tx_fdiv4_start``,
       ``tx_fdiv2_start``), drawn apart from the gated chain's; the logic bench's coverage of every
       offset between the chains (``tx_chain_offsets``); ``verilator --lint-only -Wall`` of ``rtl/``.
     - Met. Bench ``tx_clk`` at fe451de (schematic, both speeds, each corner; before the gated chain
       became the subcircuit ``tx_root``, with the same devices): every stop and restart on the
       CK8T edge designed, smallest slack 18.1 ps (R2's hold at fast, half speed). The logic bench
       at 080020b (models, nominal set) covered all four offsets between the chains
       (``tx_chain_offsets``) with 0 failures in 3,238 checks (reset test 0 unknown outputs in 29,241); ``verilator --lint-only -Wall`` of ``rtl/`` is clean.
       The wake deck holds both chains, the synchroniser and the retime in transistors (the lane bench in ``.ci/run`` at fd80201, schematic, typ and slow: 0 errors in 140 and 134 bits after the wake and in 100 and 98 before it, no word lost, the TX root stopped 256 CK8T cycles (32 words) and CKS 128; the fast corner's lane bench stopped in its block measurements there and was not rerun on the fix).

   * - DR-34 The RX gate's retime edge is chosen by the model, not by a circuit
     - A lane whose trained code puts the ungated CKS edge within a flop's aperture of the moment its
       gate enable changes. The PI model picked the edge farther from the change by reading the
       simulation's time, and the transistor wake deck placed its request half a period from the
       edge by bench arithmetic. In silicon stop and restart would resolve one CKS cycle apart and
       slip two bits on every word after the wake.
     - high
     - Each lane counts its gated cycles on a free-running clock of its own. ``rx_fck`` divides
       ``pi_c2c``'s ungated tap by two and four (fck4, ``rx_fck2``), and ``lane_gate`` takes the
       request into ``rx_fck2`` through a synchroniser, closes the gate on its rise and opens it
       only at a boundary of a 16-cycle counter, so the gate lasts a multiple of 64 CKS cycles. The
       gate level is retimed by a ``ck_dff`` on fck4 into the gate's latch, so its CKS edge is fixed
       by design, and a one-cycle doubt of the synchroniser moves the whole gate, never its length.
       The model's edge choice by simulation time is gone: the PI model gives ``rx_fck2`` from its
       own seeded divider state and retimes the gate as the circuit does.
     - Bench ``rx_gate`` (``make rx_gate``) at each corner; the logic bench's ties (``second_eye``,
       ``half_1``: ``rx_fck2`` edges placed 2 ps either side of and on the request's change, at
       both speeds); the model's wake runs (row ``model_wake_gate_misses``); the transistor wake
       deck.
     - Met. Bench ``rx_gate`` at a53bc6d: smallest window margin 26 ps (the retime flop's setup at slow,
       with a 150 ps launch), 64 cycles stopped and no runt pulse in every gate deck at each corner.
       The logic bench at 080020b: the ties of ``second_eye`` and ``half_1`` took the rise and
       the fall on the edges expected at both speeds. The wake deck runs ``lane_gate`` co-simulated
       on the lane's transistor ``rfck2`` into ``rx_fck`` (the lane bench in ``.ci/run`` at fd80201, schematic, typ and slow: 0 errors in 140 and 134 bits after the wake and in 100 and 98 before it, no word lost, the TX root stopped 256 CK8T cycles (32 words) and CKS 128; the fast corner's lane bench stopped in its block measurements there and was not rerun on the fix).

   * - DR-35 The idle length register has no safe range, and no idle outlasts 256 words
     - ``IDLE`` = 0 made the gate's end equal its start and left every CKS stopped while the status
       read ACTIVE; ``IDLE`` above about 240 ungated after the TX had restarted. The TX pause was one
       fixed 256-word block, far shorter than the drift the idle is specified against.
     - high
     - An idle lasts whole blocks of 256 words, from the block end S after the idle command to the
       block end W after the wake command, counted on the forwarded clock on both dies. ``CTRL[9]``
       is a level, and ``IDLE`` is a wake timer in blocks (0 for none); every value of it is legal.
     - Logic-bench idles ``cleared`` (``IDLE`` = 0), ``timer_65535`` and the held pair at both speeds;
       the model's wake runs, among them an idle of 40 blocks with the drift (rows
       ``model_wake_long_idle``, ``model_wake_errors``).
     - Met in the logic bench at 080020b: ``cleared`` and ``timer_65535`` end ACTIVE with status
       0, the TX and RX on the same block ends, every lane gated a multiple of 64 CKS pulses. Model
       bench by hand at typ on 9cc3980 (model): idles of 256 to 10,240 words with 20 mV and 5 ps of
       drift, error-free data 10 word clocks after the restart. Open on the model at every corner:
       the sign-off in ``.ci/run`` at 97c6e84 read 622 / 595 / 622 checker errors at typ / slow /
       fast, each in the first word a checker takes after its hold, cause not traced yet
       (``signoff/pending``, ``model_wake_errors``).

   * - DR-36 A held idle request leaves ACTIVE for one reference cycle
     - With ``CTRL[9]`` held, ``seq`` went to ACTIVE at the end of an idle and left again on the next
       reference cycle, which at half speed a late synchroniser in ``tx_ctrl`` could miss, leaving
       every lane a block out of step with status 0.
     - medium
     - A new idle waits a whole block in ACTIVE, so the TX has taken the last wake before the next
       idle command, and both dies take every command in the first half of a block.
     - Logic-bench idles ``held_1`` and ``held_2`` in ``train`` and ``half_0``.
     - Met. Logic bench at 080020b: with ``CTRL[9]`` held, 512 words of data lay between the two
       idles at both speeds, both dies took both idles, and no third idle followed the clear.

   * - DR-37 A restart during the half-speed switch jams every FIFO
     - ``CTRL[0]`` written during the 40 reference cycles of HALF: the restart does not clear
       ``half_switch``, the next bring-up skips HALF, and ``fifo_clear`` holds every FIFO.
     - medium
     - The restart clears the switch, and the switch stops the lane clocks around ``ck_mux2``.
       Carried by the speed-change work that follows the idle state, not built yet.
     - The logic bench with a restart inside HALF (not built yet).
     - Open, on ``signoff/pending`` (``rtl_seq_half_speed_idle``).

   * - DR-38 The lane is told its corner
     - The driver's strength code comes from a table keyed on the corner's name in the benches; at ff,
       0.665 V, 125 C its choice launches at 40.5 ohm against the 25 to 32 ohm aimed at.
     - medium
     - A driver calibration against a reference resistor that sets the code through the logic at
       bring-up. Carried by the driver calibration work that follows the idle state, not built yet.
     - The calibration at the three corners and the four crossings, and the lane at the crossings on
       its own code (not built yet).
     - Open, on ``signoff/pending`` (``crossed_driver_code_fast_hot``, ``crossed_lane_not_run``).

   * - DR-39 The idle state's power is not known
     - Idle keeps the forwarded clock, ``clk_rx``, the phases and the CML interpolator running at
       8 GHz, and no figure said what an idle lane draws against an active one.
     - low
     - The wake deck measures each block's supply current in idle beside active, and the datasheet
       gives an idle lane's power, where it goes, and the wake time.
     - The lane bench's wake figures (``wake_active_ua_*``, ``wake_idle_ua_*``,
       ``wake_idle_to_active_pct``) and the datasheet's Idle power.
     - Shown at typ (the wake deck in ``.ci/run`` at fd80201, schematic): an idle lane draws 1109 uW against 3149 uW active at typ (35.2 %) and 940 against 2891 uW at slow (32.5 %). In idle at typ the PI's CML keeps 600 uW, the receiver 249 uW, a seventeenth of the forwarded clock 188 uW and the two free chains 72 uW, and the serialiser and driver stop. A deeper idle with the PI's CML bias off is an estimate
       in the datasheet, not built.

   * - DR-40 The wake deck's checker borrows the full-rate deck's word grid
     - The wake deck's words were compared on the full-rate deck's alignment, one word before the
       idle. A change that moves one grid against the other reads about half the bits wrong on a
       wake that carried every bit, and a word lost or repeated at the wake would be hidden.
     - medium
     - The wake deck's checker reads the deck's own captures in order, aligns the words before the
       parked stretch on their first captures and those after it on their last, and counts the TX
       words lost or repeated across the idle from the stream the deck's logic sent. Every bit
       from the first capture to the last data word before, and from the first data word after to
       the deck's end, is compared.
     - Rows ``lane_wake_pre_bits`` (at least 64) and ``lane_wake_lost_words`` (0) beside the locked
       wake rows at every corner; the checker's tests in ``tests/test_lane_modes.py`` (a stream the
       borrowed grid would read a third wrong, a lost word, a repeated word, a word held at one
       level beside the park, a missing input).
     - Met at typ and slow in ``.ci/run`` at fd80201 (schematic): 100 and 98 bits checked before the idle and 140 and 134 after it with 0 errors, no word lost or repeated; the checker's tests pass (``python3 tests/run.py``). Fast was not run on the final code.
