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
  bias > cp, lockdet, track   lockdet (samples up|dn) > lock_sample   snepll_ctrl (registers, sequencer)
  vctrl > track > vtrack > vco (second starving input, held by track_hold)
```

The leaf cells are xschem schematics in cells/, which are edited as the
sources. The levels above them (ta, vco, mmd and snepll_analog) are SPICE in
spice/. The control logic is in rtl/, one block a file under the top
snepll_ctrl, with the files listed in compile order in rtl/sources.f. Its
register map, start-up sequence and blocks are in doc/registers.rst. The
real-number model of the analog core is in model/, one module a block, and
the model bench fits it at each corner.

The ring's eight bands are placed for the corners. Band 0 runs 7.25 GHz at
the window centre at ss, 5.4% above 6.875 GHz. The last two band steps are
graded to about 12%, so band 7 runs 5.10 GHz at the ff centre and N = 16
still lies inside its service range with the ring 3% fast. The band search
leaves vctrl within 0.1 V of the centre for every N from 16 to 22 at every
corner.

The tracking path holds a band over temperature. The leaf track
(cells/track.sch) compares vctrl with the window centre, integrates the
difference slowly on its own capacitor and drives vtrack, the ring's second
starving input. The logic's track_hold freezes it whenever lock is low, and
the filter's preset also presets vtrack to vdd/2. Its output is slew-limited
to about 2 nA into 80 pF, so it cannot pull vctrl against the main loop. The
80 pF integrating capacitor is ideal in the schematic, like every passive. It
is meant as a stacked metal finger capacitor of about 0.04 mm2, at an
assumed 2 fF/um2, because the kit has no capacitor device. Under mismatch the
leaf's rest point is far outside its 30 mV target (signoff/pending,
track_rest). band_hold, a row of the project's own, checks that a band
chosen at -40 C or at 125 C reaches every N fref at the other end with vctrl
within 60 mV of the window centre and vtrack inside the reach that the
leaf's worst seeds give at that temperature.

## 2. Results

The table below gives each figure with the bench that made it, from the
schematic (the transistor netlist of the leaf cells with estimated wire loads)
or from the real-number model fitted to the schematic at that corner. The
figures come from one clean-clone run of .ci/run (`signoff run
signoff/snepll.toml`) on 8 cores on 1cc7857, whose cells are those of this
commit. That run ended SIGNOFF OPEN, with every failing row in
signoff/pending. The detector bench finds no operating point at ff, so its
rows have no ff figure ("none"). Since that run the loop bench runs each row
of unit transistors as one instance, the model bench does so in its pump
and pump start-up decks, and the duty bench's decision decks run their
transient once (section 4). The loop's ff figures after that change are
given in section 4. The tuning rows (range_low, range_high and band_overlap) are
taken over the control window, 0.2 V to vdd - 0.2 V.

| Row | Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|---|
| range_low | tuning.fmin_ghz | at most 5.0 GHz | 3.766 | 3.112 | 4.564 | schematic, tuning bench |
| range_high | tuning.fmax_ghz | at least 6.875 GHz | 9.976 | 7.919 | 12.252 | schematic, tuning bench |
| band_overlap | tuning.overlap_pct | at least 3% | 10.70 | 7.00 | 11.75 | schematic, tuning bench (fails at the crossing of ff, 0.735 V and 125 C, where adjacent bands overlap by less than 3%, signoff/pending, crossing_runs) |
| ta_range | ta.linear_range_ps | at least 20 ps (ff) | 40 | 60 | 30 | schematic, ta bench |
| ta_monotonic | ta.monotonic_errors | 0 | 0 | 0 | 0 | schematic, ta bench |
| ta_gain (stretch) | ta.gain | 4 nominal | 3.628 | 3.629 | 4.131 | schematic, ta bench |
| spe_mismatch | detector.spe_ps | at most 20 ps | 3.89 | 5.94 | none | schematic, detector bench (worst of 20 seeds and three points at the TA input, TA on); no operating point at ff |
| ref_spur | detector.spur_dbc | at most -35 dBc | -86.2 | -90.4 | none | schematic, detector bench (V1 at the worst seed and point, largest Kvco in use) |
| spe_loop | loop.spe_ps | at most 20 ps | 0.44 | 1.46 | 0.14 | schematic, settling run of the loop bench (mean of its last 16 of 128 cycles) |
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 | 1 | schematic, settling and transistor runs of the loop bench |
| agreement | loop.step_error_pct | at most 20% | 12.0 | 7.5 | 8.4 | model against schematic, loop bench |
| power | loop.power_mw | at most 20 mW (tt) | 4.146 | | | schematic, transistor run of the loop bench |
| lock_time | model.lock_time_us | at most 4 us | 3.405 | 3.769 | 3.190 | model, model bench (worse of the normal and the fallback path, to the lock pin) |
| bandwidth_ta | model.bw_ta_mhz | 4 to 14 MHz | 6.40 | 5.82 | 10.80 | model, model bench (worst of N = 16, 20, 22 at the lock point and 0.1 V either side of the window centre) |
| bandwidth_bypass | model.bw_bypass_mhz | 4 to 14 MHz | 6.83 | 6.00 | 11.07 | model, model bench (as above) |
| peaking_ta | model.peaking_ta_db | at most 2.5 dB | 1.03 | 0.87 | 1.21 | model, model bench (largest of the same points) |
| peaking_bypass | model.peaking_bypass_db | at most 2.5 dB | 0.97 | 0.80 | 1.25 | model, model bench (as above) |
| duty_trimmed | duty.trimmed_error_pct | at most 2% | 0.85 | 1.39 | 0.81 | schematic, duty bench (worst of 20 seeds at 6.25 and 6.875 GHz, search replayed through the RTL) |
| duty_trimmed_stretch | duty.trimmed_error_pct | at most 1% (stretch) | 0.85 | 1.39 | 0.81 | schematic, duty bench (as above; missed at ss) |
| duty_untrimmed (printed) | duty.untrimmed_error_pct | none | 1.55 | 5.94 | 2.52 | schematic, duty bench (worst seed at the preset code 16) |
| logic_bench | logic.failures | 0 | 0 | | | model around the RTL, logic bench (no corner) |
| logic_cases | logic.cases | at least 8 | 25 | | | model around the RTL, logic bench |
| logic_reset | logic.reset_unknowns | 0 | 0 | | | RTL in Icarus, logic bench's reset test |
| slow_ring (own row) | model.slow_ring_margin_mv | at least 0 mV | 77.6 | 69.3 | 89.4 | model, model bench (N = 22 with the ring 3% slower than fitted) |
| fast_ring (own row) | model.fast_ring_margin_mv | at least 0 mV | 64.5 | 80.6 | 45.9 | model, model bench (N = 16 with the ring 3% faster than fitted) |
| service_worst (own row) | tuning.service_worst_mv | at most 100 mV | 69.4 | 77.6 | 45.7 | schematic, tuning bench (the band search replayed on the curves, N = 16 to 22) |
| lock_window_low, lock_window_high (own rows) | lockdet.window_min_ps, lockdet.window_max_ps | 12 to 20 ps | 15.71, 17.14 | 15.65, 17.39 | 14.02, 15.40 | schematic, lockdet bench (narrowest and widest of 20 seeds at the TA input) |
| window_margin (own row) | detector.window_margin_ps | at least 3 ps | 12.0 | 9.88 | none | schematic, detector bench (each seed's window at the TA input less its static error) |
| transfer_gain, transfer_phase (own rows) | model.transfer_gap_db, model.transfer_gap_deg | at most 0.5 dB, 10 deg | 0.39, 3.14 | 0.47, 3.82 | 0.25, 3.29 | model, model bench (every swept point against the classical closed loop) |
| track_rest (own row) | track_check.rest_worst_mv | at most 30 mV | 150 | 150 | 150 | schematic, track_check (worst of 20 seeds; 150 mV is the window's edge, not met) |
| band_hold (own row) | band_hold.held_margin_pct | at least 0% | -71.9 | -78.8 | -66.0 | schematic, band_hold bench with the leaf's seeded reach (not met) |

The agreement row is met once the model starts from the transistor runs'
own state (snepll design failures, 7.30). The divider drives the TA with an
edge like ref_buf's, which removed about 1 ps of static phase error that the
TA read as lateness (7.31), and the model's TA follows the TA's measured
curve point by point (8.9), which took the TA share from 13.4, 3.8 and 11.7%
to 8.3, 5.0 and 4.0% at tt, ss and ff. What is left at tt is a transistor
correction of the TA step that is faster with about 6% less charge than the
model's, whose cause is not found (7.32).

The tracking leaf as drawn misses its rest point under mismatch, and band_hold
follows it: the worst seeds' reach of vtrack is empty at both temperature
extremes, so no band is held for them (signoff/pending, track_rest and
band_hold). Three resizes are recorded in snepll design failures, section 10.

The ta bench also prints the TA's output offset, y(0), which is below 1 fs at
every corner with both inputs loaded alike (offset_ps). The next table gives
the loop bench's own figures behind locked, from the same runs.

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| settled | 1 | 1 | 1 | the last two 16-cycle means of the settling run agree within 1 ps |
| spe_prior16_ps, spe_last16_ps | -0.63, -0.44 | -1.64, -1.46 | -0.04, 0.14 | means of cycles 96 to 111 and 112 to 127 |
| spe_last32_ps | -0.53 | -1.55 | 0.05 | mean of the last 32 of 128 settling cycles |
| tail_fit_ps, tail_tau_cycles | 0.11, 48.8 | -0.46, 99.0 | 0.38, 27.3 | a of a + b exp(-k / tau) over cycles 64 to 127, tau fitted within 0.5 to 1.0 R1 C1, which stands in for spe_ps only when the run has not settled and it is the larger |
| tail_ps, tail_spread_ps | -0.46, 0.64 | -0.93, 0.64 | -0.17, 0.51 | tail left at the last cycle by that fit, and its settled value's move over the bounds of tau |
| lock_high, lock_rise_cycle | 1, 40 | 1, 42 | 1, 40 | the logic's lock output at the end of the settling run, and the cycle at which it rose |
| state_lock_peak_v | 0.0000 | 0.0000 | 0.0000 | highest lock level of the state run before pump-on |
| vctrl_sink_na | -0.57 | -0.86 | -0.22 | DC current of the ring and the tracking leaf's input on vctrl at the lock point, less the solver's shunt |
| ring_offset_pct | -0.409 | -0.341 | -0.460 | transistor ring against the fitted ring, at most 1% |
| count_ok | 1 | 1 | 1 | every compared cycle holds N = 20 output cycles |
| correction_ok | 1 | 1 | 1 | both steps start near their size, fall to 0.7 of their largest error and charge the filter with the error's sign |
| bypass_start_ps, bypass_end_ps | 29.8, 2.4 | 22.8, 3.8 | 24.3, 1.4 | bypass step, first error and mean of its last two of ten cycles |
| ta_step_ps, ta_peak_ps, ta_end_ps | -19.1, -18.1, -6.3 | -19.6, -24.3, -11.1 | -19.6, -21.6, -3.8 | TA step as the jump from the line before it, its largest error and the mean of its last two of twelve cycles |
| charge_sign_share | 1.00 | 1.00 | 1.00 | cycles whose filter charge takes the error's sign, worse step |
| step_error_bypass_pct, step_error_ta_pct | 4.5, 12.0 | 1.9, 7.5 | 5.5, 8.4 | model against transistors, each step apart |
| start_ring_offset_pct, start_across_mv | 0.089, 1.56 | 0.070, 1.34 | 0.077, 1.83 | transistor ring against N fref before the first pump pulse, and vctrl above C1, where the model starts |
| band, kvco_ghz_per_v | 3, 5.26 | 1, 4.24 | 5, 5.58 | band chosen for 6.25 GHz and the ring's gain at the lock point |
| icp_up_ua, icp_dn_ua | 20.35, 19.78 | 16.64, 16.33 | 25.22, 24.51 | one pump leg at the lock point |
| icp4_up_ua, icp4_dn_ua | 81.38, 79.09 | 66.55, 65.28 | 100.87, 98.01 | four pump legs at the lock point |

power_mw is the mean over the last four cycles of the transistor run, in lock
at 6.25 GHz, of the core and the logic's output buffers on their supply. It
leaves out the control logic itself and the testbench's reference drivers.
It is 2.76 mW at ss and 6.76 mW at ff.

The tuning figures were taken with the ring loaded by 2 fF and a kit inverter,
and the TA figures with both inputs through refbuf and each output loaded by a
copy of the PFD input.

Rows of the specification that are not met or not yet built stand in
signoff/pending with their reasons, and CI prints that list.

## 3. Use

The project needs the sign-off command `signoff`, installed on the design
machines. Its last line is the verdict, and only SIGNOFF PASS is signed off.
A clean-clone run on 1cc7857 ended SIGNOFF OPEN, because the rows in
signoff/pending are not met yet (section 2). Another clean-clone run of
that commit, on a slower machine, lost the ff loop bench to its deck time
limit (snepll design failures, 7.34).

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
time, and print their figures: benches/cp_check.py (bias, pump and filter,
and with --seeds the pump's up/down spread over the 20 seeds),
benches/pump_seeds.py (the pump current of bias and pump over the seeds, which
the model bench runs with MODEL_SEED_EXTREMES=1),
benches/pfd_check.py (PFD reset and lock window), benches/mmd_check.py,
benches/outbuf_check.py and benches/dutydet_settle.py (the duty detector's
decision time after the trim's longest step). They take their corners from
tools/corners.py.

The tools are those of the design machines: ngspice 45 with the ASAP7 OSDI
models, xschem, Verilator, Icarus Verilog, Yosys and Python 3 with numpy,
pytest and matplotlib (requirements.txt).

## 4. Benches

Each bench is a command that signoff runs once a corner. It reads the corner's
header and the leaf-cell netlist, writes its own ngspice decks and prints
"name = value" lines. The CPU times below are each bench's own, a corner.

| Bench | CPU time a corner | Runs |
|---|---|---|
| tuning | 120, 115 and 129 s | 8 decks, 7 vctrl points each |
| ta | 212, 215 and 212 s | 2 decks over the input sweep |
| model | 887, 910 and 846 s | ring in 5 bands and against vtrack, TA from 2 to 200 ps each way, pump, pump start-up, lock detector at the reference period, divider, duty and tracking decks, 8 lock-time and 18 modulation runs of the model |
| loop | 4,475, 4,603 and 5,536 s, 14,614 s in all; 3,988 s at ff with the units merged | ring surveys, bias start-up and pump points, the preset runs and the 128-cycle settling run, beside the state run before pump-on, the timing run and the two step runs, and the model fit |
| detector | 5,310 and 5,321 s at tt and ss; ff stops on its operating point | 2 nominal operating points, 40 seeded decks (20 seeds in two modes, 7 cycles and 2 stretches each), 8 tuning decks, 20 lock-detector seeds and the TA gain |
| lockdet | 261, 266 and 262 s | the nominal cell's sweep, 20 seeded decks of four cycles, the TA at 2 ps each way |
| duty | 1,698, 1,730 and 1,795 s | a 32-code transient and the replayed search's decisions for each of 20 seeds at 6.25 and 6.875 GHz |
| band_hold | 95, 101 and 107 s | the leaf's seeds at both temperature extremes, then the ring at both ends, vctrl and vtrack stepped in one deck a band |
| track_check | 6, 7 and 6 s | the leaf's DC sweeps and preset run, then 20 seeded decks at each temperature extreme |
| logic | 192 s, once | 25 model cases in Verilator and the reset test in Icarus |
| make test | about 90 s (pytest on 8 workers, wall) | 745 tests: pytest, RTL testbench in Icarus, model runs in Verilator, logic bench parsing, co-simulation smoke run |

The times are given at tt, ss and ff from the clean-clone run of .ci/run on
1cc7857 with every bench sharing 8 cores. Its sign-off stage took 5,072 s
(85 minutes) and the whole run 99 minutes. The loop bench at ff ended
last, and its settling deck took 68 minutes for 2,317 CPU-s with the machine
loaded about 20 deep. On a slower machine the same run passed the deck's
80-minute limit and the whole run took 118 minutes against CI's 120
(snepll design failures, 7.34). The pump and bias draw their long devices
as rows of unit transistors, 283 and 137 instances, so that a seeded
bench gives every unit its own offset. The loop bench's decks and the
model bench's pump and pump start-up decks are unseeded, and they now run
each row of identical units as one instance with m set to the row's count
(tools/units.py), which leaves 85 and 21 instances. `signoff sim
signoff/snepll.toml loop --corner ff` on 8feee85 took 3,988 CPU-s and
33 minutes, with the settling chain at 1,499 CPU-s against 2,317 and the
transistor chain at 1,605 against 2,011. It gave spe_ps 0.06 ps (0.14
before), step_error_pct 6.7% (8.4) and locked 1, with the pump currents
0.15 to 0.22% lower, because ngspice's node shunt (rshunt) now sits on the
internal nodes of one instance a row. The duty bench's decision decks ran
their transient twice, once from the control section and once as the
batch .tran, and now run it once, which gives the same measures in half
the decision time. The loop bench's ring surveys, preset runs and bias
start-up runs did the same and now run once. The merged bias and pump lost
their ss start-up on the time step, so the two bias start-up runs keep
every unit (snepll design failures, 7.34). In the clean-clone run on
c216ab5, which lost the ss loop bench to that stop, the
sign-off stage took 3,882 s, the loop bench 3,455 and 4,457 CPU-s at tt and
ff, and the duty bench 1,385, 1,393 and 1,472 CPU-s. Benches left
unchanged took 10 to 30% more CPU time in that run than in the run on
1cc7857 (ta 240 against 212 s, lockdet 326 against 262 s, detector 5,955
against 5,310 s at tt), so the times of two runs compare only roughly.
The detector bench keeps every unit apart, because each carries its own
offset. In the run on 1cc7857 the loop bench left its budget of 12,000
CPU-s over three corners, and the detector and duty benches left theirs
of 2,500 and 1,500 CPU-s a corner.

In the clean-clone run of .ci/run on c451a15, with both start-up runs
unmerged, the sign-off stage took 3,820 s (64 minutes) and ended OPEN
with 26 of 36 rows passed, as on 1cc7857, and the whole run 76 minutes. The loop bench took 3,086,
3,176 and 3,911 CPU-s at tt, ss and ff (10,173 in all, inside its
budget), the ff bench 57 minutes, and the duty bench 1,248, 1,257 and
1,314 CPU-s, inside its budget. The detector bench took 5,447 and 5,455
CPU-s at tt and ss and still misses its budget (signoff/pending,
detector_cpu). The duty and detector figures of that run equal those of
section 2, and the model's differ by at most one in the last digit
printed there. The loop's spe_ps was 0.71,
1.77 and 0.06 ps and its step_error_pct 10.2, 6.6 and 6.8% at tt, ss and
ff, against 0.44, 1.46 and 0.14 ps and 12.0, 7.5 and 8.4% in section 2,
with locked 1 at every corner.

The duty detector's settling check (benches/dutydet_settle.py), a block
check outside signoff, took 582, 563 and 593 CPU-s at tt, ss and ff with
the 30 fF filters, against 821, 1,108 and 650 CPU-s with the 120 fF ones,
which needed more cycles to settle. It settles to 0.1% of duty in 14, 21 and
8 reference cycles (51, 83 and 30 before).

The tuning bench also replays the control logic's band search on its curves
at the window centre, taking either count wherever the count's phase could
change the choice, and prints the worst offset of vctrl from the centre at the
chosen band over N = 16 to 22 (service_worst_mv, the row service_worst, in
which a band_fail counts as half the supply), service_ok and the smallest
overlap of adjacent bands' service ranges (service_overlap_pct).

The model bench measures the blocks at its corner through signoff's header
and leaf netlist: the ring over the control window in the bands around
N = 16, 20 and 22, the TA's transfer curve, the pump current against vctrl
with one leg and four (falling to zero at the rails) and the leakage with
the pump off, the PFD reset, the lock detector's window and sample delay, the
divider's delay and the filter at the corner's rscale and cscale. The TA is
sampled at 2, 5, 10, 15, 20, 25, 30, 40, 50, 60, 100 and 200 ps each way in
one transient, and its fast delay is taken at the knee, the first offset past
which every chord of the curve has a slope within 5% of one, so the model's
TA has no step there. It writes
these into snepll_fit.svh in its run folder, builds the model with the RTL in
Verilator and runs it. The ring table is tabulated about every millivolt from
a monotone cubic through each band's seven survey points, so the slope that
the loop sees has no step at a survey point, and beyond the window the ring
runs on along the end chords.

lock_time_us is the worse of two cold starts from enable with the target
midway between two bands, each timed to the lock pin, which on the first lock
after enable rises only once the duty trim has finished. The normal path
counts only with ta_en high and fallback, coarse_fail and band_fail clear,
and the fallback path only with fallback set. Two more cold starts run, at
N = 22 with the ring 3% slower than fitted and at N = 16 with it 3% faster.
Each must end in a normal lock with vctrl within 0.1 V of the window centre,
at lock and 1 us later, and slow_ring and fast_ring are their margins to
0.1 V.

Bandwidth and peaking come from sinusoidal phase modulation of the reference
at N = 16, 20 and 22, each at its lock point and with the ring scaled so that
the lock point lies 0.1 V either side of the window centre
(MODEL_SERVICE_OFFSET_V moves the two outer points), and the worst point is
judged. The tracking path is held during the sweeps. A sweep fails when C1's
voltage at its end lies more than 1 mV from its start, or when its bandwidth
lies more than 10% from that of the classical charge-pump loop on the ring
table's slope at the lock point. The ring bends near the outer points at tt,
so with those points at 0.098 and 0.102 V the judged tt figure moves by +3.0
and -2.4% (make model at tt on one fit), 5.4% apart (signoff/pending,
model_service_spread). The filter (2.2 kOhm, 100 pF, 3.5 pF) keeps every
point inside 4 to 14 MHz and was not changed.

Each sweep also records the phase of the transfer. The bench writes the
classical loop's complex closed-loop transfer H from 10 kHz to 100 MHz, at
20 points a decade, at the judged point of each TA mode (transfer_ta.txt and
transfer_bypass.txt in its run folder, for the noise budget), and fails when
a swept point lies more than 0.5 dB or 10 degrees from it.

The logic bench builds the model and the RTL in Verilator on the typed
parameters of tests/cases/snepll_fit.svh and runs 25 named cases with the
loops closed around the model: cold starts at N = 16, 20 and 22, targets
midway between bands, 3.5% above the next slower band and at a range edge, a
band search that cannot converge, fallback and the TA retry, loss of lock and
relock, one reference pulse missing in TA mode (also on the ff fit that
tools/copy_fit.py copied into tests/cases/snepll_fit_ff.svh), which must
relock with the TA on and no fallback flag, the reference stopped for 20 us
in both modes, the divider stopped for a while and for good, judged on the
time vctrl spends within 20 mV of a rail, the final state and flags and the
recovery, a bypass error inside the window, a sampler that never reads in-window, an
illegal N, a change of N while locked, a reset during the search, duty trim
against a comparator offset larger than the duty error, a 5 us hold with the
target midway, and a temperature ramp that slows the ring by 16% after lock
while the tracking path holds vctrl within 60 mV of the centre with lock
high. Every case that ends in a cold lock checks its band against the bands
that the search can choose on the typed fit (either of two where the target
lies midway), the mean vctrl within 0.1 V of the window centre and the trim
code constant while lock is high. Its reset
test holds reset from time zero in Icarus and reads every output at every
reference edge.

The tracking leaf has its own bench, track_check. It prints the output
current, gain, offset, held leakage, slew and preset time at the corner. It
then runs 20 fixed seeds of 10 mV delvtrand on every device, one deck a seed,
at -40 C and 125 C. For each temperature it prints the worst rest point with
vtrack at its low end, its preset and its high end, the reach of vtrack with
vctrl 60 mV either side of the centre, and the largest output current inside
the control window. The rest sweeps span the window, so 150 mV means that the
seed has no rest point inside it. rest_worst_mv is the row
track_rest, and band_hold takes the worst seeds' reach. Where that reach is
empty (the worst seed's low end of vtrack lies above the other's high end),
band_hold still measures the ring there and prints a negative margin.

Mismatch is a Gaussian delvtrand of 10 mV sigma on every transistor from
20 fixed seeds (tools/mismatch.py). Each cell instance gets its own copy,
drawn from the seed and its instance path in spice/snepll_analog.spice, so a
seed gives a device the same offset in every bench and at every corner.

The detector bench holds the reference buffer, TA, PFD, pump, filter, bias,
lock detector and the tracking leaf's input on transistors, one deck a seed
and TA mode. The reference and the divider edge come from tanh sources
through 200 Ohm and two kit inverters. A 0 V meter carries the pump current
alone into vctrl. Both filter nodes are forced to the window centre and
0.1 V either side by sources that are switched off during every measured
cycle, and each point runs one cycle at -4 ps and one at +4 ps of divider
offset at the TA input. The offset of zero net charge is found between the
two cycles. spe_ps is its largest magnitude over the seeds and points with
the TA on and one leg, and bypass_spe_ps the same with four legs in bypass,
printed as its own figure. spur_dbc is 20 log10(Kvco V1 / 2 fref), with V1
the fref component of vctrl interpolated to the zero and Kvco the largest at
the lock points of N = 16 to 22 in the bands that the search chooses on the
tuning bench's curves. The bench also runs the lock detector's seed decks and
prints window_margin_ps, the smallest over the seeds of the window at the TA
input less that seed's static error (the row window_margin). It writes a
table of every seed to detector.csv in its run folder. At ff the seeded
decks find no operating point, so it prints no figure there
(signoff/pending, spe_mismatch).

The lockdet bench drives the lock detector from the PFD through plain gates.
It sweeps the nominal cell's error in 2 ps steps to find where the sampled
flag changes, then runs each seed for four cycles, two to settle and one of
each sign at 20 ps, and takes each seed's window from its timing in those
cycles and the flop's offset from the nominal sweep. The narrower sign is
the seed's window. It divides the window at the PFD by the TA's gain, measured
at the corner from the TA at 2 ps each way, and prints the narrowest and
widest seed (the rows lock_window_low and lock_window_high).

The duty bench holds outbuf and dutydet on transistors under the same seeds.
The buffer's input comes through a real driver with ring-like edges, and one
transient a seed and frequency steps the trim code from 0 to 31, a few
settling cycles and a measured cycle each. The judged duty is the share of
the period in which clk_t lies above clk_c, timed at the pair's crossings,
at 6.25 and 6.875 GHz. The unmodified rtl/snepll_duty_trim.sv runs in
Icarus and stops at each decision it needs. Each decision is then taken on
transistors by a deck whose filter nodes are preset by .ic to the levels that
the code's duty gives, in the swap polarity that the search asks for.
trimmed_error_pct is the worst seed's error at its final code, and
untrimmed_error_pct the worst at the preset code 16. The model bench fits the
duty model's difference at code 16 and its step a code from the unseeded
deck at 6.25 GHz.

Three planted faults come with the configuration. cp_leg1_wide draws the first
pump leg three times as wide, which `signoff run` catches on bandwidth_ta.
lockdet_small_c1 makes the lock detector's switched capacitor 120 fF instead
of 180 fF, which widens the window beyond 20 ps at the TA input and is caught
on lock_window_high. watchdog_waits_for_reference makes the pump stop wait
for the reference domain, which the logic bench's reference-stop cases catch.

The whole core costs about 13 CPU-seconds per simulated ns at 3 ps steps, so a
settled closed loop on transistors would take over an hour a corner. The loop
bench therefore makes two kinds of run, a settling run and transistor runs,
all with the RTL co-simulated through d_cosim and Verilator, and the two
chains run in parallel with at most three ngspice runs at once.

The settling run keeps the reference buffer, TA, PFD, lock detector, bias,
pump, filter and tracking leaf on transistors and replaces the ring and
divider by a phase integrator fitted to the ring at that corner (three points
around the lock voltage in the chosen band). It draws from vctrl the ring's
own DC current at the lock point, averaged over whole ring periods less the
solver's shunt. It starts three edges before pump-on from the filter state
of a preset run that holds every load on vctrl, with the preset opened four
R1 C2 before pump-on, and its start error of 50 ps is set by the
integrator's initial phase. It runs 128 compared cycles with the TA enabled
and one pump leg. The run has settled when the means of its last two blocks
of 16 cycles agree within 1 ps, and spe_ps is then the magnitude of the last
mean. Otherwise a + b exp(-k / tau) is fitted over the second half of the
run with tau between 0.5 and 1.0 times R1 C1, spe_ps is the larger magnitude
of the fitted a and the last mean, and settled is 0, which fails locked.
spe_ps must lie inside the 20 ps window. The lock output is judged over the
run: it must stay low until 32 in-window cycles follow the last cycle beyond
1.25 times the window, then rise and never fall.

In every closed-loop deck the reference is a B-source without breakpoints
(the tanh of the sine of a phase that is piecewise linear in time), and the
kit cells are taken as transistors and capacitance only, and every row of
identical unit transistors runs as one instance with m set to its count,
because no deck of this bench is seeded (section 4), except in the two
bias start-up runs. The decks take at
most 3 ps steps at tt and ss and 2 ps at ff, where the TA enable's matching
loads switch in 2.6 ps and a longer step made Newton diverge. The bias and
pump start from node voltages read after a start-up run, with the supplies
in the initial conditions too. Every run must reach its stop time.

The transistor chain runs the whole core from reset with the pump off to
three edges before pump-on and saves every node. The runs after it start from
that state without uic, because .ic cannot reach the transistor models'
internal nodes, with the logic reset again and its outputs held at their
saved levels until its writes have landed. A timing run times the ring up to
pump-on, and the fitted ring must agree with it within 1%. Two step runs then
start from the state with C1 and vctrl trimmed and run in parallel. The
bypass run starts 25 ps from lock with four pump legs for ten compared cycles
and turns the TA on at the eleventh. The TA run starts in lock with one leg
and steps the reference by -20 ps, inside the TA's linear range, after two
cycles, for twelve more. Each step must start within 40% of its size, the
mean of its last two errors must fall to 0.7 of its largest error, and each
cycle's filter charge must take the sign of its error in most of the cycles
whose error exceeds a fifth of the step. Lock must stay low in both, and in
the state run from its first reference edge on, whose highest lock level is
held on a node of the deck and saved with the state. Every
cycle must hold N output cycles. power_mw is the mean supply power of the
core and the logic's output buffers over the last four cycles of the TA run,
and leaves out the logic itself. locked is 1 only when the settling run
locks, settles and passes the lock judgement, the rings agree and both steps
pass. The first run to fail stops the others, since the bench then prints no
figure.

The agreement row compares the model with the transistors. Beside the
chains the bench fits the model at its corner with the model bench's own fits
(the ring only around N fref) and restarts it from each step run's own state
with the same writes: vctrl as far above C1 as in the transistor run at the
same lead before the first compared edge, and C1 where the model ring runs
as the transistor ring did before the first pump pulse (start_across_mv and
start_ring_offset_pct). It prints the largest difference of the two
phase-error sequences as a share of each step, bypass and TA apart, the
larger judged. The TA share counts from the step, so the gap left by the
bypass step is not counted twice. The bench also prints each cycle's filter
charge on both sides, the four-leg pump current of both and a fit of charge
against error.

## 5. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings, fixes and the run that covers each |
| doc/failures.rst | design failures met, with cause and fix |
| doc/registers.rst | register map, start-up sequence and lock monitor of the control logic |
