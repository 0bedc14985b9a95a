# snepll

snepll is an integer-N charge-pump PLL on ASAP7 at 0.7 V, built as transistor
schematics, for the transmit clock of a half-rate 12.5 Gb/s serializer. It
multiplies a 312.5 MHz reference by N = 16 to 22 to a true and complement clock
of 5.0 to 6.875 GHz (6.25 GHz at N = 20). A delay-chain time amplifier (TA) with
a gain of 4 sits ahead of the PFD, and the pump current drops by four when it is
enabled, so the loop bandwidth stays the same while the pump's mismatch and
noise, referred to the input, are divided by four. The control logic is
synthesisable SystemVerilog.

This is a pre-layout design on predictive models. Every figure below comes from
the schematic or from the real-number model, as each row says.

## 1. Block diagram

The loop is drawn as it is netlisted in spice/snepll_analog.spice.

```
                 ta_en                 cp_hi                band[2:0]       trim[4:0]
ref_in > refbuf > ta.ref  > pfd > up/dn > cp > vctrl (lf) > vco > ring_out > outbuf > clk_t, clk_c
                  ta.div  <                                  |                  |
                    ^            div_n[3:0]                  |               dutydet > cmp_out
                    +----------- mmd (4 x div23) <-----------+
  bias > cp, lockdet  lockdet (samples up|dn) > lock_sample    snepll_ctrl (registers, sequencer)
```

The leaf cells are xschem schematics in cells/, which are edited as the
sources. The levels above them (ta, vco, mmd and snepll_analog) are SPICE in
spice/. The control logic is in rtl/ and its register map and start-up
sequence in doc/registers.rst. The real-number model of the analog core is in
model/, one module a block, and the model bench fits it at each corner.

The logic also drives track_hold for the tracking path of the plan. The
tracking leaf (cells/track.sch) is drawn and checked on its own, but the ring
has no tracking input yet and the core does not instance the leaf, so a band
chosen at one temperature extreme is not yet held at the other (see
signoff/pending).

## 2. Results

The table below gives each figure with the bench that made it, from the
schematic (the transistor netlist of the leaf cells with estimated wire loads)
or from the real-number model fitted to the schematic at that corner. The
tuning, ta, model and logic figures come from one clean-clone run of .ci/run
(`signoff run signoff/snepll.toml`) on the commit before the loop bench was
returned to its two-run form, which changed none of those benches. The loop
figures come from `signoff sim signoff/snepll.toml loop --corner X` at tt, ss
and ff on the final commit, because that clean-clone run carried a one-run
form of the loop bench that missed lock at ss (snepll design failures, 7.18).

| Row | Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|---|
| range_low | tuning.fmin_ghz | at most 5.0 GHz | 3.895 | 3.084 | 4.681 | schematic, tuning bench |
| range_high | tuning.fmax_ghz | at least 6.875 GHz | 9.676 | 7.504 | 11.881 | schematic, tuning bench |
| band_overlap | tuning.overlap_pct | at least 3% | 6.68 | 4.43 | 8.74 | schematic, tuning bench |
| ta_range | ta.linear_range_ps | at least 20 ps (ff) | 40 | 60 | 30 | schematic, ta bench |
| ta_monotonic | ta.monotonic_errors | 0 | 0 | 0 | 0 | schematic, ta bench |
| ta_gain (stretch) | ta.gain | 4 nominal | 3.628 | 3.629 | 4.131 | schematic, ta bench |
| spe_loop | loop.spe_ps | at most 20 ps | 1.57 | 2.71 | 0.75 | schematic, settling run of the loop bench |
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 | 1 | schematic, settling and transistor runs of the loop bench |
| power | loop.power_mw | at most 20 mW (tt) | 4.764 | | | schematic, transistor runs of the loop bench |
| lock_time | model.lock_time_us | at most 4 us | 3.478 | 3.757 | 3.222 | model, model bench (worse of the normal and the fallback path) |
| bandwidth_ta | model.bw_ta_mhz | 4 to 14 MHz | 5.28 | 5.14 | 7.38 | model, model bench (worst of N = 16, 20, 22 at the lock point and 0.1 V either side of the window centre) |
| bandwidth_bypass | model.bw_bypass_mhz | 4 to 14 MHz | 5.72 | 5.37 | 7.37 | model, model bench (as above) |
| peaking_ta | model.peaking_ta_db | at most 2.5 dB | 1.06 | 0.95 | 1.23 | model, model bench (largest of the same points) |
| peaking_bypass | model.peaking_bypass_db | at most 2.5 dB | 1.01 | 0.88 | 1.25 | model, model bench (as above) |
| logic_bench | logic.failures | 0 | 0 | | | model around the RTL, logic bench (no corner) |
| logic_cases | logic.cases | at least 8 | 20 | | | model around the RTL, logic bench |
| logic_reset | logic.reset_unknowns | 0 | 0 | | | RTL in Icarus, logic bench's reset test |

