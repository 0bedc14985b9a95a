.. ------------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

======================
snepll design failures
======================

Each failure met while the blocks were designed and the loop was closed is
kept below as a short note with its cause and fix. The loop was first closed
on ideal blocks (benches/loop_behavioural.sp) and then on transistors.

1. Ring oscillator
==================

1.1 Band 7 would not start
   The operating point with initial conditions on the ring nodes failed
   ("Transient op failed, timestep too small" at a decoder node). Every ring
   run now starts from a skewed initial state with uic, and the ring settles
   within two cycles.

1.2 Uneven band steps
   Rounding the segment switches on a unit scale left a 13% step between
   bands 5 and 6. The switches are now exactly one fin per five capacitor
   fins, and the band steps are 1.108 to 1.110.

1.3 Replica too power-hungry
   A 1:2 mirror in the starving replica drew about 2.4 mA. An 8:1 ratio keeps
   vn and vp for a quarter of that current.

1.4 Complementary control dropped
   A PMOS control device flattened Kvco but cut the ss band span from 16.5%
   to 13.6%, which would leave about 1% overlap at ss. The NMOS-only replica
   was kept, so Kvco in the bands used at tt is 21 to 33% above 3.6 GHz/V.

1.5 Too few edges in a window
   With 1.2 ns steps a 0.75 ns window held only two rising edges at 3 GHz
   (ss, band 7). The tuning steps are now 1.5 ns.

1.6 Kit-cell parasitics slowed the bench
   The decoder's kit cells made a 1 ps step cost 390 s a corner. A 1.5 ps
   step changes frequency by less than 0.05%.

1.7 No top margin at ss (review CM-2)
   Band 0 ran 6.405 GHz at the window centre at ss, so N = 22 needed vctrl
   101 mV above the centre, and a ring 1% slower than fitted ended in
   band_fail. The fixed MOS capacitor went from 1150 to 900 fins and every
   segment and its switch to 0.883 of its size, which moves every band up
   by about 13% with the same step. Band 0 now runs 7.26 GHz at the centre
   at ss, and band 7 still reaches 4.67 GHz at ff (tuning bench, schematic).
   The tuning bench replays the band search on its curves, and the worst
   offset from the centre over N = 16 to 22 is 62, 80 and 46 mV at tt, ss
   and ff. In the model bench at ss, N = 22 with the ring 3% slow locks in
   band 0 with vctrl 33 mV below the centre. Kvco at the lock points hardly
   moved, because N fref now falls one band lower, so the filter was kept.

1.8 No bottom margin at ff with a fast ring (review RR-5)
   Band 7 ran 5.21 GHz at the window centre at ff, 4.2% above 5.0 GHz. With
   the ring 3% faster than fitted the neighbour count at N = 16 missed by
   more than the 7% threshold, so the search set band_fail and left the loop
   open (STATUS 0x04, model bench at ff). Segments 6 and 7 went from 720 and
   790 to 800 and 880 fins, with their switches kept at one fin per five, so
   the last two steps are about 12% instead of 11%. Band 7 now runs 5.10 GHz
   at the ff centre, and the fast ring at N = 16 locks in band 7 with vctrl
   54 mV below the centre. The larger switches' junctions slowed band 0 by
   0.15%, to 7.25 GHz at the ss centre, 5.4% above 6.875 GHz. Adjacent
   service ranges still overlap by 3.3% or more at every corner. fast_ring
   (model) and service_worst (tuning bench) are now rows of the project's
   own.

2. Output buffer and duty detector
==================================

2.1 Input inverter too small
   A 3/3-fin input inverter into about 70 fins of trim gates swung only
   0.02 to 0.63 V and lost 7.5% of duty. The input inverter is now 5/4 fins
   and the trim stage uses 40 nm devices.

2.2 Trim step too large at ss
   Slow edges into the trim stage at ss made the step 1.36%. Larger split,
   driver and crossing devices cut the mean ss step to 0.94% and the skew to
   -1.4 ps.

2.3 Crossing latch stuck
   4-fin cross-coupled inverters after a 4/4 inverter left one node at
   0.38 V and no clk_t edges at code 0. The inverter is now 7/6 fins and the
   cross-coupled pair 3 fins.

2.4 Kit driver distorted the detector stimulus
   A kit INVx2 into 20 fF turned 49% and 51% sources into 38% and 42%. The
   check uses INVx8 drivers and one measured correction of the pulse widths.

2.5 The detector compares two duties
   The comparator reads clk_t minus clk_c, not clk_t alone. Each decision
   is judged against that difference.

2.6 Detector too slow for the lock time
   Two 100 kOhm and 120 fF sections a side settle on a slow pole of 2.6 RC.
   After the trim's longest step (code 31 straight to code 16 swapped) the
   comparator input took 83 reference cycles at ss to come within 0.1% of
   duty, so the logic spaced its ten decisions 96 cycles apart, about
   3.1 us in all, against the 4 us lock time. The capacitors are now
   30 fF, which settles in 14, 21 and 8 cycles at tt, ss and ff. The
   ripple across the comparator inputs rose from 10 to 23 uV to 64 to
   318 uV peak to peak, under half of 0.1% of duty (0.7 mV).

2.7 cmp_clk edge on a source breakpoint
   The settling deck stopped with "timestep too small" at 280.415 ns at tt
   and ss, where the end of a cmp_clk edge fell on the end of an edge of the
   6.25 GHz source. The reference period is exactly 20 output periods, so
   every logic edge kept that phase. The logic's edges now lie 8 ps from the
   source's breakpoints.

2.8 Comparator preset off by half a code
   The duty bench's decision deck first preset the detector's filter nodes
   to the averages of clk_t and clk_c and read the comparator input 3.5 mV
   away from the settled difference at tt (code 16 of seed 1, about a third
   of a code near the null), which moved the final code by one. The deck
   starts from an operating point with clk_t high until its first fall about
   73 ps later, while the first filter nodes cross their averages in the
   middle of each phase, 4 mV from where the first edges find them. The
   first nodes are now preset along their RC slopes to that point, and the
   input at the strobe lies within 0.08 mV of the settled difference at tt
   and ss and within 0.27 mV at ff.

2.9 A duty window that started on a crossing
   The duty bench stopped at ss and 6.875 GHz (seed 18, code 2) because
   the pair's crossing fell on both ends of the measured period, counted at
   one and missed at the other. Each period is now moved, by at most a
   quarter period, to the start farthest from any crossing of the signal
   that it measures.

2.10 Decision deck operating point at ff
   With the filter nodes preset, the operating point of the decision deck
   failed at ff and -40 C ("Transient op failed, timestep too small") after
   gmin and source stepping, for seed 1 at code 10 and, with the output
   latch alone given a state, for seed 2 at code 4. A .nodeset now puts the
   comparator's precharged nodes at the supply and the latch in one state,
   which the strobe then sets. Both decks decide as they do when run with
   noopiter, so a deck whose operating point still fails is run once more
   with noopiter, and the bench prints the count (op_retries). The ff run
   needed it once, for seed 15 at code 16.

2.11 The swapped search leaves part of the offset
   Under mismatch the comparator's offset is not the same in both
   polarities, so the rounded mean of the two searches leaves a residual.
   Taken from the codes that each pass kept and rejected, the midpoint of
   the two thresholds lies 2.5 mV (sigma over 20 seeds) from the null at
   tt and 2.2 to 2.8 mV at ss, and up to 5.9 mV for one seed, against
   offsets of up to 45 mV in one polarity. With trim steps of 0.6 to 0.8%
   near the null at ss and 6.875 GHz this is the larger part of the trimmed
   error (0.85, 0.80 and 0.81% at tt, ss and ff). Its cause in the cell has
   not been found, and the cell is not changed.

2.12 A decision at the threshold follows the latch's last state
   Seed 15 at tt and code 8 straight, whose input of -49.4 mV lies at that
   seed's offset, decided 0 from the operating point that ngspice found and
   1 with the output latch set to cmp_out low, with the same input within
   0.01 mV and a resolve time of 21 to 23 ps in both. The search then kept
   code 16 instead of 17 (0.85 against 0.54% of duty). Every decision deck
   now starts with cmp_out low, whereas the logic's comparator starts each
   decision from the one before, so a decision at the threshold can go
   either way on the cell and the judged figure carries that spread.

2.20 The model's duty fit found no operating point at ff
   The model bench's unseeded duty-against-code run stopped at ff with
   "timestep too small" at the source inverter's output, while the seeded
   runs of the duty bench converged. The run now retries a failed
   operating point from gmin stepping alone, as the decision decks do.

3. Control logic and co-simulation
==================================

3.1 Icarus $isunknown on a concatenation
   Icarus 13 returned 1 for a fully known concatenation inside a function.
   The testbench reduces the outputs with XOR and compares against 1'bx.

3.2 Reset never fired
   rst_n started at 0, so no negedge occurred. It now starts unknown. The
   co-simulated logic also sees its reset only at a clock edge, so every
   deck holds reset across the first reference edge.

3.3 vlnggen output name
   vlnggen names its library after the first .v argument, so SystemVerilog
   sources gave a bare .so. The build script renames it and checks the
   port headers.

3.4 Stalled transient with many kit cells
   The kit's extracted netlists hold 10 uOhm resistors, which stalled the
   transient at 2.5e-23 s steps once a few dozen kit cells shared a deck.
   tools/kitcells.py raised every resistor below 10 mOhm to 10 mOhm. It
   now flattens each cell and merges every node that a resistor joins, so
   the cells keep their capacitance and no resistor (7.14).

3.5 Register stimulus out of order
   The first loop deck wrote its first register half a cycle before time
   zero, and d_source refused the file. Writes now start at edge 1.

3.6 Watchdog aliasing at a slow divider
   The first watchdog sampled a toggle of the reference in the divider's
   domain. With the divider near half the reference (a slow band during the
   search) the samples aliased to a constant, the watchdog fired and the
   search restarted without end. It now samples a 3-bit Gray count of
   reference cycles, which cannot stand still at any divider rate the bands
   give.

3.7 Band count read across the domains
   The divider count first crossed into the reference domain as a free
   running Gray code. Between two reference edges the divider advances up to
   2.4 counts, so more than one bit can change and a sample can be wrong.
   The divider domain now counts only while a gate from the reference
   domain is high, and the count is read 8 cycles after the gate falls.

3.8 Tie between two bands in the testbench
   With the target 6.4% from one band and 5.8% from the other, the two
   128-cycle counts tied at 8 and the kept band depended on the count's
   phase. The testbench's stand-in bands were moved so that every case has a
   nearer band by at least 1.5%.

