.. ------------------------------------------------------------------------------
.. design_review.rst    review findings and where each is covered
.. ------------------------------------------------------------------------------

=====================
snepll design review
=====================

1. Method
=========

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it by hand
(headroom, range, stability and start-up at the worst corner, the logic's
sequences and the CPU time of the longest run) and reported only faults that
they could show with a failing case. A second reading of the plan added four
more cases (R2-1 to R2-4). No circuit was simulated in either review. The
plan was fixed as the table says, and no limit of the specification was eased.

The first landing (the whole loop on first-cut transistors at tt) was then
read as a design review of its own, with loop gain, leakage and matching
recomputed and short single-corner runs (FL-1 to FL-15). The second version
of the plan, which adds the tracking path, was reviewed by reading with a
linear and a cycle-by-cycle loop model (SV-1 to SV-4). The landing at
which the loop first locked at tt, ss and ff was read as a review of its
own, with short runs of 20 mismatch seeds on the pump, bias and lock
detector and hand-written cases of the logic and the model (LC-1 to
LC-15), and the third version of the plan was reviewed by reading
(TV-1 to TV-5). The landing that added the model bench, the logic bench and
the tracking path was read as a review of its own, backed by short runs of
the tracking leaf under 20 seeds, the ring's top band at ss and the model
with the real control logic at every corner's fit (CM-1 to CM-10). The
three landings that repaired those were read in turn, backed by the loop
bench's own step harness on the CI run's transistor runs, a steady-state
solve of the seeded tracking leaf, single-device leakage decks, yosys on the
logic and the model with the real control logic at every corner's fit
(RR-1 to RR-10).

2. Findings
===========

