.. ------------------------------------------------------------------------------
.. registers.rst    control logic registers and start-up sequence
.. ------------------------------------------------------------------------------

=========================
snepll control registers
=========================

1. Register port
================

The control logic (snepll_ctrl) runs on the buffered reference ref_clk at
312.5 MHz and is reset asynchronously by rst_n, active low. A write is taken
on the rising edge of ref_clk while reg_write is high, and reg_rdata shows the
register selected by reg_addr without a clock. Every control to the analog
core (band, div_n, ta_en, cp_hi, preset_en, pump_en, trim, cmp_clk, cmp_swap)
changes on the falling edge of ref_clk, half a cycle away from the edges that
the TA and PFD compare. enable is synchronised to ref_clk.

While rst_n is low every output holds its reset value, taken from rst_n
alone, so the outputs are known before any flop has seen a clock edge and
reg_rdata reads 0. The outputs to the core and the tracking path are listed
in the next table.

+------------+-------+------------------------------------------------------------+
| Output     | Reset | Description                                                |
+============+=======+============================================================+
| band       | 3     | ring band, 0 is the fastest                                |
+------------+-------+------------------------------------------------------------+
| div_n      | 4     | N - 16                                                     |
+------------+-------+------------------------------------------------------------+
| ta_en      | 0     | TA enabled (gain 4)                                        |
+------------+-------+------------------------------------------------------------+
| cp_hi      | 1     | all four pump legs                                         |
+------------+-------+------------------------------------------------------------+
| preset_en  | 1     | filter preset to the middle of the window                  |
+------------+-------+------------------------------------------------------------+
| pump_en    | 0     | charge pump enabled                                        |
+------------+-------+------------------------------------------------------------+
| trim       | 16    | duty trim code                                             |
+------------+-------+------------------------------------------------------------+
| cmp_clk    | 0     | duty comparator clock                                      |
+------------+-------+------------------------------------------------------------+
| cmp_swap   | 0     | duty comparator inputs swapped                             |
+------------+-------+------------------------------------------------------------+
| lock       | 0     | lock, asserted only once the duty trim has finished; also  |
|            |       | asserted with the fallback flag and through a TA retry     |
+------------+-------+------------------------------------------------------------+
| track_hold | 1     | freezes the tracking path; high whenever lock is low,      |
|            |       | which includes a watchdog stop                             |
+------------+-------+------------------------------------------------------------+

2. Register map
===============

The registers are listed in the next table. Bits not listed read 0 and
ignore writes, and so do addresses 0x7 to 0xF.