3.9 Verilator null pointer on a wait in a fork
   Verilator 5.046 stopped with "Null pointer dereferenced" on a
   wait (lock == level) inside a fork of an automatic task that read its own
   argument. The logic bench polls the level in a loop instead.

3.10 A new logic output broke the model's testbenches
   The testbed connects the logic by name, so track_hold, added to the
   logic, had no signal in any testbench on the model and Verilator
   stopped. The testbed now declares it, once for every testbench.

3.11 Bypass error case beyond the window
   A 4 uA leak in the model put the bypass static error at 149 ps. Coarse
   lock was declared while the error swept through the window and then
   lost, and the case ended in coarse_fail. The case takes a 1 uA leak,
   which gives 38 ps, between 20 ps and the window.

3.12 Watchdog one edge late
   The first three-edge watchdog counted three edges after the
   synchroniser, which is the fourth divider edge, and the ring moved
   0.95% in bypass during a reference stop. It now trips at the third
   divider edge without a reference edge (0.76%). A count of two trips in
   the testbench when the synchroniser resolves late.

3.13 A rounding slip that no case sees
   Dropping the rounding of the duty trim mean was tried as the logic's
   planted fault, but the two search results of the trim case (12 and 16)
   sum to an even number, so nothing failed. The planted fault is a pump
   stop that waits for the reference domain, which the reference-stop
   cases catch.

3.14 Every reset set STATUS.ref_lost
   The watchdog's Gray synchroniser and its count reset to equal values,
   so the second divider edge after reset saw no change for the second
   time and tripped, and every cold start ended with STATUS bit 6 set. The
   testbench missed it because it read STATUS 8 ns after reset. The
   watchdog is now armed only at the first Gray change, and the testbench
   reads STATUS again 1 us after reset with the reference running (snepll
   design review, CM-7).

3.15 A cold-lock case passed with the band choice broken
   With the neighbour step changed to always keep the search's result,
   every cold-lock case of the logic bench still passed, because none
   checked the band or vctrl. Each case that ends in a cold lock now
   checks its band against the bands that the search can choose on the
   typed fit and vctrl within 0.1 V of the window centre (snepll design
   review, CM-8). The count of a gate holds either whole number around its
   exact value, so a target midway between two bands may take either, and
   those cases accept both. On that change range_edge locks in band 6 with
   vctrl 136 mV below the centre and slower_neighbour in band 3 with vctrl
   95 mV below, and both fail. The other cold locks pass, because the
   search's result is their nearer band.

3.16 Package constants in a port expression under Icarus
   After the split, the top passed a comparison of the sequencer's state
   with enum constants from the package as a port expression. Icarus 13
   took the constants for implicit wires. The sequencer drives the
   comparisons as outputs of its own.

3.17 One missing reference pulse ended in fallback
   A lost lock went back to the fine count with the TA on and one pump
   leg. The error of a missed edge is a whole period, where the TA's slope
   is about 1, so the loop had a quarter of its gain, slipped a cycle and
   met the fine timeout (snepll design review, RR-1). A loss now returns
   through coarse lock in bypass with four legs and then enables the TA
   again, keeping the count of losses. On the model the typed tt and the
   ff fit relock with the TA 0.80 and 0.66 us after the missing pulse.

3.18 Lock rose 3.1 us before the duty trim ended
   The trim started at lock and walked its trial codes on the live clock
   while lock was high (snepll design review, RR-2). Lock now waits for
   trim_done, and the decision spacing falls from 96 to 32 cycles. Started
   at coarse lock, the trim put lock at 4.00 to 4.05 us at the ss fit (3.71
   to 3.77 at tt, 3.54 to 3.56 at ff) on the model, so it starts when the
   loop closes, and lock comes at 3.04 to 3.71 us.

3.19 A stalled divider parked vctrl at the supply
   With the divider stopped the pump drove vctrl to 0.6995 V for 2.9 us,
   and the sequence then ended in the fail state until software toggled
   enable (snepll design review, RR-6). A stall check in the reference
   domain now opens the loop, presets and restarts the search once, with
   STATUS.div_stall. The bit that crosses from the divider domain toggles
   at every fourth divider edge, because a bit toggled at every edge would
   alias to a still one at twice the reference.

3.20 Stale band at the neighbour step
   base_band was loaded at the first count of the neighbour step while the
   band output already used it, so for one cycle the ring ran in the
   previous run's base band, or band 0 after reset (snepll design review,
   RR-8). At ff band 0 runs 2.2 times N fref at N = 16, beyond the
   watchdog's 1.6. base_band is now loaded on the transition, and the
   testbench checks every band shown against the search's path. Note that
   the watchdog does trip at 2.2 times the reference, which the
   testbench's stall cases show, so no band on the path may run that fast.

3.21 Icarus limits in the new checks
   Icarus 13 refused a function argument with an unpacked dimension, so
   the testbench's path check reads the recorded bands from the module.
   It also refused a conditional expression of two enum constants assigned
   to the state without a cast, so the sequencer uses an if statement.

4. Time amplifier
=================

4.1 Enables far behind the chain start
   Kit INVx4 and INVx6 drivers into 110 fins put the enables 11 to 23 ps
   after the chain start, so the chains overlapped near zero and the gain
   was 7 there. Lighter drivers and a matched start path fixed it.

4.2 Ripple from one inversion between en and enb
   With enb one gate after en, odd cells slowed a gate delay before even
   ones, and y(dt) rippled about 15% every two cells, which broke the 10%
   linearity test. The enable cell now makes enb through a transmission gate
   in place of the missing inversion, so both lines cross within 0.2 ps.

4.3 Enable devices next to the output
   Even with ideal matched enables the slope rippled 20%, because the enable
   edges coupled into the switching outputs. The enable devices now sit at
   the rails, and the ripple is about 6%.

4.4 Cross-coupled inverters between the splitter nodes
   They stopped the transient operating point with 1-fin predrivers. They
   were removed, since the transmission gate alone matches the lines.

4.5 MOS capacitor as a dummy load
   A transistor with source, drain and bulk tied together gave a singular
   matrix in the BSIM-CMG model. A dummy inverter is the load instead.

4.6 Chain start ahead of the enables
   The start ran 5 ps ahead of the other chain's enables and the centre gain
   rose to 4.9. A 14-fin dummy inverter on the start line aligns them.

4.7 Time step at ff
   A PWL-driven reference buffer stopped trap at a 2 ps step at ff. The TA
   bench runs with a 1 ps maximum step.

4.8 Bench stopped on a recovered operating point
   At tt the bypass run failed on "Dynamic gmin stepping failed", although
   ngspice then found the operating point by source stepping and finished.
   The bench's own log pattern took any line with "failed" as fatal. It now
   runs through the shared runner, which judges the log as every other
   bench does.

4.9 The TA offset came from the bench
   The bench loaded ref with the ref_clk buffer's input and left div bare,
   although in the core div drives the div_clk buffer. The unequal load gave
   an output offset of -2.5 ps (tt), -3.4 ps (ss) and -2.3 ps (ff), and at
   ss the output at dt = +1 ps was only +0.18 ps. With the same load on both
   inputs the offset is below 1 fs at every corner. The offset under
   mismatch belongs to the detector bench.

4.10 Div source before time zero
   The first div edge of the -1000 ps point fell at t = 0, so its PWL began
   at -7.5 ps. The first reference edge is now at 1100 ps.

5. Detector, lock detector, pump and filter
===========================================

5.1 Empty flop subcircuit
   With type=subcircuit the flop symbol made xschem write an empty
   .subckt of the kit flop. The symbol is type=primitive.

5.2 Side-dependent reset
   One NAND4 stack made the reset 4 ps longer when div arrived last. The
   reset uses two mirrored stacks.

5.3 Lock window pulse swallowed
   RC window stages swallowed the 45 ps up|dn pulse, so the detector clock
   never fired. The stages delay only the leading edge, after a stretcher.

5.4 Lock detector clock too narrow
   A 30 kOhm stretcher left a 12 ps flop clock, which the flop missed. It is
   80 kOhm, for a 34 ps clock at tt.

5.5 Flop decision depends on its last state
   The kit flop decides about 2 ps differently after a 0 and after a 1, so
   mixed-order sweeps were not monotonic. Sweeps start after an in-window
   cycle.

5.6 Lock window spreads over corners
   Gate delays spread 1.8:1 between ss and ff, and the window tolerance
   allows 1.67:1 in bypass and 1.46:1 with the TA. RC window stages narrowed
   the spread, but ss and ff TA still miss (listed as open).

5.7 Pump current moved with the output
   DIBL moved a plain current source by 12% over the window at every
   length. Each leg's switch is now also its cascode.

5.8 Cascode bias in strong inversion
   A 1-fin diode put the cascode's source at 0.21 V and the PMOS side went
   into triode at the top of the window. 5 and 7-fin diodes give about 70 mV.

5.9 Slow pump turn-on
   Switch drivers pulled up from the cascode level, so a 40 ps pulse gave
   0.1 fC. slvt pull-ups to the cascode level fixed it.

5.10 Idle legs slowed the transient
   Disabled legs at zero Vds took 20 iterations a step. Their driver outputs
   are now held by dedicated devices.

5.11 Preset too slow and leaky
   slvt preset gates leaked 239 nA and the preset took 212 ns at ss. lvt
   gates and 240 Ohm divider halves give 158 ns, with 190 nA of leakage hot
   still open.

5.12 Window from gate delays (review FL-5)
   The window was made of gate and RC delays that differed by mode, so it
   spread 1.8:1 over corners and reached 29.6 ps at the TA input at ss. It
   is now one ramp, discharged by a mirror of the bias current, used in both
   modes. It holds 11.3 to 18.7 ps at the input over tt, ss and ff with the
   current anywhere from 16 to 24 uA. In bypass the same delay is about four
   times wider at the input and only gates the TA enable.

5.13 Lock bench current steps did not bracket the range
   The bench's mirror delivered 2 to 5% more than its sink setting, so steps
   of 16 and 24 uA did not bracket the bias range. The steps are 15 and
   25 uA, and the check fails unless the delivered currents bracket 16 to
   24 uA.

5.14 Bias start-up stopped the simulator at -40 C
   With the two-loop bias the DC operating point failed at -40 C, and supply
   ramps stopped with "timestep too small" on core_n or ct_x. The cause was
   not isolated. Every deck with the bias ramps the supply from zero with
   uic and a 1 TOhm shunt on every node, which passes at all five corners
   and crossings run.