The table below gives each failing case, its severity, the fix and the test
or run that covers it. A run that is not built yet is marked pending with the
part that will carry it, and stands in the pending list of the sign-off
configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A binary 3-bit capacitor bank gives uneven band steps, so bands 0 and 1
       overlapped by 1% at tt and left gaps at ss, and the 6.875 GHz top was
       missed at ss.
     - blocking
     - Thermometer bank of seven graded segments with equal-ratio steps,
       bands of 17.5% span and 11.5% step.
     - tuning bench (range_low, range_high, band_overlap) at tt, ss and ff
   * - DR-2
     - R1 2.5 kOhm, C1 37 pF and C2 3 pF peaked 2.9 dB at ff and spread the
       bandwidth to 15.3 MHz.
     - blocking
     - Icp 80 uA in four legs, R1 2.2 kOhm, C1 100 pF, C2 3.5 pF (8.0 MHz,
       1.0 dB, 65 deg).
     - model bench (bandwidth and peaking rows in both TA modes) at tt, ss
       and ff; the filter was kept at 2.2 kOhm, 100 pF and 3.5 pF, which
       keeps every point inside 4 to 14 MHz
   * - DR-3
     - The lock detector sampled up OR dn 40 ps after the edge, inside the
       PFD reset pulse, so it never saw lock and the TA was never enabled.
     - blocking
     - The flop is clocked by up OR dn through a replica of the reset delay
       plus a window of 40 ps (bypass) or 80 ps (TA), and locked needs the TA
       enabled and the lock output high.
     - lock monitor cases of the RTL test; the loop bench's settling run
       holds the window with the TA enabled and the lock output high
       (lock_typical, lock_corners); the logic bench's cold starts around the
       model
   * - DR-4
     - The binary band search kept the band on one side of the target, so a
       quarter of targets fell outside the chosen band.
     - serious
     - Count the two neighbouring bands over 128 cycles and keep the nearer,
       with band_fail only past a threshold.
     - RTL testbench (cold start at N = 16, 20 and 22, and a target in the
       gap nearer either band); logic bench cases around the model (cold
       start at N = 16, 20 and 22, target midway, target at a range edge,
       band_fail)
   * - DR-5
     - A majority of four straight and four swapped comparator decisions ties
       when the duty error is below the offset, leaving 2.1 to 2.3% error.
     - serious
     - One search in each polarity and the rounded mean of the two codes,
       trim range 10% each way at 0.625%.
     - RTL testbench (comparator offsets of 2.0% and 1.2% against duty
       errors of 1.5% and 3.0% trim to within one step); the duty bench on
       transistors is pending
   * - DR-6
     - A transistor trim search over 20 seeds and the loop run on 400
       devices did not fit in CI.
     - serious
     - Duty read against code and replayed, two-point detector solve, every
       bench but loop under 10 minutes a corner, two-run loop form past 30
       minutes.
     - CPU time of each bench, recorded in the README
   * - DR-7
     - L(1 MHz) of -80 dBc/Hz and a 3 MHz flicker corner put the ring alone
       past 4 ps at ss.
     - serious
     - Ring budgeted at about 4 mW for -84 dBc/Hz at ss, flicker included.
     - pending: budget bench (jitter)
   * - DR-8
     - A 1024-cycle fine-lock timeout put a fallback lock at 4.7 us.
     - minor
     - 192 cycles (see SV-3).
     - RTL testbench (fallback on the fine-lock timeout and on a second
       loss)
   * - DR-9
     - Lock stayed asserted when the reference stopped.
     - minor
     - Watchdog in the divider clock domain.
     - RTL testbench (reference stopped for 20 us while locked: lock and
       pump fall, relock in the same band without the preset)
   * - DR-10
     - N outside 16 to 22 reached the divider (N = 27 locked at 8.4 GHz).
     - minor
     - Such a write is refused and flagged.
     - RTL test (writes of 15, 23 and 31 refused)
   * - DR-11
     - A 50 ps start exceeds the TA linear range at ff, so a gain-only model
       differs from the transistors by 11 to 23% of the step.
     - serious
     - The model carries the measured TA transfer curve.
     - pending (agreement): loop bench in the clean-clone CI run, 15.7,
       22.3 and 9.2% at tt, ss and ff with the tracking path; 3.4, 3.3 and
       5.7% with the pump's start-up repair before it
   * - DR-12
     - With a strong-inversion beta multiplier Icp x R1 goes as
       1/(mobility x R) and moves by up to a factor of two at the crossings.
     - serious
     - Weak-inversion bias core with a CTAT share (see R2-2 and FL-3).
     - pump check: Icp x R1 is 0.965 (ss, -40 C) to 1.032 (ss) of tt over
       tt, ss, ff and the two temperature crossings
   * - R2-1
     - A band chosen at -40 C drifts out of the control window when the chip
       warms to 125 C, because the ring's bias follows temperature and no
       band search is repeated. A ring run confirmed it: band 3 at
       mid-window gives 7.12 GHz at -40 C and 5.88 GHz at 125 C (tt models,
       0.7 V), a 17% drop against a band span of about 19%.
     - serious
     - Budget the ring's drift at a fixed band code, compensate the starving
       current and widen the bands until it fits.
     - still open: band-hold row pending (a band chosen at either
       temperature extreme, checked at the other)
   * - R2-2
     - Mobility following T^-1.5 takes the loop gain to 1.9 times nominal at
       ff and 125 C (over 14 MHz) and to 0.46 at ss and -40 C (under 4 MHz).
     - serious
     - Beta multiplier core in weak inversion, so Icp x R1 follows only
       absolute temperature.
     - pump check: the weak-inversion core alone gave 0.73 to 1.39 of tt at
       the crossings; with the CTAT share of FL-3 it is 0.965 to 1.032.
       Bandwidth at the crossings is pending (model_crossings)
   * - R2-3
     - A legal write of N while locked had no defined effect and could leave
       the loop unlocked with no band search.
     - serious
     - An accepted change of N clears lock and restarts the sequence at the
       preset, with div_n updated while the loop is open.
     - RTL testbench (N changed while locked: lock cleared, the sequence
       restarts at the preset, div_n changes only with the pump stopped, and
       the loop relocks in the band of the new N)
   * - R2-4
     - The agreement row compares the phase step mostly in bypass, so a model
       whose TA-mode loop gain is wrong by a factor of two still passes.
     - serious
     - After the TA is enabled, apply a second phase step inside its linear
       range to both and report the larger error, each as a share of its own
       step.
     - loop bench: after the TA is on it steps -20 ps and prints the
       larger share (TA parts 2.6 to 5.7% before the tracking path, 7.7 to
       22.3% with it); the row stays pending (agreement)
   * - FL-1
     - At ss the idle pump legs and the open preset switch leak 467 nA into
       vctrl, worth 18.4 ps of static error at the TA input.
     - blocking
     - Disabled legs steered to the rails, a stacked preset switch, under
       25 nA in all.
     - pump check (vctrl_leak_na): 29.5 nA at ss and 28.0 nA at ff 125 C,
       still over 25 nA and listed (pump_leakage)
   * - FL-2
     - Weak-inversion pump mirrors with separate up and down chains give
       about 72% sigma of up/down mismatch.
     - blocking
     - Strong-inversion mirrors, up mirrored from down, split sources.
     - pump check: 0.15% at mid-window, 4.8 to 9.5% at the window edges
       (pump_matching listed); the mismatch figure is pending on the
       detector bench (spe_mismatch)
   * - FL-3
     - Icp x R1 follows absolute temperature and Kvco varies across a band,
       so 15 of 30 corner and mode cases miss 4 to 14 MHz.
     - serious
     - CTAT share in the bias, filter recomputed for a loop gain of about
       0.8, vctrl held near its calibrated point.
     - pump check (Icp x R1 within 0.965 to 1.032 of tt); model bench
       (bandwidth and peaking at the lock points of N = 16, 20 and 22 and at
       0.1 V either side of the window centre), which keeps every point
       inside 4 to 14 MHz with the filter unchanged
   * - FL-4
     - A band chosen cold drifts 16% by 125 C, more than a band holds.
     - serious
     - Slow tracking path into a second starving input, frozen while lock
       is low.
     - tracking leaf in the core on the ring's vtrack input (track_check);
       band_hold, a row of the project's own, at tt, ss and ff (held
       margins 8.6, 4.1 and 9.0%); the logic bench's temperature_ramp case
       on the model's tracking path
   * - FL-5
     - The lock window is 29.6 ps at the TA input at ss, wider than the
       20 ps row, and spreads 1.8 to 1 over corners.
     - serious
     - One window delay from the pump's reference current, at most 20 ps at
       the input.
     - pfd check: 53.5 to 60.5 ps at the PFD at 20 uA, 11.3 to 18.7 ps at
       the TA input over tt, ss and ff with 16 to 24 uA; at doubled wire
       load it is pending (wireload_x2)
   * - FL-6
     - The ten-cycle transistor run was judged on vctrl endpoints across the
       preset release, where vctrl relaxing onto C1 moved the phase by about
       83 ps.
     - blocking
     - The preset opens five R1 C2 before pump-on with the pump off, the
       start is trimmed on C1 from the transistor ring, and two runs with
       steps of +25 and -25 ps are judged on their difference. The
       reference takes its step relation before pump-on, so that the PFD
       pairs the edges as it does in lock.
     - loop bench, transistor runs (lock_typical)
   * - FL-7
     - The settling run was shorter than R1 C1 and nothing tested that it
       had settled.
     - serious
     - The means of the last two blocks of 16 cycles must agree within
       1 ps, and spe_ps is taken from the last 32 cycles. The run is 128
       compared cycles, past the tail of the zero's R1 C1, with the preset
       opened five R1 C2 before pump-on.
     - loop bench, settling run (settled, locked): met at tt, ss and ff,
       0.24 to 0.31 ps between the blocks
   * - FL-8
     - The ring was timed across the band write at ss, so the transistor run
       started 450 MHz fast, and the fitted ring was not held to it.
     - serious
     - The ring is timed over the four cycles before pump-on, long after the
       band write, and locked needs the fitted ring within 1% of it.
     - loop bench (ring_offset_pct: -0.083% at tt, -0.106% at ss and
       0.001% at ff)
   * - FL-9
     - A d_cosim library that failed to load was not caught, so a deck
       without its logic printed figures.
     - high
     - The runner treats "failed to load simulation binary" as fatal, and
       the loop bench refuses a library older than the RTL.
     - runner test (missing library)
   * - FL-10
     - No test called the functions behind locked, spe_ps and power_mw.
     - high
     - Known-answer tests for each.
     - loop bench tests (settling rule, two-step correction, counts, filter
       values and charge, schedule); the power and spe_ps window functions
       are tested through measure.average and static_phase_error
   * - FL-11
     - The TA bench subtracts the zero-input output, so its sign check can
       never fail and the offset is not printed.
     - medium
     - Sign on the absolute output, offset printed. The offsets of -2.5 to
       -3.4 ps came from the bench loading ref alone; with both inputs
       loaded alike they are below 1 fs.
     - ta bench (offset_ps, monotonic_errors on the absolute output) and
       its tests
   * - FL-12
     - CI installed only make and used whichever python3 came first.
     - low
     - CI installs make, g++ and python3-venv, checks every tool and the
       kit models, and runs in a virtual environment.
     - CI on a clean clone
   * - FL-13
     - Seven ngspice fault patterns and five corner tables in the block
       checks.
     - low
     - One runner and one corner source.
     - the tuning and ta benches and the pfd, cp, mmd and outbuf checks run
       ngspice through tools/ngspice.py, and the checks take their corners
       from tools/corners.py
   * - FL-14
     - Leaf schematics were written by Python descriptions, so they could not
       be edited in xschem.
     - serious for review
     - The .sch files are the sources, and the descriptions and their writer
       are removed. The signal paths are drawn with wires.
     - leaf-cell netlist test (kit devices, scaled passives, one wire load a
       net); eleven cells redrawn with sorted netlists unchanged; cp still
       holds labels only
   * - FL-15
     - The ring replica devices carry no reasons, the settling run's lock
       decision took a constant count, and power was taken while the loop
       was still correcting.
     - minor
     - The count is judged in the transistor runs alone, and power is the
       mean over the last four cycles of both step runs, with the logic's
       output buffers on the core supply.
     - loop bench (power_mw); reasons beside the devices of vco.spice,
       mmd.spice and ta.spice
   * - SV-1
     - A tracking path released at lock pulls vctrl back with 0.6 uA, 24 to
       36 ps at the input.
     - blocking
     - Unity gain at most 200 Hz or a slew limit below 20 nA.
     - logic bench's hold_midway case (5 us past lock, lock high, worst
       error 9.4 ps) on the typed tt parameters; the tracking leaf's slew
       limit (2 nA into 80 pF) printed by track_check; model bench at tt,
       ss and ff with the path in the core, where its crossover is 153 to
       585 Hz but slew-limited to 12 to 13 nA, and a fit with the tracking
       ratios held at 1 gives 10.41 MHz against 10.40 at the N = 16 lock
       point at tt (track_bandwidth stays pending for the 200 Hz aim)
   * - SV-2
     - A bypass window of 20 ps at the input is narrower than the bypass
       static error at ss, so the TA is never enabled.
     - serious
     - One window at the PFD in both modes, coarse-lock timeout, fallback
       lock with its flag.
     - RTL testbench (coarse_fail and fallback cases); the window at the PFD
       is pending with the lock detector repair; logic bench cases
       bypass_error (38 ps, locks with the fallback flag) and coarse_fail
   * - SV-3
     - Through fallback the lock time reaches 4.26 us at ss.
     - serious
     - TA enabled at the wider window, fine-lock timeout of 192 cycles.
     - model bench (lock_time, the worse of the normal and the fallback
       path) at tt, ss and ff
   * - SV-4
     - During a reference loss the released tracking path runs to its end
       stop.
     - medium
     - The watchdog freezes the tracking path whenever lock is low.
     - track_hold output of the logic, high whenever lock is low; RTL
       testbench and the logic bench's reference stop cases (relock in the
       same band without the preset), with the tracking path in the core
       and in the model
   * - LC-1
     - The loop bench judged only the difference of the +25 and -25 ps
       runs and the settling deck drew nothing from vctrl, so a 0.5 uA sink
       on vctrl (about 21 ps at the TA input) still gave locked = 1.
     - blocking (bench)
     - The settling deck draws the ring's vctrl current measured in the
       corner's survey runs. One transistor run starts 25 ps from lock in
       bypass and steps -20 ps once the TA is on; each step must start
       within 40% of its size, fall to 0.7 of its largest error, and its
       filter charge must take the error's sign in most cycles (snepll
       design failures, 7.18 and 7.20).
     - loop bench's known-answer tests (nothing corrects, a 0.5 uA vctrl
       sink in the settling and the step judgement, a swapped charge sign,
       a slow fall, a start off its step, a moving loop) and the loop
       bench at tt, ss and ff
   * - LC-2
     - The settling rule leaves an R1 C1 tail of about 1.5 ps in spe_ps at
       tt and ss.
     - medium (bench)
     - spe_ps is the settled value of a fit of the R1 C1 tail with its
       known time constant over cycles 32 to 63 of the settling run, which
       must hold with the time constant taken 0.8 or 1.25 times.
     - loop bench's tail-fit tests (an exact tail, a drifting and a
       ringing run, the sign kept) and the settling runs at tt, ss and ff
   * - LC-3
     - Pump up/down mismatch is 21.5% sigma at tt with 10 mV a device,
       8.8 to 10.6 ps at the TA input for the worst of 20 seeds.
     - blocking for margin
     - Every mirror device of the pump in 16 one-fin units at gm/Id near
       10, the replica and leg switches in 4 units (snepll design failures,
       5.20 to 5.22); up/down sigma 3.86 and 5.03% with one leg, 2.74 and
       3.48% with four, at tt and ff.
     - cp_check with its 20 seeds at tt and ff (ss not run), and the
       detector bench's spe_ps over 20 seeds and three points, 5.94 ps at
       ss in the clean-clone CI run on 52d6d65 and 3.89 ps at tt in a
       single detector run after its operating-point retry (snepll design
       failures, 5.54); ff has no operating point (pending, spe_mismatch)
   * - LC-4
     - The lock window scatters from 12.7 to 23.4 ps at the TA input over
       20 seeds, because its ramp mirror is one instance each and its ramp
       capacitor is a MOS gate.
     - serious
     - The ramp devices are eight instances that copy their own current
       (diodes on bias_n between ramps, held on C2 during the ramp), so no
       ratio of two devices sets the window, and the ramp capacitor is
       ideal and scaled by cscale (snepll design failures, 5.30 to 5.33).
     - lockdet bench, rows lock_window_low and lock_window_high, over 20
       seeds at tt, ss and ff (15.71 to 17.14, 15.65 to 17.39 and 14.02 to
       15.40 ps at the TA input in the clean-clone CI run on 52d6d65), and
       the fault lockdet_small_c1
   * - LC-5
     - The bias output devices are single instances, so the pump current
       scatters 14%, and the bandwidth leaves 4 to 14 MHz at the seed
       extremes.
     - serious
     - The bias devices are split into 8 to 18 instances at the old
       density (snepll design failures, 5.40), so the pump current of bias
       and pump scatters 6.2% at tt and 4.6% at ss; the model bench takes
       bandwidth and peaking at the seed extremes into its judged worst.
     - benches/pump_seeds.py and the model bench with
       MODEL_SEED_EXTREMES=1 at tt and ss (every point inside 4 to 14 MHz);
       not in CI, because the seeded ramps stop at ff (pending,
       model_seed_extremes)
   * - LC-6
     - The ring's starving replica is one noise source common to the three
       stages, about 1 ps of the 1.8 ps ring share at ss.
     - serious
     - The budget takes the replica as one common source through its
       measured sensitivities.
     - pending: noise budget bench (jitter)
   * - LC-7
     - The model's lock detector sampled only with up and dn both high and
       its pump gave full current at any vctrl, so a stopped divider left
       lock high with vctrl above the supply.
     - serious
     - The model's detector samples up OR dn after its first rise, the
       reset delay and the window, as the cell does, and the pump currents
       and the leakage are tables against vctrl that fall to zero at the
       rails.
     - model tests (a stopped divider clears lock, the detector read on
       each side of its window) and the logic bench's divider_stop case
       (lock falls at the fifth reference edge, vctrl 0.339 to 0.6995 V)
   * - LC-8
     - A reference loss dumped a full down pulse until 8 divider edges and
       the synchroniser stopped the pump.
     - serious
     - The watchdog stops the pump at the third divider edge without a
       reference edge, without waiting for the reference domain.
     - RTL testbench (margin at lock and in the search, latency, the
       loop bench's manual runs) and the logic bench's reference_stop_ta
       and reference_stop_bypass cases (ring moves 0.19% and 0.76%)
   * - LC-9
     - One passing disturbance left the loop in bypass for good.
     - serious
     - After 1024 cycles locked in bypass following a fallback caused by
       losses, the TA is retried up to three times once the trim is done.
       The count of losses clears after 4096 cycles locked in TA mode.
     - RTL testbench retry tests and the logic bench's retry and
       retry_refused cases (TA back 2.18 us after the disturbance)
   * - LC-10
     - The model's lock time could not tell a fallback lock from a normal
       one.
     - serious
     - A normal-path lock counts only with ta_en high and fallback,
       coarse_fail and band_fail clear, a fallback-path lock only with
       fallback set, and lock_time_us is the worse of the two.
     - model bench lock-path tests and lock_time at tt, ss and ff
   * - LC-11
     - The RTL testbench closes no loop, so every lock, loss and fallback
       check passes whether or not the loop could lock.
     - serious
     - The logic bench runs twenty named cases on the model testbed,
       with the loops closed around the model.
     - logic bench (logic_bench, logic_cases) and its planted fault
   * - LC-12
     - At the measured costs CI would take about 65,000 CPU-s, over its
       120-minute limit.
     - serious
     - A CPU budget for every bench. The model bench fits only the
       bands in use and stays under 1,000 CPU-s a corner.
     - README CPU table and CI's wall time; the loop bench compares ten
       bypass and twelve TA cycles (tests of the loop bench, loop runs at
       tt and ss); in the clean-clone CI run on 8 cores the loop bench
       took 7,727 CPU-s at three corners and the model bench 473 to 519
       CPU-s a corner
   * - LC-13
     - The crossing runs left out most corners of the operating box.
     - serious
     - The eight extremes plus the passives against the transistors for the
       short block benches and the model's bandwidth and peaking.
     - pending: make crossings
   * - LC-14
     - ref_lost and the Gray count crossed clock domains from combinational
       logic, and outputs were unknown while reset was held with the
       reference running.
     - medium
     - The Gray count is launched from flops, the loss crosses with a
       handshake, and every output is held at its reset value from rst_n
       alone.
     - logic bench's Icarus reset test (reset held from time zero,
       every output checked at every reference edge, no unknowns)
   * - LC-15
     - A stale TA gain in pfd_check, no stop-time check in read_run, one file
       name for three settling runs, and missing tests of level_at, a
       garbled cycle count, a correction in which nothing corrects and the
       sign of the static error.
     - minor
     - The TA gain in pfd_check follows the ta bench's runs, every
       closed-loop run must reach its stop time, each run has its own
       file name, and the static error keeps its sign.
     - tests of measure.level_at, a garbled cycle count, a correction in
       which nothing corrects, the sign of the static error and a run
       short of its stop
   * - TV-1
     - A ramp current that follows the bias into a capacitor that follows
       cscale spreads the lock window 2.25 to 1 between ss and ff.
     - serious
     - The ramp current comes from C1, switched at the reference, into the
       ramp capacitor C3, so the window is C3 / C1 reference periods times
       a share of the supply and follows neither R nor absolute C.
     - lockdet bench at tt, ss and ff (the window at the TA input for every
       seed inside 12 to 20 ps), and the detector bench's window_margin
       (at least 3 ps above each seed's static error), 9.88 ps at ss in the
       clean-clone CI run; tt and ff as LC-3
   * - TV-2
     - Lock dropped during a TA retry, and a trim keyed to lock would search
       again on the live clock.
     - serious
     - Lock and the fallback flag stay high through a retry, a failed
       retry returns to bypass by its own exit, only a fallback caused by
       losses is retried, and the trim runs once.
     - logic bench's retry case (lock high throughout, trim code
       unchanged) and retry_refused
   * - TV-3
     - A 4-edge watchdog still dumps 3 to 5 divider periods of down current.
     - serious
     - Three divider edges, with the pump stopped at the count without
       waiting for the reference domain.
     - logic bench's reference_stop cases (ring 0.19% in TA mode, 0.76%
       in bypass) and the RTL testbench
   * - TV-4
     - The CI budgets did not fit (about 58,000 CPU-s).
     - serious
     - Budgets re-made from measured costs. The cuts of the loop bench
       wait for the one-run form of 7.18.
     - README CPU table and CI's wall time; the loop bench compares ten
       bypass and twelve TA cycles (tests of the loop bench, loop runs at
       tt and ss); in the clean-clone CI run on 8 cores the loop bench
       took 7,727 CPU-s at three corners and the model bench 473 to 519
       CPU-s a corner
   * - TV-5
     - Mirrors at gm/Id of 6 to 8 need more headroom than the window edge
       leaves at ss.
     - serious
     - The pump runs at gm/Id near 10 and is judged over the service range
       (window centre plus or minus 0.1 V). The nominal up and down still
       differ by 5.0, 9.4 and 4.9% at its edges at tt, ss and ff against
       2% (pending, pump_matching).
     - cp_check over the service range, and the detector bench's spe_ps,
       judged at the centre and 0.1 V either side, whose worst point is
       +0.1 V at ss (5.94 ps with the TA, 13.97 ps in bypass)
   * - CM-1
     - The tracking leaf's offset puts vctrl's rest point outside the
       service range at 125 C and under mismatch (+3 to +115 mV over 20
       seeds at ss, 125 C), and its worst seed's output current is four
       times the design figure.
     - serious
     - Not fixed. track_check runs 20 fixed seeds of 10 mV delvtrand on
       every device of the leaf at -40 C and 125 C with vtrack low, at its
       preset and high, and the worst rest point is the row track_rest (at most 30 mV). Three
       resizes are recorded (snepll design failures, 10.7, 10.8 and 10.10
       to 10.14). The best, with a 64 nA tail, sram loads and long-channel
       output legs, rested 20 to 32 mV for the worst seed in scratch runs
       and drove 5.7 nA against about 3.7 nA, so the leaf was not
       changed.
     - track_check at tt, ss and ff (at 125 C four to eight seeds have
       no rest point inside the control window); pending: track_rest
   * - CM-2
     - Band 0 at the window centre ran 6.405 GHz at ss, so N = 22 needed
       vctrl 101 mV above the centre and a ring 1% slower ended in
       band_fail.
     - serious
     - The ring's fixed MOS capacitor went from 1150 to 900 fins and every
       band segment and switch to 0.883 of its size, which moves every band
       up about 13% with its step kept. Band 0 runs 7.26 GHz at the centre
       at ss (5.6% above 6.875 GHz). Kvco at the lock points moved from 3.7
       to 5.9 to 3.7 to 6.2 GHz/V, so the filter was kept.
     - tuning bench's replay of the band search (worst offset of vctrl
       from the centre 62, 80 and 46 mV at tt, ss and ff over N = 16 to
       22); the model bench's row slow_ring (N = 22 with the ring 3% slow);
       mmd_check at 12.27 GHz at ff
   * - CM-3
     - Bandwidth at the service points sat on the ring table's knots, and
       the tracking path moved vctrl during the sweep.
     - serious
     - The fit tabulates each band every millivolt from a monotone cubic
       through its survey points, track_hold is held during the sweeps, a
       sweep fails when C1's voltage moves more than 1 mV or its bandwidth
       lies more than 10% from the classical loop on the table's slope,
       and MODEL_SERVICE_OFFSET_V sets the outer points.
     - model bench at tt, ss and ff (every point within 3.4% of the
       classical loop); tests of the table, the walk check, the classical
       loop and each printed point of recorded tt and ss runs; tt runs at
       offsets of 0.098 and 0.102 V on the moved bands, +3.0 and -2.4%
       from the judged figure, 5.4% apart (pending: model_service_spread)
   * - CM-4
     - The agreement row's recorded cause was wrong, and its TA share
       counted the gap left by the bypass step a second time.
     - serious
     - The model is restarted from each transistor run's own state, and
       the TA share counts from the step. The gap came from two causes,
       neither in the pump. The transistor runs started with vctrl 1.4 to
       1.9 mV above C1 and the trimmed ring about 0.015% fast, so their
       error drifted by 0.5 to 1 ps a cycle against a model that started
       in lock. The model now takes vctrl's height above C1 and a C1 at
       which its ring runs as the transistor ring did before the first
       pulse. The divider's kit inverter also gave div a slower edge than
       ref_buf, which the TA read as 0.7 to 1.7 ps of lateness, a static
       phase error that the model, fitted with both inputs driven alike,
       did not have. The divider's output driver now copies refbuf's
       (snepll design failures, 7.30 and 7.31). Most of the TA share left
       after that came from the model's coarse TA table (RR-3). What
       remains is a transistor correction of the TA step that is faster
       with about 6% less charge, whose cause is not found (7.32).
     - agreement known-answer tests of the loop bench and the step
       harness's start from a state; model step runs on the transistor
       runs of the clean-clone CI run on 72bd6df (shares of 8.6, 5.2 and
       8.8% at tt, ss and ff); loop bench at ss with both repairs (3.8%);
       clean-clone CI run with both (13.4, 3.8 and 11.7%); loop bench at
       tt after the TA table's repair (9.2%, bypass 2.6%)
   * - CM-5
     - The lock output was read at one instant, and the tracking leaf's
       input on vctrl was in no deck but the whole core.
     - serious
     - The lock output is judged over each run: low until 32 in-window
       cycles follow the last cycle beyond 1.25 times the window, then
       high with no fall, and low over the state run before pump-on. The
       tracking leaf itself is in the survey, preset, pump, bias and
       settling decks.
     - lock judgement tests (rises too early, drops and rises, high from
       reset, a short run, the tt settling case, a lock level held over
       the state run); loop bench at tt (lock rose at cycle 41, the state
       run's highest lock level 0.1 uV)
   * - CM-6
     - The loop bench took 15,762 CPU-s over three corners and a 48 to 55
       minute chain.
     - serious
     - The time before pump-on is simulated once a chain in a state run,
       and the timing and both step runs start from its saved state
       without uic. The settling run starts from a preset run that carries
       every load on vctrl, the preset waits four R1 C2, and the bypass
       and TA-step runs go in parallel. No compared cycle was cut and the
       settling run stays on transistors.
     - README CPU table and the clean-clone CI run on 8 cores: 2,264,
       2,431 and 3,032 CPU-s at tt, ss and ff (7,727 in all), 21 to 25
       minutes a corner, and 33 minutes for the whole run
   * - CM-7
     - Every reset set STATUS.ref_lost, because the divider-domain Gray
       pipeline and the watchdog reset to equal values.
     - medium
     - The watchdog is armed only at the first Gray change after reset.
     - RTL testbench reads STATUS 1 us after reset with the reference
       running (it read 0x40 before the fix); the model test requires a
       cold start's STATUS to be 0x21; the logic bench's cold cases check
       ref_lost
   * - CM-8
     - A cold-lock case passed with the band choice broken.
     - medium
     - Each of the 13 cases that end in a cold lock checks its band
       against the bands that the search can choose on the typed fit and
       the mean vctrl within 0.1 V of the window centre. A new case,
       slower_neighbour, makes the neighbour count take the slower band.
     - logic bench (22 cases); with the neighbour step forced to the base
       band, range_edge and slower_neighbour fail
   * - CM-9
     - band_hold drove vtrack from an ideal source over its whole range,
       which the leaf does not reach.
     - medium
     - band_hold takes vtrack's reach at each temperature from the seeded
       leaf's worst seeds. The logic bench's temperature ramp keeps its
       typed tracking values, which equal the tt fit of the unchanged leaf.
     - band_hold at tt, ss and ff, which measures a negative held margin
       while CM-1 stands, because the worst seeds leave vtrack no range
       (pending: band_hold)
   * - CM-10
     - vctrl_sink_na was mostly the solver's 1 GOhm shunt, averaged over a
       window that was not a whole number of ring periods.
     - minor
     - The sink is averaged over whole ring periods with v / rshunt taken
       off, and printed for the ring and the tracking leaf apart.
     - sink known-answer tests of the loop bench; loop bench at ss (ring
       0.0008 nA, tracking leaf -0.86 nA)
   * - RR-1
     - One missing reference pulse at lock ended in fallback at tt and ff.
       The loop reacquired with the TA on and one pump leg, where an error
       of a whole period meets about a quarter of the loop gain, and the
       fine timeout set fallback.
     - serious
     - A loss of lock returns through coarse lock in bypass with four legs
       and then enables the TA again, keeping the count of losses and the
       retry rules (snepll design failures, 3.17).
     - logic bench cases missing_pulse (typed tt parameters) and
       missing_pulse_ff (the ff fit in tests/cases), which relock with the
       TA on and no fallback flag in 0.80 and 0.66 us and set fallback on
       the earlier logic; RTL testbench check of the return through bypass
   * - RR-2
     - Lock rose about 3.1 us before the duty trim ended, and the trim
       walked trial codes on the live clock while lock was high. Ten
       decisions of 96 cycles did not fit inside the 4 us lock time.
     - serious
     - The lock pin and STATUS.lock wait for trim_done on the first lock
       after enable, so the trim code never changes while lock is high.
       The duty detector's filter capacitors went from 120 to 30 fF, so a
       decision settles to 0.1% of duty in 14, 21 and 8 reference cycles
       at tt, ss and ff, and the decisions are 32 cycles apart. The trim
       starts when the loop closes, because a start at coarse lock put
       lock at up to 4.05 us at ss (snepll design failures, 2.6 and 3.18).
     - the duty detector settling check (benches/dutydet_settle.py) at tt,
       ss and ff; the model bench's lock_time at tt, ss and ff, measured
       to the qualified lock pin; the trim-constant check in every cold
       case of the logic bench, which the earlier logic failed; the RTL
       testbench's lock and trim monitor; pending: trim_during_coarse
   * - RR-3
     - The model's TA table was sampled at 2, 10, 50 and 200 ps and
       interpolated, so at -20 ps it gave 68.95 ps at tt and 64.15 ps at
       ff against the TA bench's 75.40 and 75.30 ps, and it stepped 32 ps
       at its knee at ff. This was the agreement's missing TA share.
     - serious
     - The TA is sampled at 2, 5, 10, 15, 20, 25, 30, 40, 50, 60, 100 and
       200 ps each way in the transient the bench already ran. The knee is
       the first offset past which every chord has a slope within 5% of
       one, and the fast delay and spread are taken there (snepll design
       failures, 8.9). The agreement was measured again, and the cause
       left over is recorded (7.31 and 7.32).
     - model tests of the SystemVerilog TA against the TA bench's curve at
       tt and ff (within 3% from 2 to 40 ps, no step at the knee); model
       bench at tt, ss and ff; loop bench at tt after the change (TA share
       9.2% against 13.4%)
   * - RR-4
     - The analog tracking integrator cannot hold its rest point under
       mismatch in this kit, because its nA currents meet nA of leakage at
       125 C, and a bad seed parks vctrl 4 to 9 mV from the window's edge
       at ss.
     - serious
     - The plan's fifth version replaces it by a digital tracking loop
       (a clocked comparator with swapped inputs against the window
       centre, the logic's integrator and a 10-bit DAC on vtrack through
       about 10 us of RC). It is built after the specification's rows.
     - pending: track_rest and band_hold, then track_rest over 20 seeds at
       both temperature extremes, a temperature-ramp case with the fitted
       DAC in the logic bench, and band_hold with the DAC's reach
   * - RR-5
     - Band 7 at the ff window centre ran only 4.2% above 5.0 GHz, so at
       N = 16 with the ring 3% fast the search's count missed by more than
       the 7% threshold and set band_fail with the loop open.
     - serious
     - Segments 6 and 7 of the band bank are graded to 800 and 880 fins,
       so the last two steps are about 12%. Band 7 runs 5.10 GHz at the ff
       centre, band 0 still runs 5.4% above 6.875 GHz at the ss centre,
       and adjacent service ranges overlap by at least 3.3% (snepll design
       failures, 1.8). Two rows of the project's own judge it at every
       corner: fast_ring and service_worst, where a band_fail counts as
       half the supply.
     - fast_ring (model, N = 16, ring 3% fast; -100 mV at ff on the old
       bands), slow_ring, service_worst, band_overlap and range_high at
       tt, ss and ff
   * - RR-6
     - A stalled divider drove the ring to its maximum, and the logic
       waited in its fail state for software. The divider_stop case's check
       that vctrl stays inside the rails could not fail.
     - serious
     - A stall check in the reference domain opens the loop, presets and
       restarts the search once, and sets STATUS.div_stall. A second stall
       leaves the loop open in the fail state (snepll design failures,
       3.19).
     - logic bench cases divider_stop and divider_stop_held, judged on the
       time within 20 mV of a rail, the final state and flags and the
       recovery; RTL testbench stall cases, with no trip at 0.3, 2.0 and
       2.2 times the reference
   * - RR-7
     - spe_ps printed a tail fit's extrapolation with tau fixed at R1 C1,
       0.27 ps at ss where the run sat at -2.66 ps, and settled was 1 at ff
       with the last two 16-cycle means 1.53 ps apart.
     - medium
     - The settling run lasts 128 compared cycles at every corner. When the
       last two 16-cycle means agree within 1 ps, spe_ps is the last mean
       and settled is 1. Otherwise the tail is fitted with tau between 0.5
       and 1.0 R1 C1, the larger magnitude of the fit and the last mean is
       printed, and settled is 0, which fails locked (snepll design
       failures, 7.33).
     - settling-rule tests (flat and slow tails in both orders and signs,
       short or non-finite input, the recorded tt run and a 128-cycle ff
       run whose first 64 cycles do not settle); the settling chain at tt,
       ss and ff, whose last two means lie 0.19, 0.18 and 0.20 ps apart
   * - RR-8
     - The band output showed the stale base band for one cycle on entering
       the neighbour step, 2.19 times N fref at N = 16 with the ff fit,
       beyond what the watchdog's count allows for.
     - medium
     - base_band is loaded on the transition into the neighbour step
       (snepll design failures, 3.20).
     - RTL testbench check that every band shown lies on the search's path
       (33 of 36 searches left it on the earlier logic)
   * - RR-9
     - The model printed the magnitude of the closed-loop transfer only,
       from 0.5 to 25 MHz, while the noise budget needs H from 10 kHz to
       100 MHz with its phase.
     - medium
     - The sweeps print phase, and the classical H at each mode's judged
       point is written from 10 kHz to 100 MHz (transfer_ta.txt and
       transfer_bypass.txt in the run folder). Every swept point must lie
       within 0.5 dB and 10 degrees of the classical loop at its own lock
       point, judged by two rows of the project's own (snepll design
       failures, 8.10 and 8.11).
     - transfer tests (second-order known answers, phase sign and wrap,
       garbled tables, the worse mode in both orders); transfer_gain and
       transfer_phase in the model bench at tt, ss and ff
   * - RR-10
     - The stock flow's default front end stops on the logic's package
       import, and the constraints need two asynchronous clock groups, the
       half-cycle paths, a data-path-only maximum delay on the divider
       count and recovery and removal on rst_n.
     - minor
     - The flow script sets the slang front end and writes those
       constraints.
     - pending: flow (the flow bench, slack and route rows)

3. Checked and found sound
==========================

The reviewers found these sound: the TA range against its latency and the
divider's 1 ns high time, the TA mode switch on a falling reference edge, the
reference spur, the power budget, the split of the static phase error, the
resistor noise, and the loop settling within 0.5 us.