The agreement row (loop.step_error_pct) is not printed by the landed loop
bench and stands in signoff/pending with the figures of the form that
printed it.

The ta bench also prints the TA's output offset, y(0), which is below 1 fs at
every corner with both inputs loaded alike (offset_ps). The next table gives
the loop bench's own figures behind locked, from the same runs.

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| settled | 1 | 1 | 1 | the means of the last two blocks of 16 cycles agree within 1 ps |
| settle_drift_ps | 0.32 | 0.24 | 0.20 | difference of those two means |
| lock_high | 1 | 1 | 1 | the logic's lock output at the end of the settling run |
| ring_offset_pct | -0.083 | -0.106 | 0.002 | transistor ring against the fitted ring, at most 1% |
| count_ok | 1 | 1 | 1 | every compared cycle of both step runs holds N = 20 output cycles |
| correction_ok | 1 | 1 | 1 | the step difference shrinks and the filter charge takes its sign |
| step_difference_start_ps, end | 50.0, 24.1 | 49.9, 30.2 | 50.1, 20.2 | phase-error difference of the +25 and -25 ps runs, first and mean of last three cycles |
| step_plus_start_ps, step_minus_start_ps | 36.4, -13.6 | 33.1, -16.8 | 46.8, -3.2 | start of each step run |
| vctrl_step_mv | 0.219 | 0.160 | 0.296 | filter charge difference at the end, over C1 + C2 |
| band, kvco_ghz_per_v | 3, 4.44 | 1, 4.18 | 5, 5.03 | band chosen for 6.25 GHz and the ring's gain at the lock point |
| icp_up_ua, icp_dn_ua | 20.70, 20.33 | 17.74, 17.23 | 25.30, 25.08 | one pump leg at the lock point |

The settling run crosses zero error early, undershoots by up to about 10 ps
and comes back over the zero's R1 C1 (220 ns at tt, 141 ns at ff), which is
why it lasts 128 cycles. The step runs start away from their wanted ±25 ps,
because the C1 trim's effect on the divider phase is estimated; that offset
is common to both, and the difference of the two runs starts at 50 ps as set.

power_mw is the mean over the last four cycles of both step runs, in lock at
6.25 GHz, of the core and the logic's output buffers on their supply. It
leaves out the control logic itself and the testbench's reference drivers.

The tuning figures were taken with the ring loaded by 2 fF and a kit inverter,
and the TA figures with both inputs through refbuf and each output loaded by a
copy of the PFD input.

Rows of the specification that are not met or not yet built stand in
signoff/pending with their reasons, and CI prints that list.

## 3. Use

The project needs the sign-off command `signoff`, installed on the design
machines. Its last line is the verdict, and only SIGNOFF PASS is signed off.
This release ends SIGNOFF OPEN, because the rows in signoff/pending are not met
yet.

Every make target below builds the Python environment in build/venv from
requirements.txt when it is missing, so on a fresh clone the main job and the
tests are each one command:

```
make loop CORNER=tt
make test
```

The targets are listed in the next table.