5.15 Pump deadlock at start-up
   casn came from the up mirror, which needs casn on its own replica
   switch, so from zero the pump stayed off. A start device gated from bp
   took about 600 ns at ss -40 C. Gated from icp, which rises while the
   reference is still off, it starts the pump within the bias start-up.

5.16 Strong inversion costs the window
   ASAP7 devices saturate softly: a sink at gm/Id of about 10 gives 16.7 uA
   at 0.15 V against 20 uA at 0.35 V. The window bottom leaves 0.2 V for
   sink and switch, so up and dn match within 0.15% at mid-window but only
   within 4.8 to 9.5% at its edges, against 2%. A replica amplifier that
   sets the up current at vctrl is the intended fix (listed as open).

5.17 Preset leakage does not follow vctrl
   Stacked l=20n rvt preset switches still leaked about 50 nA at ss and
   125 C, almost the same from 0.2 to 0.465 V. l=40n stacks bring it to
   27 nA, but the preset settles in 290 ns at ss against 158 ns. rvt divider
   switches reached about 20 nA but moved the preset end point 20 mV off
   centre at ss -40 C, so they stay lvt (listed as open).

5.18 Pump dead after an initial-condition start
   The loop decks start the bias and pump from node voltages read after a
   start-up run. With the new pump the up current stayed near zero for
   about 100 ns after pump-on in that form. With uic every node left out of
   the initial conditions starts at zero, the supply among them, so each
   capacitor to vdd started a full supply off and threw the up reference
   into its off state. The supply and the inputs are now in the initial
   conditions, and the up current is within 10% after 8 ns.

5.19 Pump short of charge for cycles after pump-on
   In the one-run loop bench the filter took only 5 to 40% of its charge in
   the first cycle after pump_en and reached it after two cycles at tt and
   five at ss. A deck of bias and pump alone with ideal 30 ps pulses showed
   the same, so the PFD, the preset and the charge reading were not the
   cause. While a leg was off its switch-driver supplies were pulled to the
   rails, and at pump_en their 800 fF shared charge with the 200 fF cascode
   gates. casn fell from 0.40 to 0.19 V at tt, icp went to the rail, and
   the bias recovered on its 2.5 and 3.3 uA. The driver supplies now stay
   on casn and casp, and series enables switch each driver (four times the
   driver on the dn side, twice on the up side, so that dn matches up).
   The first cycle now gives 98.9 to 99.98% of the settled charge, and the
   pump check's other figures moved by at most 0.07 ps of static error.

5.20 Down copy starved under the up reference
   With the mirrors redrawn as lvt units at gm/Id near 10, the replica
   switch N4 of the down copy had its drain at bp, one up-reference Vsg
   below the supply, and only about 0.09 V across it at ss. The down copy
   then ran 15 mV below rn and the up current came out 5% short at the
   service centre. slvt units lift bp, and N4 at 12 fins brings un to
   within a few millivolts of rn at tt, ss and ff.

5.21 Sink Vds traded against switch headroom
   At 0.21 V across the sinks the leg switches ran out of headroom at the
   edges of the service range, and up fell 6% short of dn at 0.45 V at tt.
   At 0.12 V the sinks' soft saturation made one switch offset of 10 mV
   move its leg by about 4.5%, because a switch sets its own sink's Vds.
   The triode feet now hold the sinks near 0.15 V. Switches of l=40n were
   tried for a higher output resistance and gave a larger spread, because
   their extra Vgs costs the same headroom.

5.22 Single replica switches dominated the four-leg spread
   With every mirror in 16 units but the replica switches N4 and N7 and the
   leg switches as single devices, 8 seeds at ff gave 7.3% up/down sigma
   with four legs against 6.0% with one, because the replicas' offsets move
   every leg at once. The replicas and the leg switches are now 4 units
   each, and the four-leg sigma fell to 3.5%.

5.30 Lock window followed R x C and mirror mismatch (review LC-4, TV-1)
   The ramp current was a mirror of the bias current, and the ramp
   capacitor a gate, so the window spread 2.25 to 1 between ss and ff and
   12.7 to 23.4 ps over 20 seeds at tt. The ramp current now comes from
   C1, switched at the reference, and the ramp capacitor C3 is an ideal
   capacitor, so the window is C3 / C1 reference periods times a share of
   the supply.

5.31 Switched capacitor stopped short at ss
   With an NMOS dump switch alone the gate drive fell to about 0.2 V as
   C1 emptied, so charge was left behind and the ramp ran 43% slower at
   ss than at tt. A PMOS beside it makes the switch a transmission gate.

5.32 Diode voltage took the supply share with it
   C1 delivers C1 fref (vdd less bias_n) each cycle. Mirror diodes at
   gm/Id of about 10 sat at 0.39 V at tt, 0.41 V at ss and 0.37 V at ff,
   so the ramp was 20% slower at ss and 10% faster at ff. Where bias_n is
   flat over the corners (weak inversion, 0.25 V) gm/Id is near 20, and a
   mirror of 6 and 12 instances there spreads the ramp current by about
   8% sigma. The ramp devices are therefore copies: between ramps they are
   diodes on bias_n and take C1's charge, and during the ramp they sink
   the same current with their gates held on C2, so no ratio of two
   devices enters the window. Over 20 seeds the window at tt spreads by
   1.4 ps at the TA input.

5.33 Gate delays in the window
   The copy of the PFD's reset chain, with the stretch, start and sample
   gates and the flop's clock path behind it, put about 30 ps of gate
   delay into the window at tt, 41 ps at ss and 23 ps at ff. The chain
   copy is left out, so those gates stand in for the reset chain and the
   ramp alone sets the window.

5.34 Lock bench stopped by the time step
   The kit's INVx2 and BUFx2 as drivers, or any step above 3 ps at ff,
   stopped the bench with "timestep too small" at a reference edge. Plain
   gates drive the PFD and ref_clk, and the step is held to 3 ps.

5.35 Flop clock cut short at ff
   Without the chain copy the start pulse ended about 30 ps sooner, and at
   ff and zero error it fell 10 ps after the ramp had crossed. The flop
   missed that clock and held the last flag, so a zero-error cycle after
   an out-of-window one read out of window. R1 is 160 kOhm, for a 60 ps
   clock there.

5.36 PFD check stopped at a rounded edge
   The PFD check wrote its source times to five digits, which is 1 ps
   beyond 10 ns. With the reference period of 3.2 ns a ref edge rounded
   that way stopped the run with "timestep too small" at 11.49 ns. The
   times are written to seven digits.

5.37 First cycle of the PFD check unclocked at ff
   With the switched-capacitor ramp the model bench's lock-detector fit
   stopped at ff, because the flop was not clocked in the first cycle: from
   initial conditions C1 has delivered no ramp current yet. Every later
   cycle was clocked once. The first cycle, whose error is zero in every
   plan, may now give no flag, and no figure reads it.

5.40 Pump current scattered with the bias outputs (review LC-5)
   Each bias output and core device was one instance, and every instance
   carries its own 10 mV offset whatever its fins. Over the 20 seeds the
   bias alone moved the pump current by 13.3% sigma at tt (0.77 to 1.31 of
   nominal), and bias and pump together by 16.5% with one leg. The CTAT
   reference N7 and its output N16 were the largest shares, then the PTAT
   reference N4, N1 and N15. Every matching device of the bias is now 8 to
   18 instances, with the length raised as the count rose so that each
   device keeps the density and Vsg of the single device (the headroom of
   N6 at ss_cold allows no more). The bias alone now gives 5.9% at tt, and
   with the pump of 5.22 the pair gives 6.2% with one leg and 6.1% with
   four (0.91 to 1.12 of nominal).

5.41 Seed operating points did not converge
   One operating point of all 21 copies of bias and pump did not converge,
   and one deck a seed failed at seed 11, whose N6 draws -39 mV, even from
   the unseeded copy's node voltages. Seed 11 runs normally in a transient.
   Each seed now ramps the supply over 200 ns as the pump check does and is
   read at 400 ns. A 5 ns largest time step stopped the ramp on a level
   buffer's inner node at tt, and at ss the up current still moved by 0.2%
   over 20 ns at 300 ns, so the step is 1 ns and the read is at 400 ns. At
   ff the ramp stopped on the same node with the pump check's 1 TOhm
   shunts, and 10 GOhm shunts, which add under 0.1 nA, cured seed 0 but
   not seed 3, where the stop moved to the bias core as in 5.14.

5.42 Seeded bias ramps stop at ff
   With the bias alone at ff, 13 of the 20 seeded copies of the old bias
   and 6 of the new one stopped the supply ramp on the time step, each at
   its own supply level (0.57 V for seed 10, whatever the ramp time). gmin,
   the shunts, reltol and a ct_x capacitor did not cure it, and gear cured
   some seeds and not others. The operating point failed for seed 5 alone,
   which ramps cleanly. A seed deck whose ramp stops now runs again with
   gear, with shorter largest steps and at its operating point, and the run
   prints how many seeds needed more than the first ramp. With the pump in
   the deck, seed 5 at ff still failed every attempt, so the model bench
   runs the seed extremes only with MODEL_SEED_EXTREMES=1 (listed as open).

5.43 Start-up held on after the core split
   With N1 in sixteen fins its density halved, and N10, still 32 fins,
   fell to twice the core's density. At ff it no longer held start low
   against N9, and start settled near 0.5 V in several seeds with N11 on.
   N10 is 64 fins, 4x N1 as before, and start settles below 0.2 V in all
   but two of the 20 seeds at ff (0.38 and 0.48 V, with N11 below its
   threshold).

5.50 No operating point for a seeded detector deck
   The detector bench's deck (reference buffer, TA, PFD, pump, filter, bias
   and lock detector, each with its own delvtrand) found no operating point
   at seed 2 at tt: gmin and source stepping failed, with singular-matrix
   warnings at the TA's and the lock detector's internal nodes. At seed 1
   it converged with the PFD's up latch near mid-supply, so the first cycle
   carried 28 fC of up charge. A nodeset of the PFD and TA in their reset
   state did not help seed 2. The nominal copy's operating point, solved
   first in each mode and given to every seed's deck as a nodeset, then
   converged at every seed and started the PFD clean. With the pump in
   16-unit mirrors the nominal copy itself found no operating point, with
   abstol and shunts as in the pump check too. Bias and idle pump alone
   converge, so their operating point is now the nominal copy's nodeset in
   TA mode, and the TA copy's is the bypass copy's.