+---------+-----------+------+-------------+-------+--------+------------------------------------------+
| Address | Name      | Bits | Field       | Reset | Access | Description                              |
+=========+===========+======+=============+=======+========+==========================================+
| 0x0     | CTRL      | 7    | manual      | 0     | RW     | 1 drives the core from this register     |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 3    | ta_en       | 0     | RW     | manual: 1 enables the TA (gain 4)        |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 2    | cp_hi       | 1     | RW     | manual: 1 enables all four pump legs     |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 1    | preset_en   | 1     | RW     | manual: 1 presets the filter voltage     |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 0    | pump_en     | 0     | RW     | manual: 1 enables the charge pump        |
+---------+-----------+------+-------------+-------+--------+------------------------------------------+
| 0x1     | DIV       | 4:0  | n           | 20    | RW     | divide ratio N, 16 to 22 (div_n = N-16)  |
+---------+-----------+------+-------------+-------+--------+------------------------------------------+
| 0x2     | BAND      | 2:0  | band        | 3     | RW     | manual band, 0 is the fastest; reads the |
|         |           |      |             |       |        | band in use                              |
+---------+-----------+------+-------------+-------+--------+------------------------------------------+
| 0x3     | TRIM      | 4:0  | trim        | 16    | RW     | manual duty trim code; reads the code in |
|         |           |      |             |       |        | use                                      |
+---------+-----------+------+-------------+-------+--------+------------------------------------------+
| 0x4     | STATUS    | 7    | div_stall   | 0     | RO     | the divider stalled and the search was   |
|         |           |      |             |       |        | restarted; cleared by enable and by a    |
|         |           |      |             |       |        | change of N                              |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 6    | ref_lost    | 0     | W1C    | the watchdog has stopped the loop since  |
|         |           |      |             |       |        | this bit was last cleared                |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 5    | trim_done   | 0     | RO     | the duty trim has finished               |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 4    | fallback    | 0     | RO     | locked with the TA left in bypass        |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 3    | coarse_fail | 0     | RO     | no coarse lock within 512 cycles         |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 2    | band_fail   | 0     | RO     | the nearer band misses by more than      |
|         |           |      |             |       |        | THRESHOLD                                |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 1    | n_error     | 0     | W1C    | a write to DIV was refused               |
|         |           +------+-------------+-------+--------+------------------------------------------+
|         |           | 0    | lock        | 0     | RO     | copy of the lock output                  |
+---------+-----------+------+-------------+-------+--------+------------------------------------------+
| 0x5     | THRESHOLD | 7:0  | threshold   | 9     | RW     | band_fail limit in counts of 128 (7%)    |
+---------+-----------+------+-------------+-------+--------+------------------------------------------+
| 0x6     | STATE     | 3:0  | state       | 0     | RO     | sequencer state, see section 3           |
+---------+-----------+------+-------------+-------+--------+------------------------------------------+

The reset state leaves the loop open and safe: pump off, filter preset on,
TA in bypass, pump in its high mode, N = 20 and band 3.

3. Start-up sequence
====================

With CTRL.manual clear, a high level on enable starts the sequence below, and
a low level returns the core to its reset state. Each step is given in
reference cycles of 3.2 ns.

+-------+-----------+------------------------------------------------------------+---------------+
| State | Name      | Action                                                     | Cycles        |
+=======+===========+============================================================+===============+
| 1     | bias      | bias start-up, loop open, filter preset                    | 64            |
+-------+-----------+------------------------------------------------------------+---------------+
| 2     | preset    | filter preset, div_n takes the value of DIV                | 64            |
+-------+-----------+------------------------------------------------------------+---------------+
| 3     | search    | binary band search, three steps of 16 settling, 32 counted | 3 x 56        |
|       |           | and 8 to read the count                                    |               |
+-------+-----------+------------------------------------------------------------+---------------+
| 4     | neighbour | the result and the next slower band counted over 128       | 2 x 152       |
|       |           | cycles each, the nearer kept                               |               |
+-------+-----------+------------------------------------------------------------+---------------+
| 5     | release   | preset off with the pump still off                         | 16            |
+-------+-----------+------------------------------------------------------------+---------------+
| 6     | coarse    | loop closed in bypass with four pump legs, duty trim       | to 32 in      |
|       |           | started                                                    | window        |
+-------+-----------+------------------------------------------------------------+---------------+
| 7     | fine      | TA enabled with one pump leg                               | to 32 in      |
|       |           |                                                            | window        |
+-------+-----------+------------------------------------------------------------+---------------+
| 8     | locked    | lock high once the duty trim has finished                  |               |
+-------+-----------+------------------------------------------------------------+---------------+
| 9     | fail      | loop open with the filter preset (band_fail, coarse_fail,  |               |
|       |           | div_stall)                                                 |               |
+-------+-----------+------------------------------------------------------------+---------------+
| 10    | retry     | TA enabled with one pump leg from a fallback, lock and     | to 32 in      |
|       |           | fallback held high                                         | window or 192 |
+-------+-----------+------------------------------------------------------------+---------------+