| Command | What it does |
|---|---|
| `make loop` | netlists the cells, builds the co-simulated logic and runs the loop bench at `CORNER=tt` (also `ss`, `ff`) |
| `make test` | the project's own tests (measurement code, loop and model bench arithmetic, the control logic's testbench, the model runs around the RTL, the logic bench's parsing, co-simulation, leaf-cell netlists) |
| `make fit` | the model bench's block fits at `CORNER`, kept in build/fit_CORNER |
| `make model` | the model around the RTL on that fit (lock time, bandwidth and peaking), fitting first when no fit is kept |
| `make tuning`, `make ta` | the tuning and TA benches at `CORNER` |
| `make signoff` | `signoff run signoff/snepll.toml`, every bench at every corner and the planted faults |

The targets `budget`, `wireload-x2` and `datasheet` are not built yet and fail
with a message that points to signoff/pending.

The block design checks run outside signoff, one corner or crossing at a
time, and print their figures: benches/cp_check.py (bias, pump and filter),
benches/pfd_check.py (PFD reset and lock window), benches/mmd_check.py and
benches/outbuf_check.py. They take their corners from tools/corners.py.

The tools are those of the design machines: ngspice 45 with the ASAP7 OSDI
models, xschem, Verilator, Icarus Verilog, Yosys and Python 3 with numpy,
pytest and matplotlib (requirements.txt).

## 4. Benches

Each bench is a command that signoff runs once a corner. It reads the corner's
header and the leaf-cell netlist, writes its own ngspice decks and prints
"name = value" lines. The CPU times below are each bench's own, a corner.

| Bench | CPU time a corner | Runs |
|---|---|---|
| tuning | 271 to 299 s (259 to 289 s before) | 8 decks, 7 vctrl points each |
| ta | 515 to 521 s (468 to 509 s before) | 2 decks over the input sweep |
| model | 1,002 to 1,026 s (790 to 900 s on a quieter machine) | ring in 5 bands, TA, pump, lock detector and divider decks, 6 lock-time and 18 modulation runs of the model |
| loop | 5,326 s at tt, 6,158 s at ss, 6,887 s at ff; the settling chain 2,483, 2,856, 3,533 s and the transistor chain 2,725, 3,146, 3,188 s | survey, bias start-up and pump points, two settling runs up to pump-on and the settling run, in parallel with the transistor run up to pump-on and the two step runs |
| logic | 258 s, once | 20 model cases in Verilator and the reset test in Icarus |
| faults | 747 s of wall time for both | the model bench at three corners on a copy with cp_leg1_wide, the logic bench on a copy with watchdog_waits_for_reference |
| make test | 273 s (pytest, wall) | 387 tests: pytest, RTL testbench in Icarus, model runs in Verilator, logic bench parsing, co-simulation smoke run |

The tuning, ta, model, logic and fault times were taken in one clean-clone
run of .ci/run, with all benches sharing 8 cores. That run took 87 minutes
(tests 5, benches 68 and faults 12.5), over the 60 that CI aims at, and its
loop bench was the one-run form of snepll design failures 7.18 (5,286 CPU-s at
tt and 5,833 at ss). The loop times above come from the three `signoff sim`
runs of the final commit, made side by side with the end of that run. The
loop bench runs its two chains in parallel, so its wall time is set by the
longer chain: 48 minutes at tt, 55 at ss and 67 at ff in these runs, where the three corners shared 8 cores with the end of the clean-clone run. The ff loop bench sets the length of CI.

The model bench measures the blocks at its corner through signoff's header
and leaf netlist: the ring over the control window in the bands around
N = 16, 20 and 22, the TA's transfer curve, the pump current against vctrl
with one leg and four (falling to zero at the rails) and the leakage with
the pump off, the PFD reset, the lock detector's window and sample delay, the
divider's delay and the filter at the corner's rscale and cscale. It writes
these into snepll_fit.svh in its run folder, builds the model with the RTL in
Verilator and runs it. lock_time_us is the worse of two cold starts from
enable with the target midway between two bands: the normal path counts only
with ta_en high and fallback, coarse_fail and band_fail clear, and the
fallback path only with fallback set. Bandwidth and peaking come from
sinusoidal phase modulation of the reference at N = 16, 20 and 22, each at its
lock point and with the ring scaled so that the lock point lies 0.1 V either
side of the window centre, and the worst point is judged. At the lock points
alone the TA-mode bandwidth is 7.0 to 8.7 MHz at tt, 8.0 to 8.7 MHz at ss and
9.8 to 10.0 MHz at ff; it falls by 35 to 40% at the service range's edges,
where the ring's tuning slope flattens. The filter (2.2 kOhm, 100 pF, 3.5 pF)
keeps every point inside 4 to 14 MHz and was not changed.