5.51 A start from the nominal state moved the zero by 0.4 ps
   Starting each seed with uic from the nominal copy's node voltages
   skipped the operating point, but seed 1's zero of net charge moved from
   -0.93 to -1.36 ps and its cycle charges drifted by 3% a cycle. Nodes
   that .ic cannot reach (device and kit-cell inner nodes) started at zero,
   and the pump's 200 fF cascode gates settle over tens of ns. Each seed
   now starts from its own operating point, and the first cycle after it
   repeats the settled charge within 2.5%, the first measured cycle within
   0.1%.

5.52 Edge times from a 3 ps step
   With a 3 ps largest step the divider's offset at the TA input read
   -4.46 and +4.57 ps for source offsets of -4 and +4 ps, against -3.95
   and +4.05 ps at 1 and 2 ps, and changed from cycle to cycle at one
   offset. The zero of charge moved by 0.1 ps. 2.5 ps agrees with 2 ps
   within 0.03 ps at tt and is used at tt and ss, 2 ps at ff. BUFx2 cells
   on the static mode inputs stopped the run with "timestep too small" at
   their inner gate node above a 2 ps step, and PWL clock sources did so at
   their corners, so the mode inputs pass two INVx2 cells and the clocks are
   tanh sources without corners, as in the loop bench.

5.53 No operating point at ff
   At ff (-40 C) the bias and idle pump alone found no DC operating point
   for the detector bench's nodeset, as the pump check had found before.
   Their state after a 200 ns supply ramp, given as the nodeset, still left
   the whole deck without an operating point. The loop bench starts from
   such a state with uic, but here that moved the zero of charge by 0.4 ps
   (5.51), so the bench has no ff figures yet (listed as open).

5.54 Seed 12 at tt without an operating point
   With the split bias, seed 12's TA-mode deck at tt found no operating
   point from the nominal copy's state as its nodeset ("trouble with node
   ta_en_b"), and the clean-clone CI run lost tt. The same deck with no
   nodeset converged. A seed whose operating point fails is now run once
   more without the nodeset, and the count is printed (op_retries).

6. Divider
==========

6.1 Singular thermal nodes
   The BSIM-CMG thermal nodes of idle devices in chained TSPC stages made
   the operating point singular. The divider check uses rshunt = 1 GOhm.

6.2 Slow transient from a held program bit
   A kit buffer holding a program bit at 0 V took 30 iterations a time
   point. abstol = 100 pA brought it back to 2 or 3.

6.3 Divider check lost its kit file
   Given a relative --run-dir, the check wrote the kit file's path relative
   to the project, but ngspice runs in the run folder and could not find
   it. The run folder is now made absolute.

7. Closed loop
==============

7.1 No operating point for the ring
   A fixed vctrl and the ring gave no operating point in the loop bench
   either, so every loop and survey run starts with uic and initial
   conditions on vctrl, the filter's zero node and two ring nodes.

7.2 A divider cell loaded wrongly in the survey
   The survey's divider-cell load first had its mod_out tied to a source.
   Its ports are now wired as in the divider.

7.3 The whole loop is too slow to settle on transistors
   The full core (about 900 devices with the testbench buffers) costs about
   13 CPU-s per ns at 3 ps steps, so a settled run of over 200 ns would take
   close to an hour a corner. The loop bench uses the two-run form: the
   settling run with the oscillator and divider fitted at the corner, and
   ten reference cycles on the whole core started near lock.

7.4 Filter preset pulled vctrl off the lock point
   The reset value of preset_en holds the preset on until the pump turns
   on, and it moved vctrl 14 mV toward vdd/2, a 1% frequency error that the
   loop in TA mode took over 40 cycles to turn around. The bench now starts
   the filter below the lock point by the measured share, trims that start
   once from a short run of the same deck, and writes only two registers.

7.5 Pump sank current after pump-on
   In the settling run vctrl fell 15 mV in 20 ns while the detector asked
   for up, because every loop run starts from initial conditions and the
   bias takes about 170 ns to start from zero, so the pump ran without its
   reference. The bench now solves the bias and pump operating point first
   and starts those nodes there.

7.6 Time step collapse in the ring survey at ff
   An internal node of a kit decoder cell stopped a survey run at ff with a
   1e-24 s step, with trap or gear and with a 1 GOhm shunt on every node.
   The survey runs at 1 ps steps, and a closed-loop run whose step
   collapses is repeated once at a third of its step.

7.7 First compared edge after a shortened cycle
   With the reference moved back by more than a third of a period, the
   phase error of the first compared edge took a median period from two
   edges and found no divider edge. It is now taken against the nominal
   half period.

7.8 vctrl trimmed instead of C1
   The first trim put vctrl on the lock point at pump-on, but C1 was still
   15 mV lower, so vctrl settled there within a few R1 C2 and the loop began
   with a 1% frequency error. The start is now trimmed on the C1 node.

7.9 Transistor run judged across the preset release
   The ten-cycle run opened the preset at pump-on and judged the correction
   by the vctrl endpoints, so vctrl relaxing onto C1 over R1 C2 moved the
   phase by about 80 ps and hid the loop's own correction. The preset now
   opens five R1 C2 before pump-on with the pump off, the ring is timed in
   the last four cycles before pump-on, where vctrl sits within 0.2 mV of
   C1, and two runs with steps of +25 and -25 ps are judged on their
   difference.

7.10 PFD paired each divider edge with the reference edge before it
   The first two-step run moved the reference only at the first compared
   edge, a cycle shortened by 1.3 ns. The PFD still held the pairing of the
   open-loop cycles, where the divider came 1.85 ns after the reference, so
   in the run with the divider 38 ps early every divider edge reset the
   previous reference's up and the next reference set it again. The pump
   stayed up for 3.06 ns a cycle and vctrl rose 40 mV in nine cycles. The
   PFD is right to pair by history, so the bench now sets the relation well
   before pump-on: the transistor runs move the reference from edge 3 to a
   divider 100 ps late and one cycle before pump-on to the wanted step, and
   the settling run sets its start by the fitted ring's initial phase, so
   every edge before pump-on already holds the start's relation.