The band search keeps a bit while the divider count over 32 cycles is at
least 32, so it ends on the slowest band that still reaches the target. That
band and the next slower one bracket the target, and the one whose 128-cycle
count is nearer to 128 is kept (0.8% a count). The divider edges are counted
in the divider's own clock domain while a gate from the reference domain is
high, and the count is read 8 cycles after the gate falls, when it no longer
moves.

The band is loaded on the clock edge that enters each step, so the band
output only ever shows the bands of the search's path (3, then 4, then the
bands that its kept or cleared bits give, then the two neighbours and the
one kept).

The TA and the single pump leg are switched together on a falling reference
edge. The steps before the loop closes take 616 cycles (1.97 us), so the
coarse and fine steps have about 630 cycles left of the 4 us lock time. The
duty trim runs alongside them from the closing of the loop (section 6).

4. Special cases
================

The sequence handles the cases below.

+-------------------------------+------------------------------------------------------------+
| Case                          | Response                                                   |
+===============================+============================================================+
| nearer band misses by more    | band_fail set, loop left open                              |
| than THRESHOLD                |                                                            |
+-------------------------------+------------------------------------------------------------+
| no 32 in-window samples in    | coarse_fail set, loop opened                               |
| 512 cycles of coarse lock     |                                                            |
+-------------------------------+------------------------------------------------------------+
| no fine lock within 192       | TA back to bypass with four legs, fallback set, lock       |
| cycles, or a second loss of   | asserted after 32 in-window samples in bypass              |
| lock with the TA              |                                                            |
+-------------------------------+------------------------------------------------------------+
| first loss of lock            | back to coarse lock in bypass with four legs, then the TA  |
|                               | again; the loss is counted                                 |
+-------------------------------+------------------------------------------------------------+
| locked in fallback after a    | TA retried (section 5)                                     |
| loss of lock, 1024 cycles     |                                                            |
+-------------------------------+------------------------------------------------------------+
| 3 divider edges without a     | pump_en, lock and track_hold act at once without the       |
| reference edge                | reference clock; on its return the loop reacquires in the  |
|                               | same band from the coarse step, without the preset         |
+-------------------------------+------------------------------------------------------------+
| accepted write that changes N | lock cleared, sequence restarts at the preset; div_n       |
|                               | changes one cycle after the pump has stopped               |
+-------------------------------+------------------------------------------------------------+
| no divider edge for 32        | loop opened, preset and the search restarted with          |
| reference cycles from the     | div_stall set; a second stall leaves the loop open in the  |
| search to lock                | fail state                                                 |
+-------------------------------+------------------------------------------------------------+

A loss of lock returns through coarse lock in bypass because the error that
usually causes it, a missing or runt reference edge, is a whole period at
the TA input. That lies far beyond the TA's linear range, where its slope is
about 1, so with one pump leg the loop gain would be about a quarter of its
nominal value and the fine count would time out into fallback. In bypass
with four legs the loop pulls in at full gain, and the TA is enabled again
after 32 in-window samples as at the first lock. The count of losses is kept
through the return.

The watchdog runs in the divider's clock domain and trips when 3 divider
edges pass without a reference edge. A 3-bit Gray count of reference cycles
is launched from its own flops, passes a two-flop synchroniser, and is
compared with its previous value at each divider edge, so the count runs two
divider edges behind the reference. At lock the order of the two edges can
flip from cycle to cycle, and in the band search the divider runs at up to
about 1.6 times the reference, so in either case at most two divider edges
fall between two reference edges. A synchroniser flop that resolves late
cannot add a third, because it delays only a reference edge that falls just
before a divider edge, and a gap that ends there holds at most one divider
edge. Three is therefore the smallest count that cannot trip. The
reference moved by half a period over two edges with the divider at the
reference rate, as in the transistor loop run, gives at most two as well.

The synchroniser and the Gray count reset to equal values, so the first
divider edges after reset see no change although no reference edge is
missing. The watchdog is therefore armed only at the first change of the
synchronised count after reset, and a reset leaves STATUS.ref_lost clear.
A reference that never starts after reset cannot trip it, but the
sequencer runs on that reference and keeps the loop open.

