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
the schematic or from the loop bench's fitted oscillator, as each row says.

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
model/, one module a block. It runs around the RTL in the tests with typed
parameters; its fits from the block benches and its sign-off bench are not
built yet.

## 2. Results

The table below gives each figure with the bench that made it, from the
schematic (the transistor netlist of the leaf cells with estimated wire loads).
Every figure comes from one clean-clone run of .ci/run, that is `signoff run
signoff/snepll.toml` at tt, ss and ff. The loop figures use the two-run form
of section 4: spe_ps comes from the settling run, whose oscillator and divider
are fitted to the ring at that corner, and power_mw from the transistor runs.

| Row | Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|---|
| range_low | tuning.fmin_ghz | at most 5.0 GHz | 3.895 | 3.084 | 4.681 | schematic, tuning bench |
| range_high | tuning.fmax_ghz | at least 6.875 GHz | 9.676 | 7.504 | 11.881 | schematic, tuning bench |
| band_overlap | tuning.overlap_pct | at least 3% | 6.68 | 4.43 | 8.74 | schematic, tuning bench |
| ta_range | ta.linear_range_ps | at least 20 ps (ff) | 40 | 60 | 30 | schematic, ta bench |
| ta_monotonic | ta.monotonic_errors | 0 | 0 | 0 | 0 | schematic, ta bench |
| ta_gain (stretch) | ta.gain | 4 nominal | 3.628 | 3.629 | 4.131 | schematic, ta bench |
| spe_loop | loop.spe_ps | at most 20 ps | 1.57 | 2.72 | 0.73 | schematic, settling run of the loop bench |
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 | 1 | schematic, settling and transistor runs of the loop bench |
| power | loop.power_mw | at most 20 mW (tt) | 4.765 | | | schematic, transistor runs of the loop bench |

The ta bench also prints the TA's output offset, y(0), which is below 1 fs at
every corner with both inputs loaded alike (offset_ps). The next table gives
the loop bench's own figures behind locked, from the same run.

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| settled | 1 | 1 | 1 | the means of the last two blocks of 16 cycles agree within 1 ps |
| settle_drift_ps | 0.31 | 0.24 | 0.26 | difference of those two means |
| lock_high | 1 | 1 | 1 | the logic's lock output at the end of the settling run |
| ring_offset_pct | -0.083 | -0.106 | 0.001 | transistor ring against the fitted ring, at most 1% |
| count_ok | 1 | 1 | 1 | every compared cycle of both step runs holds N = 20 output cycles |
| correction_ok | 1 | 1 | 1 | the step difference shrinks and the filter charge takes its sign |
| step_difference_start_ps, end | 49.8, 24.0 | 50.1, 30.2 | 50.1, 20.9 | phase-error difference of the +25 and -25 ps runs, first and mean of last three cycles |
| step_plus_start_ps, step_minus_start_ps | 36.8, -13.0 | 32.9, -17.2 | 48.6, -1.4 | start of each step run |
| vctrl_step_mv | 0.219 | 0.160 | 0.291 | filter charge difference at the end, over C1 + C2 |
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

The Python packages are set up once in a virtual environment, as CI does:

```
python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt
```

The main job and the tests are then run as follows.

| Command | What it does |
|---|---|
| `make loop` | netlists the cells, builds the co-simulated logic and runs the loop bench at `CORNER=tt` (also `ss`, `ff`) |
| `make test` | the project's own tests (measurement code, loop bench arithmetic, the control logic's testbench, the model's cold start and bandwidth runs around the RTL, co-simulation, leaf-cell netlists) |
| `make tuning`, `make ta` | the tuning and TA benches at `CORNER` |
| `make signoff` | `signoff run signoff/snepll.toml`, every bench at every corner |

The targets `fit`, `model`, `budget`, `wireload-x2` and `datasheet` are not
built yet and fail with a message that points to signoff/pending.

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
| tuning | 259 to 289 s | 8 decks, 7 vctrl points each |
| ta | 468 to 509 s | 2 decks over the input sweep |
| loop | 5,891 s at tt, 6,584 s at ss and 7,097 s at ff; the settling chain 2,619, 2,929 and 3,330 s and the transistor chain 3,086, 3,427 and 3,545 s | survey, bias start-up and pump points, two settling runs up to pump-on and the settling run, in parallel with the transistor run up to pump-on and the two step runs |
| make test | 155 s (pytest, wall) | pytest, RTL testbench in Icarus, model runs in Verilator, co-simulation smoke run |

These times were taken in one clean-clone run of .ci/run, with all benches
sharing 8 cores. The loop bench runs its two chains in parallel, so it takes
about 50 minutes of wall time at tt and ss and 63 minutes at ff, where its
decks take 2 ps steps. The whole of .ci/run took 70 minutes, over the 60 that
CI aims at; the ff loop bench sets it.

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
| doc/registers.rst | register map of the control logic |