7.11 Larger steps in the settling run
   The settling deck has no node at the ring's rate, but maximum steps of
   5 to 20 ps stopped it with "timestep too small" within the first
   reference edge (singular thermal nodes of TA devices and internal nodes
   of the lock detector's kit flop). It keeps 3 ps steps. Buffers of logic
   outputs that nothing reads in that deck (band, N, trim and comparator
   controls) are left out, which cut its CPU time by 18%.

7.12 CPU time of parallel runs
   The settling and transistor runs now go on in parallel threads, and the
   children's rusage total counted each other's time. Every run's CPU time
   is taken from its own wait4.

7.13 Preset release kicks the settling run
   The settling run opens the preset at pump-on, so vctrl falls from the
   preset level onto C1 over R1 C2 while the loop runs. That kick runs the
   ring about 3% fast for two cycles, takes the error from +50 ps to
   -37 ps, and leaves a tail that still drifts 2.1 ps between the last two
   16-cycle blocks after 80 cycles, against the 1 ps settling rule. Opening
   the preset five R1 C2 before pump-on, as the transistor runs do, removes
   the kick, but that deck collapses its time step on the first compared
   edge (7.14). Since that was mended, the settling run opens the preset
   five R1 C2 before pump-on too.

7.14 Time step collapse at the reference's corners
   With the preset opened five R1 C2 before pump-on, the settling deck
   stopped at 51.59 ns, on the first compared edge, with "timestep too
   small" at xd.xref_clk.n_m0_g, a gate node inside the kit BUFx2 that feeds
   the logic's clock. Taking the kit cells as capacitance only (3.4) did not
   move it: the run stopped at the same time, now at xd.up, and its retry
   at 1 ps steps stopped at 9.9925 ns at the same node. With the old cells
   the 1 ps run passed 9.99 ns and stopped at its own end time. Each stop
   is at a breakpoint: 9.9925 and 51.5925 ns are corners of the reference's
   PWL source, 7.5 ps before a rising edge, and the end time is one too.
   The failing step is one eighth of ngspice's smallest step, 1e-11 of the
   largest, so the landing on the breakpoint had been cut to that smallest
   step and did not converge there. The reference is now a B-source, the
   tanh of the sine of a phase that is piecewise linear in time, with its
   knots where the source is flat; it has no breakpoint, and the settling
   run up to pump-on passed at 3 ps. The kit cells stay flattened to
   capacitance only, as extraction is taken elsewhere in the design.

7.15 The settling run's tail outlasted 80 cycles
   With the preset opened early, the tt settling run crossed zero error
   after 18 cycles, undershot to -6.9 ps and then drifted back by about
   0.06 ps a cycle, so its last two 16-cycle blocks still differed by
   1.10 ps after 80 cycles. A linear model of the loop with the measured
   pump current (20 uA, times the TA's 3.65) and gain (4.44 GHz/V) gives
   the same shape: the tail is the zero's R1 C1 of 220 ns, 69 cycles. Leakage
   was ruled out with two short decks at tt: the filter with its preset
   off draws picoamperes from vctrl, and the idle pump 4.3 nA. The settling
   run now lasts 112 compared cycles; at tt it settles (0.54 ps between the
   blocks) with spe 3.13 ps.

7.16 Time step collapse at ff
   At ff the closed-loop decks stopped at 3 ps steps with "timestep too
   small" 32 to 37 ps after a reference edge. Moving the d_cosim or
   adc_bridge delay only moved the 3 ps grid against the cause, which is in
   the analog part: the stop stays with no XSPICE element at all, and in a
   deck of only the reference drivers, refbuf and ta_enable. The matching
   loads sen and sload in ta_enable carry no load but their wire and switch
   in 2.6 ps at ff. A 3 ps step across such an edge drives Newton to
   several volts, because the compiled BSIM-CMG has no voltage limiting,
   and the solution turns to NaN; ngspice retries every shorter step from
   that NaN, so no cut succeeds. The closed-loop decks at ff take at most
   2 ps, and the whole ff bench runs to the end. chgtol of 3e-17 also cured
   it but cost 40 to 75% more CPU time than the 2 ps step. The stops of
   7.14 may have been the same divergence; the B-source reference stays.

7.17 The ff settling tail outlasted 112 cycles
   With the ff decks running to the end, the settling run undershot to
   -9.8 ps and came back along the zero's R1 C1 tail (141 ns at ff), and its
   last two blocks still differed by 1.15 ps after 112 cycles. The run now
   lasts 128 compared cycles at every corner, and with the repaired pump and
   bias the blocks differ by 0.24 to 0.31 ps at tt, ss and ff. The settling
   chain stays shorter than the transistor chain, so the bench's wall time
   does not grow.

7.18 One transistor run with two steps missed at ss
   A cheaper form of the loop bench was built and run once at tt, ss and
   ff in a clean-clone run of CI. It drew the ring's measured vctrl current
   (0.157 nA at tt, 0.397 nA at ss) in the settling deck, fitted the R1 C1
   tail of a 64-cycle settling run for spe_ps, and replaced the +25 and
   -25 ps pair by one transistor run: a 25 ps start in bypass for ten
   compared cycles, then a -20 ps step once the TA was on. Each step had to
   start within 40% of its size, fall to 0.7 of its first error, and the
   filter charge had to take the error's sign in most cycles. At tt every
   figure held (spe_ps 0.37 ps settled, bypass start 24.3 ps, TA step
   -15.1 ps, 5,286 CPU-s). At ss the bypass error fell only from 30.4 to
   22.2 ps in ten cycles (0.73 of its start), and the TA step's first error
   was -4.0 ps on a line still falling from the bypass start, so its end of
   -5.9 ps could not fall to 0.7 of it. locked was 0, which would have lost
   lock_corners. The pump reaches full charge only about two cycles after
   pump_en, and the ss loop is slower, so ten bypass cycles are too few
   there, and the TA step must be judged against the trajectory before it.
   The two-run form was restored, and the one-run form waits for those two
   changes and a run at every corner. Its model comparison gave 21.4% at
   tt and 46.7% at ss, because the model's pump has no start-up after
   pump_en, which sets the bypass share.

7.19 Step starts moved by the preset release
   The same work found why the step runs start away from their wanted
   +/-25 ps (+12, +8 and +24 ps at tt, ss and ff). The first reference move
   at edge 3 also moves the falling edge that releases the preset, by a
   quarter of the shift, while the ring still runs about 3.5% fast, so the
   divider moves by about 13 ps at tt. The C1 trim also timed the ring
   while vctrl was 0.27 mV above C1. Both starts share the offset, which
   cancels in their difference, so the two-run form was left as it is; the
   cure (moving the reference from edge 4 and adding the residual to the
   trim) belongs to the one-run form of 7.18.

7.20 Second steps land on a moving loop
   The one-run form of 7.18 was run again with twelve bypass cycles and
   sixteen after the TA step. With the TA step at cycle 13 the ss error
   still went on from -8.9 to -11.9 ps before the loop turned it, carried
   by the frequency that the bypass correction had left on vctrl. A fall
   counted from the step's first error would wait for a settled loop, so
   each step's fall is now counted from its largest error, which still
   fails a loop that corrects nothing, one held off by a vctrl sink and
   one whose charge takes the wrong sign (tests of the loop bench). With
   the pump as it was before 5.19 the bench locked at tt, ss and
   ff (bypass error 24.3 to 5.8 ps at tt, 30.4 to 17.1 ps at ss and 23.0 to
   1.4 ps at ff, TA step -19.3, -20.0 and -20.0 ps falling to -4.0, -4.3 and
   -3.3 ps from peaks of -19.2, -11.9 and -20.9 ps). Its model comparison
   gave 21.4% at tt, 38.2% at ss and 9.8% at ff, the bypass start's share
   set by the pump's slow start of 5.19.

7.21 The ss settling run collapsed on its own stop
   With the repaired pump of 5.19 the ss settling run stopped with
   "timestep too small" at xd.xlockdet.idle at 270 ns, exactly its stop
   time, with a failing step of 3.75e-24 s. The stop lay a quarter period
   after the last compared edge, on a knot of the reference's phase, so
   the run's last step was cut to a sliver ending on the knot and did not
   converge there. The same deck with its stop 0.1 ns later reached its
   end. Every run now stops 3/8 of a period after its last compared edge,
   off the knots and off the falling edge, and the whole bench at ss then
   locked with the repaired pump (agreement 3.32%, spe 1.68 ps, signoff
   sim loop at ss on the commit that moved the stop).

7.22 A resumed transient collapses the loop decks
   To run each chain once, the run was to pause before pump-on, take the
   C1 trim and the reference's moves through altered DC sources, and go
   on. A small deck of a B-source reference and a capacitor resumed and
   went to its stop. The settling deck did not: with ngspice-45 ("stop
   when", then "resume") its first step after the pause stopped with
   "timestep too small" and a singular matrix on a BSIM-CMG thermal node
   (n.xd.xta.xd1.n3#t), for pauses at 5.1, 10.1, 20.1, 30.1, 48.8 and
   51.2 ns, with or without an alter. A pause at 2.13 ns resumed, and so
   did decks of the reference and the co-simulated logic alone, and of
   the kit inverters with refbuf and ta_enable. Shunts given again before
   the resume, KLU off and the logic replaced by DC levels made no
   difference. A "stop when time" also sets a breakpoint, on which the
   deck collapsed before it paused; a stop on a clock node avoids that but
   not the collapse after it. The cause was not found, so the bench keeps
   its two runs a chain, and its compared cycles went from twelve and
   sixteen to ten and twelve, which the ss start of the repaired pump
   passes with its fall at 0.42 and 0.56 of the largest error.

7.23 2.5 ps steps at ff
   The kit inverters that drive the reference stop at 3 and 2.8 ps steps
   at ff on a short deck and pass 200 ns at 2.5 ps, but the whole ff
   settling run at 2.5 ps stopped with "timestep too small" at 51.67 ns
   with a singular matrix on n.xd.xcp.n32#t. None of trtol=1, gear,
   xmu=0.45, itl4=200 or tighter vntol and abstol passed the short deck at
   3 ps. The ff decks stay at 2 ps.

7.24 The preset start assumed a pull towards vdd/2
   With the tracking path in the core the ff lock point lies a few mV from
   vdd/2, and the loop bench stopped before its first closed-loop run: the
   one preset run that gave the share of the way to vdd/2 that C1 travels
   came out at -0.07, because near vdd/2 the preset's own offset outweighs
   its pull. The start is now solved from two preset runs 20 mV apart,
   which give C1 at pump-on as an affine map of the start, with no
   assumption about where the preset pulls.

7.25 A restart by .ic with uic starts the devices off their state
   The loop bench now runs the time before pump-on once a chain and starts
   its step runs from the state saved a few cycles before pump-on, with the
   logic reset again and its outputs held at the saved levels until its
   writes have landed. With uic the restarted ss deck's ring ran 182.6 ps
   for its first period against 160 ps, and the kit buffers' outputs
   jumped by 0.2 V, because .ic cannot reach the BSIM-CMG internal nodes
   (ngspice warns "IC on non-existent node" for every #di and #t node), so
   they started at zero. Started without uic, ngspice solves an operating
   point with every saved node held, which sets those internal nodes too,
   and on a short ss deck the restarted run followed the run from reset
   within 0.05 ps on every ring and divider edge over 11 ns. The settling
   deck's operating point with only the filter, bias, pump and tracking
   nodes held did not converge ("timestep too small" at the initial time
   point), so the settling run keeps uic, as it had from reset.

7.26 Held outputs handed over before the logic had its mode
   The first ss run of the restarted form started its bypass run at
   99.8 ps and its TA run at 75 ps, against 25 and 0 ps. The held logic
   outputs passed to the logic at a fixed 2.75 periods after the first
   edge, but the reference moves that pair the PFD had put edge 2 1 ns
   late, so the mode written there was launched 0.26 ns after the
   hand-over, and the reset band and preset reached the core for that
   time. vctrl rose 1.7 mV and the ring slowed. The hand-over is now
   0.3 ns after the falling edge that launches the mode, taken from the
   moved edges, and the next ss run started at 24.6 and -0.7 ps.

7.27 The transistor pump adds a fixed charge each cycle
   The agreement missed at ss with the model restarted from a common
   state for each step (signoff sim loop at ss: bypass share 15.7%, TA
   share 21.7%), and the two gaps have opposite signs: the transistors
   correct the bypass step faster than the model and the TA step slower.
   The filter charge of each compared cycle, fitted against the error as
   current times error plus offset, gives the cause. In bypass the
   transistors give 73.2 uA and 0.215 fC, the model 71.1 uA and 0.082 fC;
   in TA mode 68.3 uA and 0.193 fC against 69.3 uA and 0.048 fC. The
   transistor pump adds about 0.14 fC a cycle more than the model, with
   one leg as with four, so it is a charge at each pulse (switch charge
   sharing and injection) and not a current mismatch, which would scale
   with the legs. Through R1 that charge moves the divider by about
   0.26 ps a cycle (Kvco R1 times the charge, 4.43 GHz/V and 2.64 kOhm at
   ss), which adds up to the 3.9 and 4.3 ps gaps over 10 and 12 cycles,
   and its sign speeds a positive error's correction and slows a
   negative one's. A ring slope that differs would move both steps the
   same way, and the model's four-leg pump currents at the lock point
   (71.15 and 69.82 uA) lie within 0.3% of the transistors' (71.29 and
   70.02 uA). The model's pump, DC
   tables switched by up and dn, has no charge per pulse, so the mend is
   a per-pulse charge in the pump model fitted by the model bench from a
   pulsed pump run; until then the agreement stays pending. The pulsed
   run of 7.29 did not confirm this cause.

7.28 Model and logic benches timed out beside the restarted loop bench
   In the first clean-clone run with the restarted loop bench, each loop
   bench ran three ngspice runs at once, the load reached 21 on 8 cores,
   and the Verilator builds of the model and logic benches took several
   times their idle time. The model bench at tt and ss passed its 30-minute
   time-out and the logic bench its 20 minutes (it takes 134 s alone). Both
   time-outs were raised to 60 minutes. What the benches judge was not
   changed.

7.29 The PFD and pump add no positive charge per pulse
   A trial model bench ran the PFD and the pump on transistors with the
   reference and divider edges together, so that up and dn are both the
   reset pulse, vctrl held at the window centre and 0.1 V either side,
   with one leg and with four. The net charge into vctrl per cycle was
   taken over five settled cycles. Less the charge that the model's pump
   gives for the same cycle (up less dn over the model PFD's reset pulse
   and the idle current over the rest), it gave the per-pulse charge
   PUMP_PULSE_C, which the trial model's pump added while up and dn were
   both high. It drove the PFD from kit inverters instead of the TA and left
   the lock detector off up and dn, because its start under uic stopped
   the run. Its first form, with 2 ps breakpoints over 100 ps at each
   rising edge and steps of up to 200 ps elsewhere, stopped with
   "timestep too small" at ss 116 ps after a rising edge and at ff on a
   falling edge. The final deck also had breakpoints every 10 ps for 400 ps
   after each pulse and every 2 ps over each falling edge, and it ran at
   tt, ss and ff in about 90 CPU-s a corner (three runs at once, against
   61 CPU-s for the first form at tt). At tt its charges matched those of a
   run with 10 ps breakpoints over the whole cycle, and differed from the
   first form's by up to 0.007 fC.

   The fit in the loop bench's run at tt (signoff sim loop, schematic,
   first form of the deck) is given in fC per cycle below.

   ====== ======= =========== =========== ================
   legs   vctrl   transistors model pump  per-pulse charge
   ====== ======= =========== =========== ================
   one    0.25 V  +0.0179     +0.0223     -0.0045
   one    0.35 V  -0.0063     +0.0013     -0.0076
   one    0.45 V  -0.0346     -0.0246     -0.0100
   four   0.25 V  +0.0641     +0.0892     -0.0251
   four   0.35 V  -0.0512     +0.0052     -0.0564
   four   0.45 V  -0.1826     -0.0978     -0.0848
   ====== ======= =========== =========== ================

   At zero error on its own inputs the transistor pump gives slightly less
   charge than the model's, not the 0.10 fC more that the loop's offsets
   asked for. With the term the same run gave step_error_pct 24.2% (bypass
   share 21.7%, TA share 24.2%) against 23.8% (20.4% and 23.8%) in the
   loop bench's run at tt before the term. bypass_charge_offset_fc stayed
   at 0.148 and model_bypass_charge_offset_fc went from 0.044 to 0.000,
   which is the term's -0.042 fC at the lock point (0.304 V). The
   agreement stays pending. The model bench at tt with the term (signoff
   sim model, the model on the fit) gave bandwidths of 6.46 MHz in TA mode
   and 11.07 MHz in bypass, peaking of 1.01 and 0.94 dB and a lock time of
   3.43 us, all inside their rows, in 445 CPU-s on an idle machine, of
   which the pulsed run in its first form took 61.

   Standalone pulsed, pump and lock detector runs at ss (the model bench's
   fit functions on the schematic, the deck with the 10 ps tail but
   without the falling-edge breakpoints, whose charges lie within
   0.002 fC of the final deck's) give per-pulse charges of
   -0.014, -0.019 and -0.027 fC with one leg and -0.067, -0.096 and
   -0.138 fC with four, at 0.2325, 0.3325 and 0.4325 V. They too lie
   below the model's pump, against the 0.13 fC more that the ss offsets
   of 7.27 asked for.

   The 0.10 fC is therefore not made in the PFD and pump. An offset that
   is equal in both modes does not single out a charge per pulse, because
   one leg behind a TA gain of about 4 gives the charge per ps of input
   error that four legs give in bypass. A timing offset ahead of the TA of
   about 1.3 ps (0.104 fC at 82.3 uA) between the transistors and the
   model fits the 7.27 figures as well. The TA's offsets at zero input and
   in bypass, fitted on the TA bench with its own drivers and loads, and
   the typed buffer delays are the next place to look. The term and its
   pulsed deck were taken out of the model again, because they moved the
   agreement away from the transistors and added about 90 CPU-s a corner
   to the model bench and to the loop bench's own fit.

7.30 The model started from a lock that the transistor runs did not have
   The agreement's gap came mostly from the start of the comparison. Each
   transistor step run starts from the state saved before pump-on, with C1
   and vctrl moved by the C1 trim. In the clean-clone CI run's step runs
   vctrl still lay 1.6, 1.4 and 1.9 mV above C1 0.1 ns after the first
   reference edge (tt, ss, ff) and relaxed onto it along R1 C2, and the
   trim had left the settled ring 1.0, 0.7 and 0.8 MHz fast (about 0.015%
   of the lock frequency). Over the span before the first pump
   pulse the transistor ring ran 0.093, 0.073 and 0.079% fast. The model
   started at its own lock point with vctrl on C1, so from the first cycle
   the transistors' error drifted by 0.5 to 1 ps a cycle towards negative
   against the model's. That sped the correction of the +25 ps bypass
   step and slowed that of the -20 ps TA step, the opposite signs of 7.27.

   The model now takes the run's state: vctrl's height above C1 at the
   same lead before the first compared edge, and C1 where its own ring
   averages the transistor ring's frequency over the span before the
   first pulse. The bench prints that span's ring offset and the height.
   The model step runs on the CI run's transistor runs, from the state
   so taken, gave bypass and TA shares of 3.5 and 8.6% at tt, 5.2 and
   4.2% at ss, and 2.9 and 8.8% at ff, against 20.4 and 23.8, 28.5 and
   30.8, and 15.3 and 12.6% before.

7.31 The divider's slower edge read as a late one at the TA
   What the start state left of the gap was a charge offset: fitted
   against the error, the transistors' filter charge per cycle carried
   about 0.10 fC more than the model's in both modes (7.27). The step
   runs at tt, run again with the TA's outputs and the PFD's up and dn
   saved, showed its source. In bypass the TA's div chain took 71.35 ps
   and its ref chain 70.1 to 70.2 ps, and in TA mode its output fitted
   3.665 times the input plus 1.17 ps, so the TA saw the divider about
   1.2 ps later than the vdd/2 crossings of div and ref_buf gave, which
   is 0.10 fC at the four-leg 82 uA. ref_buf came from the refbuf leaf
   with a 6.6 ps edge (10 to 90%), div from the divider's kit INVx2 with
   11.0 ps, while the TA bench, and the model fitted from it, drive both
   inputs from refbuf. A scratch deck of refbuf and the whole divider
   into the TA, each with the core's loads, gave input-referred offsets of
   +1.10, +1.74 and +0.66 ps at tt, ss and ff in TA mode (+1.05, +1.71
   and +0.61 ps in bypass), a static phase error of the product that the
   TA does not divide.

   The divider's output driver now copies refbuf's two inverters (2 and
   6 lvt fins), driven from the latch's other output to keep the
   polarity, so div rises in 5.7, 8.3 and 4.3 ps against ref_buf's 5.4,
   7.7 and 4.2 ps, and the offset falls to 0.04, 0.08 and 0.01 ps in TA
   mode and 0.04, 0.07 and 0.01 ps in bypass. The divider check still
   counts 16 and 22 at the top of band 0 at ff (12.27 GHz), and its delay
   grows by 10 to 18 ps, which the model's divider fit takes.

   With both repairs the clean-clone CI run gave agreements of 13.4, 3.8
   and 11.7% at tt, ss and ff (bypass shares 2.6, 0.6 and 0.7%), and the
   bypass charge offsets of 0.055, 0.105 and 0.065 fC lie within 0.04 fC
   of the model's. Most of the TA share that was left at tt and ff came
   from the model's TA table, not from the loop: sampled at 2, 10, 50 and
   200 ps and interpolated, it gave 68.95 ps at -20 ps at tt and 64.15 ps
   at ff against the ta bench's 75.40 and 75.30 ps, so the model pumped
   too little charge after the -20 ps step (8.9). With the TA sampled at
   every 5 to 10 ps out to 60 ps, the loop bench at tt gave an agreement
   of 9.23%, a bypass share of 2.61% and a TA share of 9.23%, and the
   model's TA-mode charge slope rose from 65.9 to 79.75 uA against the
   transistors' 74.91 uA. The part that is still left is described in
   7.32.

7.32 The transistors still correct the TA step faster, with less charge
   In the loop bench's run at tt with the new TA table (signoff sim loop,
   schematic) the model pumps about 6% more charge than the transistors
   for the same error after the -20 ps TA step (79.75 against 74.91 uA,
   offsets +0.054 and -0.019 fC), yet the transistors' error falls faster:
   by 11.05 ps over compared cycles 4 to 12, against the model's 9.32 ps.
   The TA share of 9.23% is therefore not in the pump charge. In bypass
   the charge slopes (82.32 and 82.78 uA) and the error sequences agree
   within 0.8 ps. Two differences were measured from the saved step
   waveforms. The transistor ring's frequency against the cycle mean of
   vctrl over the TA run's compared cycles gives about 5.5 GHz/V, and the
   model's table 5.21 GHz/V at its start C1 of 0.304 V, which explains
   about 5% of the response. The transistors' error also steps by
   alternately about 0.4 ps more and less each cycle after the TA step,
   which the bypass run and the model do not show. The rest of the cause
   is not found. The TA outputs and the pump's up and dn were not saved in
   this run, and ss and ff were not run again.

7.33 The settling run's tail fit printed an extrapolation
   spe_ps was the settled value of a + b exp(-k / tau) fitted over cycles
   32 to 63 of a 64-cycle settling run, with tau fixed at R1 C1. At ss the
   errors lay flat at -2.66 ps from cycle 44 on, yet the fit printed
   0.27 ps, and half or twice tau moved it to -1.51 or +2.22 ps. The last
   cycles carry a ripple of 0.1 to 0.2 ps, against which the fit's
   residual hardly changes with tau, so the printed value came from the
   fixed tau and not from the run. At ff the last two 16-cycle means were
   still 1.53 ps apart while settled was 1.

   A linear model of the loop with C2 and the measured one-leg pump
   current, TA gain and Kvco puts the slow pole at 60, 89 and 37 cycles at
   tt, ss and ff (0.88, 0.90 and 0.83 R1 C1). It leaves the last two
   block means 0.98, 0.92 and 1.44 ps apart after 64 cycles and 0.33,
   0.31 and 0.26 ps after 128. The settling run now lasts 128 compared
   cycles at every corner, and spe_ps is the last 16-cycle mean once it
   agrees with the mean before within 1 ps. Where it does not, the tail
   is fitted with its time constant between 0.5 and 1.0 R1 C1, the larger
   magnitude of the fitted value and the last mean is printed, and
   settled is 0, which fails locked.

   The settling chain, run alone through the bench's own functions, gave
   the last two block means in the table below, in ps. It took 914, 916
   and 1,298 CPU-s at tt, ss and ff, against 675 for the 64-cycle chain
   at ff on the same machine. At ss the errors stay near -2.66 ps up to
   cycle 70 and then rise by about 0.015 ps a cycle, so the flat stretch
   that the fit had extrapolated was not yet the settled value.

   ======  ====================  =====================
   Corner  After 64 cycles       After 128 cycles
   ======  ====================  =====================
   tt      -2.98, -2.22          -1.01, -0.82
   ss      -3.02, -2.66          -2.14, -1.97
   ff      -4.01, -2.48          -0.60, -0.40
   ======  ====================  =====================

7.34 The ff loop bench outlasted CI
   In a clean-clone CI run on 1cc7857 the ff settling run passed its
   80-minute deck limit, so spe_loop, lock_corners and agreement had no
   ff figure, and the whole run took 118 minutes against CI's 120. In
   another clean-clone run of that commit on 8 cores, the ff settling deck
   took 68 minutes for 2,317 CPU-s, with every bench sharing the machine
   about 20 deep. The pump and bias draw their long devices as rows of 4
   to 16 unit transistors, 283 and 137 instances, so that a seeded bench
   gives each unit its own offset, and each instance costs every time
   step alike. The loop bench's decks are unseeded, so each row of
   identical units now runs as one instance with m set to its count
   (tools/units.py), which leaves the pump 85 instances and the bias 21.
   Without ngspice's node shunt the merge is exact (a 16-unit row's
   operating current within 1e-7), and with it the row draws about 5 nA
   less. The ff loop bench then took 3,988 CPU-s against 5,536 and the
   settling chain 1,499 against 2,317, with spe 0.06 against 0.14 ps and
   step_error_pct 6.7 against 8.4%. The model bench's pump and pump
   start-up decks take the same merge. The duty bench's decision decks ran
   every transient twice, from the control section and as the batch .tran,
   and now run it once.

   In the first clean-clone run with the merge, on c216ab5, the ss bias
   start-up run of the loop bench stopped with "timestep too small" at
   222 ns, under the solver's own step, so the ss loop bench gave no
   figure. Capped at 0.1 ns it passed that deck, but the next run, whose
   lock voltage differed by 2.5 uV, stopped at 322 ns, and caps down to
   0.05 ns stopped between 240 and 350 ns; every stop names the pump
   enable's source. The same deck passes with either the pump or the bias
   left unmerged, so the two start-up runs (bias_survey and bias_point)
   keep every unit and the runs after them start from the nets that both
   netlists share. The merged pump then gives 16.62 and 66.45 uA up at ss
   against 16.64 and 66.55 unmerged. The loop bench's ring surveys,
   preset runs and bias start-up runs also ran their transient twice,
   because their measures sat in the netlist beside a run in the control
   section; they are now taken in the control section after its one run.

8. Model
========

8.1 Lock detector model overwrote the reference's rise
   The first model recorded the later of up and dn in one process, which
   took the rise that had just happened for up's every time. The window
   then read a stale difference, the loop fell out of lock during the
   first bandwidth sweep at 3 MHz, and the sequence failed to coarse lock.
   Each rise is now recorded in its own process, and the window is judged
   SAMPLE_NS after both are high.

8.2 A reserved word as a function name
   A pump function named table made Verilator fail to parse, because table
   is a reserved word of Verilog. It is named lookup.

8.3 TA bypass fit with one offset
   A bypass run of the TA bench's decks with one offset lost its refbuf
   edge measure, and with offsets 0 and 2 ps it stopped with "timestep too
   small" at its stop time. The fit takes the ta bench's own three bypass
   offsets.

8.4 No band pair around 5.0 GHz at ff
   At ff 5.0 GHz lies below band 7's mid-window frequency, so the search
   for two bands around the target failed for N = 16. The bench takes the
   band pair nearest the target at mid-window, once the target is checked
   to lie inside the tuning range.

8.5 A saved fit refused by signoff
   make model reused the fit without reading the netlist, and signoff
   refuses a command bench that never reads $SIGNOFF_NETLIST. A saved fit is
   now taken only when the corner, header and netlist match it by digest,
   which reads the netlist.

8.6 The judged bandwidth followed the ring table's points
   With the tracking path in the core the model bench gave 10.40 MHz at
   tt in TA mode, against 5.28 MHz before. The tracking path is not the
   cause: a fit with its ratios held at 1 gives 10.41 MHz at the N = 16
   lock point. The ring without its floor device puts N fref at 0.318 to
   0.334 V, in the steep middle of each band (4.5 to 5.8 GHz/V against
   3.2 to 4.8 before), and the earlier worst point was a table artifact:
   the low service point at 0.25 V lies exactly on a 50 mV survey point of
   the model's ring, where the slope jumps from 2.6 to 4.2 GHz/V, and
   vctrl sat on it. The judged points are now 10.40, 5.49 and 10.95 MHz
   at tt, ss and ff, inside 4 to 14 MHz, so the filter was left as it is.
   The knots stay open (model_ring_knots).

8.7 Bandwidth at the service points read across a survey point
   The model's ring was linear between survey points 50 mV apart, and at
   0.7 V the service points 0.1 V either side of the window centre fall on
   them, so the loop saw the chord below or the chord above depending on
   where vctrl rested. The tracking path ran during the sweeps and moved
   vctrl by about 2 mV, and at tt and N = 22 the low point read 8.06 MHz
   on one side and 4.62 MHz on the other (snepll design review, CM-3). The
   fit now tabulates each band about every millivolt from a monotone cubic
   through its survey points, the sweeps hold track_hold, and the bench
   fails a sweep whose C1 voltage moves by more than 1 mV or whose
   bandwidth lies more than 10% from the classical loop on the table's
   slope at its lock point. The cubic first took the end chords as its end
   slopes, which bent it too sharply near 0.25 V at tt (8% under the
   transistor ring's chord from 0.23 to 0.25 V). With end slopes from the
   parabola through the last three points, the table's 20 mV chords
   around every outer service point lie within 1.1% of the transistor
   ring's (model bench runs at tt and ss, band 1 at tt, bands 0 and 2 at
   ss). The ring itself bends at the low point at tt (3.31 GHz/V from 0.23
   to 0.25 V, 4.10 GHz/V from 0.25 to 0.27 V), so the judged tt figure
   moves from 6.24 MHz to 6.42 and 6.10 MHz with the outer points at 0.098
   and 0.102 V.

8.8 Model bench over its CPU budget
   The model runs were built with Verilator's default -Os and waited 1 us
   at every modulation frequency. They are built with -O2, which takes a
   third off every run for the same figures, and wait 500 ns or one
   modulation period. Against 1 us the shorter wait moved the bandwidth
   by 0.24% and the peaking by less than 0.004 dB, and no single gain by
   more than 0.8% (tt, the N = 22 low point in TA mode and the N = 16 lock
   point in bypass). Run side by side at tt on a loaded machine, the bench
   took 1,042 CPU-s before and 936 after, of which the fits took 704 and
   668.

8.9 The TA table was too coarse and stepped at its knee
   The model's TA table held the TA at 2, 10, 50 and 200 ps each way and
   interpolated linearly, so at -20 ps it gave 68.95 ps at tt and 64.15 ps
   at ff where the ta bench gives 75.40 and 75.30 ps (snepll design
   review, RR-3). The fast delay came from the gain, as spread / (gain - 1),
   which lies inside the measured knee, so at ff the model stepped by
   32 ps at 28.6 ps of input. The fit's transient now steps through 2, 5,
   10, 15, 20, 25, 30, 40, 50, 60, 100 and 200 ps each way. The knee is
   the first sampled offset from which every chord out to 200 ps has a
   slope within 5% of one, and the fast delay and the spread are taken
   there, so the model's line past the knee starts on the measured curve.
   A first rule, the first offset within 1% of the spread at 200 ps, put
   the knee at ss on 100 ps, because the curve's excess over dt still grows
   by 1.8 ps from 60 to 200 ps there, and the slow chain came out at
   262.1 ps against a latency of 244.3 ps. The knees are 50, 60 and 40 ps
   at tt, ss and ff, with slow delays of 165.9, 221.2 and 129.4 ps. The TA
   deck gives the same output at an offset in either sequence, so the
   model's table equals the ta bench's curve at every offset that both
   sample, and the largest step of the model's curve over 0.5 ps of input
   is 2.03 ps at tt and 2.07 ps at ff.

8.10 Swept phase read across a reference period
   The first phase reading of the bandwidth sweeps projected the
   reference's edges from the divider's first edge of the span, as the
   divider's own. The next reference edge lies up to a period after that
   edge, so a constant of up to 3.2 ns entered the projection beside the
   5 ps modulation and the phases came out spread over the whole circle.
   Each deviation is now taken from its own first edge on the common
   basis. On the typed fit the swept transfer then lay within 0.14 dB and
   4.0 degrees of the classical loop from 0.5 to 25 MHz.

8.11 The transfer check stopped a faulted model bench
   The model bench first stopped when a swept point lay more than 0.5 dB
   or 10 degrees from the classical loop. In the clean-clone CI run the
   planted fault cp_leg1_wide (first pump leg three times as wide) drove
   the TA-mode bandwidth to 20 and 24 MHz at tt and ff, but at ss the
   n16_high sweep lay 0.80 dB from the classical loop, the bench stopped,
   and signoff counted the fault as not caught because one corner gave no
   value. A continuous loop model drifts from the sampled loop as the
   bandwidth nears a tenth of the reference, so such a loop fails the check
   as well as the bandwidth row. The gaps are now printed figures, judged
   by the rows transfer_gain and transfer_phase, so the bench still prints
   bandwidth and peaking.

9. Schematics
=============

9.1 Supply symbols made global nets
   Drawing the supplies with xschem's vdd and gnd symbols put .GLOBAL vdd
   and .GLOBAL vss into the cell netlists. The supplies are drawn with pin
   labels, which keep them as ports of the cell.

10. Tracking path
=================

10.1 The stages drift, not the bias
   At a fixed band (3) and vctrl at the window centre the ring falls from
   6.541 to 5.380 GHz at ss (-17.7%) and from 7.523 to 6.242 GHz at ff
   (-17.0%) between -40 C and 125 C, while the replica current moves only 6
   to 8%, about 1% of frequency. With the replica replaced by a fixed sink
   the ring still falls 15 to 17%, and the unstarved leg alone falls 22%.
   More replica current cannot recover it: at ss and 125 C even 1 mA gives
   only 7.14 GHz. A band chosen cold needs about +26% hot, which a
   symmetric path of 8% each way cannot give.

10.2 Ring variants with a tracking device
   A tracking device in parallel with the control device was tried in five
   variants of the ring, with band_hold margins (window, and vctrl within
   60 mV of the centre) from short ring runs at ss and ff:

   =========================================  ===============  ===============
   Variant                                    ss margin (%)    ff margin (%)
   =========================================  ===============  ===============
   slvt, 24 fins, floor kept                  -2.50 / -3.43    -8.16 / -9.28
   lvt, 40 fins                               4.97 / 4.36      -1.90 / -2.56
   rvt, 80 fins, control 14 fins              6.76 / 1.91      7.64 / 6.73
   rvt, 96 fins, control 10 fins, floor       2.79 / -0.90     13.42 / 9.21
   rvt, 96 fins, control 10 fins, no floor    8.30 / 4.12      13.65 / 8.96
   =========================================  ===============  ===============

   The last variant holds the band at tt (14.89 / 8.58%), ss and ff, and
   keeps the tuning rows (fmin 3.368, 2.783 and 4.077 GHz, fmax 8.802,
   7.000 and 10.783 GHz, overlap 10.33, 6.63 and 11.34% at tt, ss and ff),
   because an rvt device near threshold at the preset carries a current
   that rises with temperature. Its range is lopsided rather than 8% each
   way, and ss fmax keeps only 1.8% for extraction. The variant is not in
   the core yet, because the loop, model and tuning benches would all need
   a new run at every corner with it, and the tracking leaf still needs a
   64 nA leg from the bias and track_hold through the co-simulation.

10.3 Tracking leaf leaked into its output at 125 C
   With lvt devices and a preset switch to a divider node that floated
   when off, the leaf leaked several nA into vtrack at 125 C, its offset
   reached 107 mV and vtrack could not be driven up. The leaf uses rvt
   devices, and the divider's middle is shared with the window-centre
   reference.

10.4 Tracking check did not converge at ss -40 C
   The DC sweep found a singular matrix at the bias and tail nodes, whose
   currents are a few nA. The check sets .nodeset on the inner nodes and
   raises the iteration limits.

10.5 Seeded copies of the leaf in one deck did not converge
   Twenty seeded copies of the leaf in one DC deck never found their first
   operating point at -40 C and spent over ten minutes in gmin and source
   stepping. track_check runs one deck a seed and temperature, about 0.4
   CPU-s each on the leaf as drawn.

10.6 A global node shunt polluted the leaf's current
   ngspice's rshunt let every seeded deck converge at 10 GOhm, but it also
   loads each device's internal nodes, about 3 nS on the output node of a
   leaf with 8-instance mirrors, so it added up to 1.7 nA at vtrack 0.6 V.
   It is not used.

10.7 Mirror diodes of the leaf in triode at 125 C
   A trial leaf with every matching device as eight rvt instances and a
   tail of about 10 nA rested +30 mV (ss) and +49 mV (ff) from the centre
   at 125 C with vtrack at its preset and no mismatch, in scratch runs that
   needed a 100 GOhm node shunt to converge. At ff and 125 C an rvt PMOS fin
   carries 0.59 nA at Vgs = 0, so the 1-fin load diodes sat 18 mV below vdd
   with Vds = Vgs, far from saturation, and the sink path's extra diode set
   the offset. The diodes need a current
   density well above the off current (higher-threshold sram devices or
   stacks), which the trials below could not yet simulate.

10.8 Stacked preset switch and stacked mirrors stopped the DC sweeps
   Two preset transmission gates in series with separate middle nodes gave
   no operating point at ff and -40 C. A shared middle node with a nodeset
   at the centre converges at the operating point, but trial leaves with
   stacked tails or stacked sram mirrors still stopped their DC sweeps with
   "trouble with node ibias" at ff and -40 C, with gmin, abstol, iteration
   limits, KLU and a resistor on ibias tried. The resize of the leaf is open
   until these sweeps run.

10.9 The leaf as drawn misses its rest point and reach under mismatch
   track_check's seed loop on the leaf as drawn (2 nA tail, single devices)
   gives worst rest points of -73 to +75 mV at -40 C at tt, ss and ff, and
   at 125 C four to eight of the 20 seeds rest beyond 150 mV. The largest
   output current over the seeds is 22.0 to 25.6 nA against 2.5 nA nominal.
   At -40 C the worst seed with vctrl 60 mV above the centre cannot raise
   vtrack above 0.1 V, so band_hold, which now takes vtrack's reach from
   the seeded leaf, stops with no held band at every corner. The row
   track_rest stays unmet until the leaf is resized (10.7, 10.8).

10.10 Trial leaves for the third resize
   The trials of 10.11 to 10.14 share one form, drawn as scratch netlists
   and measured with track_check's own decks and seed loop (transistors,
   no schematic yet). A PMOS lvt input pair of 16 one-fin legs a side runs
   on a 64 nA tail, mirrored 1:1 from ibias through an NMOS rvt and a PMOS
   sram mirror of eight legs each. The loads are NMOS sram diodes of one-fin
   legs at 1 to 2 nA a fin, so each diode sits near 0.15 V at ff and 125 C,
   well above its 0.026 nA off current. The output divides the load
   current by about 30 in long-channel NMOS sram legs, and the sourcing
   half turns through a 1:1 PMOS sram mirror. The hold switch is one sram
   fin of each type, and the preset switch 16 sram fins of each type.

   With the preset switch in sram the held leak is 0.05 nA at tt and 0.18
   nA at ss, but the preset takes 1.71 us at tt and 2.05 us at ss against
   0.76 us with rvt fins, because an sram fin at mid-rail carries about a
   fifth of an rvt fin's current. At ff and 125 C with vtrack at its high
   end a 16-fin switch still leaks 0.61 nA in rvt and 0.27 nA in sram,
   mostly channel current at 0.1 V of reverse gate bias. A second rvt
   switch in series cuts the leak by a quarter to a half and doubles the
   resistance, and a longer channel trades the two in the same way, so
   stacking does not improve the product.

10.11 Stacked output mirrors had no operating point at -40 C
   Output legs as series stacks of eight one-fin sram devices gave the
   intended division, but the first point of the seeded sweep (vctrl 0.2 V,
   vtrack 0.1 V) had no operating point at -40 C at tt, and every node went
   to NaN through gmin and source stepping. Stacks of four sram devices
   failed in the same way on the PMOS side, and eight-deep rvt NMOS stacks
   failed for some seeds. The kit's PMOS models carry under 0.1 pA at
   Vgs = 0 and -40 C, so the inner nodes of a stack that turns off are
   probably left with no conductance. Long-channel legs divide as well (an
   800 nm sram leg carries 1/16 to 1/17 of a 40 nm fin at the same gate
   voltage at every corner) and add no node, so the later trials use them.

10.12 Inverter outputs without a nodeset stopped the DC sweeps
   The "trouble with node ibias" of 10.8 came back with every trial at -40
   C. The log first reports a singular matrix at preset_b and the supply's
   branch, so the control inverters' outputs (run and preset_b) are the
   likely start of the failure. A nodeset of 0.7 V on run and preset_b made
   every seeded deck of the trials with 32 load legs converge at tt, ss and
   ff, at about 1.1 CPU-s a deck at -40 C, where a failing deck spent 25
   CPU-s in gmin and source stepping. The check's own deck at tt still
   needed a nodeset on the PMOS bias node alone, and failed with nodesets
   on the tail and diode nodes as well, so the aid is fragile. With 48 load
   legs the seeded decks failed again at -40 C at every corner tried.

10.13 Mismatch of the output legs sets the rest point
   The trials below differ in the legs of the loads, the output legs and
   the PMOS mirror. Each figure is the worst seed of the 20 over the three
   vtrack levels, in mV, from the scratch runs. A dash marks a run not
   made, and "failed" a seeded sweep that stopped without an operating
   point.

   ================================  =========  =========  =========  =========  =========  =========  ==========
   Loads / outputs / PMOS mirror     tt -40 C   tt 125 C   ss -40 C   ss 125 C   ff -40 C   ff 125 C   iout (nA)
   ================================  =========  =========  =========  =========  =========  =========  ==========
   16 / 8 at 800 nm / 8 at 800 nm    28.47      37.80      --         --         --         --         7.58
   32 / 16 at 800 nm / 8 at 800 nm   20.72      29.06      20.18      28.34      21.96      32.34      5.74
   32 / 16 at 1 um / 8 at 800 nm     21.06      30.55      20.32      29.60      22.91      33.56      4.59
   48 / 24 at 1 um / 12 at 1.2 um    failed     37.02      failed     36.15      --         --         4.13
   48 / 16 at 700 nm / 8 at 800 nm   --         --         --         --         failed     34.55      4.09
   32 / 16 at 1.2 um / 8 at 800 nm   failed     30.14      --         --         23.89      32.93      3.83
   ================================  =========  =========  =========  =========  =========  =========  ==========

   The last column is the largest output current over the seeds at any
   corner, against about 3.7 nA that keeps the main loop's share under 20
   nA with 80 pF. Nominal output currents are 1.7 to 2.7 nA and nominal
   offsets within 3 mV. Taking one device group's offsets at a time for
   the worst seed at ff and 125 C (third row, seed 3, vtrack at its preset)
   gives 8 mV from the output legs of the sourcing half, 4.5 mV from the
   PMOS mirror's diode, 3.6 mV from the sinking half's diode and 7.5 mV
   from the preset divider's two lvt enable devices. Their leakage differs
   by 28 nA at ff and 125 C even without mismatch, and the difference flows
   into the 250 kOhm of the window-centre divider, so their offsets move
   vref itself. The input pair adds under 2 mV. The same
   seed's largest current comes from the sourcing half's output legs, whose
   16 draws shift its division by 25%.

   The last row also has the divider's enable devices in rvt and a 100 pF
   integrating capacitor (0.05 mm2), which raises the current limit to
   about 4.6 nA. The longer output legs lower the output current and so
   its gain, which takes back most of what the quieter divider gives: the
   same seed still rests 32.93 mV from the centre at ff and 125 C.

10.14 More output legs leak into vtrack at 125 C
   With 24 output legs the worst rest point with vtrack at its high end
   grew from 30.6 to 37.0 mV at tt and 125 C, while the preset level
   improved. Every output leg adds a drain junction and its GIDL to
   vtrack, about 0.006 nA a fin at ff and 125 C, against an output current
   of 1 to 2 nA. Matching wants more output legs and the leak fewer, and
   no trial of this form met 30 mV at ff and 125 C and 3.7 nA at once. Left open for
   the next attempt: the preset divider's enable devices in a low-leakage
   flavour (or a stiffer window-centre divider), an output current of 3 to
   4 nA with the integrating capacitor grown to about 120 pF (0.06 mm2) and
   a faster preset switch to match, and nodesets that converge at every
   corner without hand tuning. The leaf stays as drawn (10.9).

10.15 Seeded rest sweeps from 0.07 V found the preset switch on
   track_check's seeded rest sweeps were run 0.3 V either side of the
   centre, past the control window, to find rest points outside it. In the
   clean-clone CI run at ff and -40 C, seed 16 then drew a constant 127 uA
   into vtrack over the whole sweep, which is vtrack's 0.27 V to vref
   through the preset's 2 kOhm: the first operating point, with vctrl
   0.0675 V, put the preset inverter's output low (10.12). The sweeps
   span the window again, where every seed at every corner gives 22 to 26
   nA, and a seed with no rest point inside the window prints the window's
   edge, 150 mV.