The pump stops at the trip, without waiting for the reference domain, which
is at most the fifth divider edge after the last reference edge. The loss is
then synchronised into the reference domain, and the watchdog clears it only
after the reference moves again and the reference domain has seen the loss,
so neither lock nor the pump can return before the sequencer has restarted.
On the model at tt, a 20 us stop while locked moves the ring by 0.19% in TA
mode and 0.76% in bypass.

The preset is applied only after enable, after a change of N and after a
divider stall. A loss of the reference during the band search restarts the
search from the preset step, where the preset is still on.

A stalled divider is the opposite fault: reference edges with no divider
edge, as when the ring runs beyond the divider's reach. The pump then drives
the ring to its fastest, which keeps the divider stalled. The stall check
runs in the reference domain. The divider domain toggles a bit on every
fourth divider edge, the bit passes a two-flop synchroniser, and the
reference domain counts the cycles in which it has not moved. The check
watches the search, neighbour and release steps and the closed loop, and
trips at 32 quiet cycles. It ignores the bias and preset steps, so the preset
that it starts cannot count as a second stall. Each level of the bit lasts
longer than a reference cycle for any divider rate below four times the
reference, so a fast divider cannot alias to a still bit, and at the slowest
band that the search visits the bit moves well within 32 cycles. The first
stall opens the loop, presets the filter and restarts the sequence at the
preset step with STATUS.div_stall set, and the duty trim runs again. A
second stall before the next enable or change of N leaves the loop open in
the fail state, where the preset holds vctrl at the middle of the window.

5. TA retry
===========

One passing disturbance must not leave the loop in bypass, where its static
error is about four times larger at the input. A fallback that followed a
loss of lock is therefore retried while the loop is locked in bypass. A
fallback from the fine-lock timeout of the first lock is not retried,
because it would time out again. The retry is governed by the values in the
next table.

+-------------------------------------------------------+---------+
| Parameter                                             | Cycles  |
+=======================================================+=========+
| locked in bypass before a retry (hold-off)            | 1024    |
+-------------------------------------------------------+---------+
| retries after a fallback                              | 3       |
+-------------------------------------------------------+---------+
| locked with the TA before the count of losses and of  | 4096    |
| retries clears                                        |         |
+-------------------------------------------------------+---------+

A retry waits for the duty trim to finish, which it always has once lock
is high. It enables the TA with one pump
leg and counts in-window samples from zero, with lock and STATUS.fallback
held high. After 32 consecutive in-window samples the loop stays in TA mode
and fallback clears. Otherwise the retry ends after 192 cycles and the TA
returns to bypass with four legs, lock still high, and the hold-off starts
again. Out-of-window samples during a retry do not clear lock.

6. Duty trim
============

The duty trim runs as two 5-bit successive approximations while the loop is
closed, starting when the coarse step begins. The first takes the comparator
straight and the second with its inputs swapped (cmp_swap high) and its
decision inverted. Each decision waits 32 cycles for the detector's filters,
raises cmp_clk for one cycle and reads cmp_out on the next rising edge. The
trim code is the rounded mean of the two results, so the comparator's offset
cancels. A higher code raises the duty of clk_t, and cmp_out is high
(straight) when clk_t's duty exceeds clk_c's. The detector's decisions
settle to 0.1% of duty in 14, 21 and 8 cycles at tt, ss and ff with its
30 fF filter capacitors, so 32 leaves half as much again. The trim takes 330 cycles (1.06 us) and ends 3.04 us after
enable. It is repeated only after enable, a change of N or a divider stall,
never after a loss of lock or a TA retry.