The logic bench builds the model and the RTL in Verilator on the typed
parameters of tests/cases/snepll_fit.svh and runs twenty named cases with the
loops closed around the model: cold starts at N = 16, 20 and 22, targets
midway between bands and at a range edge, a band search that cannot converge,
fallback and the TA retry, loss of lock and relock, the reference stopped for
20 us in both modes, the divider stopped, a bypass error inside the window,
a sampler that never reads in-window, an illegal N, a change of N while
locked, a reset during the search, duty trim against a comparator offset
larger than the duty error, and a 5 us hold with the target midway. Its reset
test holds reset from time zero in Icarus and reads every output at every
reference edge.

The tracking leaf has its own bench, track_check (output current, gain,
offset, held leakage, slew and preset time), which `signoff sim
signoff/snepll.toml track_check --corner X` runs; `signoff run` leaves it
out, because no row uses it yet.

Two planted faults come with the configuration. cp_leg1_wide draws the first
pump leg three times as wide, which `signoff run` catches on bandwidth_ta,
and watchdog_waits_for_reference makes the pump stop wait for the reference
domain, which the logic bench's reference-stop cases catch.

The whole core costs about 13 CPU-seconds per simulated ns at 3 ps steps, so a
settled closed loop on transistors would take over an hour a corner. The loop
bench therefore uses the two-run form, both runs with the RTL co-simulated
through d_cosim and Verilator.

The settling run keeps the reference buffer, TA, PFD, lock detector, bias,
pump and filter on transistors and replaces the ring and divider by a phase
integrator fitted to the ring at that corner (three points around the lock
voltage in the chosen band). It starts from the preset, with C1 trimmed to
the lock point and the preset opened five R1 C2 before pump-on, and its
start error of 50 ps is set by the integrator's initial phase. It runs 128
compared cycles with the TA enabled and one pump leg, and it has settled when
the means of its last two blocks of 16 cycles agree within 1 ps. spe_ps is the mean error
over its last 32 cycles.

In every closed-loop deck the reference is a B-source without breakpoints
(the tanh of the sine of a phase that is piecewise linear in time), and the
kit cells are taken as transistors and capacitance only. The decks take at
most 3 ps steps at tt and ss and 2 ps at ff, where the TA enable's matching
loads switch in 2.6 ps and a longer step made Newton diverge. The bias and
pump start from node voltages read after a start-up run, with the supplies
in the initial conditions too.

The transistor runs hold the whole core and open the preset five R1 C2 before
pump-on with the pump off, so that vctrl has settled onto C1 when the loop
closes. A run up to pump-on times the ring over the last four cycles before
pump-on and trims the C1 start to it, and the fitted ring must agree with it
within 1%. Two runs then start in lock with steps of +25 and -25 ps and run
ten compared cycles each. Each cycle of
both must hold N output cycles, and the difference of the two runs must
shrink while its filter charge takes the sign of the step. Both runs move the
reference to a divider 100 ps late from edge 3 and to their step one cycle
before pump-on, so that the PFD pairs the edges as it does in lock. power_mw
is the mean supply power of the core and the logic's output buffers over the
last four cycles of both runs, and leaves out the logic itself. locked is 1
only when the settling run locks and settles, the rings agree and the
transistor runs pass. The two chains run in parallel, and the first
run to fail stops the others, since the bench then prints no figure.

## 5. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings, fixes and the run that covers each |
| doc/failures.rst | design failures met, with cause and fix |
| doc/registers.rst | register map, start-up sequence and lock monitor of the control logic |