The lock output and STATUS.lock rise only once the trim has finished
(STATUS.trim_done), because a half-rate serializer uses both clock edges and
a clock whose duty is still being searched does not meet the duty row. The
trim code therefore never changes while lock is high. Started at coarse lock,
the ten decisions put lock at up to 4.05 us at the ss fit on the model, past
its 4 us row, so the trim starts when the loop closes instead. The ring is then within half a band
step of its target, which changes the duty error by at most about 6% of
itself (0.36% of duty for an untrimmed 6%), and the one-step decisions of
each pass come last, when the frequency has nearly settled. On the model at
the tt and ff fits the trim holds the normal path's lock to 3.04 us, up to
0.4 us past fine lock, while the fallback path, the worse of the two, is not
delayed at any corner.

7. Manual mode and divide ratio writes
======================================

With CTRL.manual set, the four CTRL control bits, BAND and TRIM drive the core
directly. This is the mode used by the transistor loop run, which starts the
loop from the preset by writing CTRL with preset_en low and pump_en high. The
watchdog and the stall check do not act in this mode.

A write to DIV with a value outside 16 to 22 is refused. N keeps its old
value and STATUS.n_error is set. All eight data bits are compared, so a value
such as 48 is refused even though its low five bits read 16. The flag stays
set until a 1 is written to STATUS bit 1 or the block is reset.

8. Lock monitor
===============

The lock detector's flop settles within 0.6 ns after the rising reference
edge, and it can also change just before that edge when div_clk leads.
lock_sample is therefore captured on the falling edge of ref_clk, 1.6 ns after
the rising edge, and the captured sample is counted on the next rising edge.
Samples are counted only while the pump is launched and the reference
domain sees no loss of the reference, and each closed-loop step (coarse,
fine, locked and retry) starts its own count. The thresholds are given in
the next table.

+----------------------------------------+---------+
| Event                                  | Samples |
+========================================+=========+
| consecutive in-window samples to set   | 32      |
+----------------------------------------+---------+
| consecutive out-of-window to clear     | 4       |
+----------------------------------------+---------+

A single out-of-window sample before lock restarts the count, and an
in-window sample while locked restarts the out-of-window count. In the
automatic mode the sequencer enters its locked step after the fine count,
but the lock output follows only once the duty trim has finished. In manual
mode the lock output is the monitor's own manual lock, which the trim does
not gate.

9. Blocks
=========

The top module snepll_ctrl holds only the instances of the blocks in the
next table, one module a file in rtl/. rtl/sources.f lists the files in
compile order, and every build and test reads that list.

+------------------------+---------------------------------------------------------------+
| File                   | Contents                                                      |
+========================+===============================================================+
| snepll_pkg.sv          | register addresses, reset values, sequence timing and states  |
+------------------------+---------------------------------------------------------------+
| snepll_regs.sv         | register writes, STATUS flags and register reads              |
+------------------------+---------------------------------------------------------------+
| snepll_sequencer.sv    | enable synchroniser, start-up sequence, band search and retry |
+------------------------+---------------------------------------------------------------+
| snepll_edge_count.sv   | divider edges counted for the band search (divider domain)    |
+------------------------+---------------------------------------------------------------+
| snepll_lock_monitor.sv | detector capture, in-window runs and the manual lock          |
+------------------------+---------------------------------------------------------------+
| snepll_watchdog.sv     | Gray count, its crossing into the divider domain, the         |
|                        | watchdog and the loss synchronised back                       |
+------------------------+---------------------------------------------------------------+
| snepll_stall_check.sv  | divider stall check in the reference domain                   |
+------------------------+---------------------------------------------------------------+
| snepll_duty_trim.sv    | two-polarity duty trim                                        |
+------------------------+---------------------------------------------------------------+
| snepll_launch.sv       | falling-edge launch of the core controls and their reset      |
|                        | values                                                        |
+------------------------+---------------------------------------------------------------+
| snepll_ctrl.sv         | top, instances only                                           |
+------------------------+---------------------------------------------------------------+
