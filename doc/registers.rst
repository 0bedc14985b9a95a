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
changes on the falling edge after the write, half a cycle away from the edges
that the TA and PFD compare.

2. Register map
===============

The registers are listed in the next table. Bits not listed read 0 and
ignore writes, and so do addresses 0x5 to 0xF.

+---------+--------+------+-----------+-------+--------+------------------------------------------+
| Address | Name   | Bits | Field     | Reset | Access | Description                              |
+=========+========+======+===========+=======+========+==========================================+
| 0x0     | CTRL   | 7    | manual    | 0     | RW     | 1 drives the core from this register     |
|         |        +------+-----------+-------+--------+------------------------------------------+
|         |        | 3    | ta_en     | 0     | RW     | 1 enables the TA (gain 4), 0 is bypass   |
|         |        +------+-----------+-------+--------+------------------------------------------+
|         |        | 2    | cp_hi     | 1     | RW     | 1 enables all four pump legs             |
|         |        +------+-----------+-------+--------+------------------------------------------+
|         |        | 1    | preset_en | 1     | RW     | 1 presets the filter voltage             |
|         |        +------+-----------+-------+--------+------------------------------------------+
|         |        | 0    | pump_en   | 0     | RW     | 1 enables the charge pump                |
+---------+--------+------+-----------+-------+--------+------------------------------------------+
| 0x1     | DIV    | 4:0  | n         | 20    | RW     | divide ratio N, 16 to 22 (div_n = N-16)  |
+---------+--------+------+-----------+-------+--------+------------------------------------------+
| 0x2     | BAND   | 2:0  | band      | 3     | RW     | oscillator band, 0 is the fastest        |
+---------+--------+------+-----------+-------+--------+------------------------------------------+
| 0x3     | TRIM   | 4:0  | trim      | 16    | RW     | output duty trim code, 16 is mid-scale   |
+---------+--------+------+-----------+-------+--------+------------------------------------------+
| 0x4     | STATUS | 1    | n_error   | 0     | W1C    | a write to DIV was refused               |
|         |        +------+-----------+-------+--------+------------------------------------------+
|         |        | 0    | lock      | 0     | RO     | copy of the lock output                  |
+---------+--------+------+-----------+-------+--------+------------------------------------------+

The reset state leaves the loop open and safe: pump off, filter preset on,
TA in bypass, pump in its high mode, N = 20 and band 3.

3. Modes
========

With CTRL.manual set, the four CTRL control bits, BAND and TRIM drive the core
directly. This is the mode used by the transistor loop run, which starts the
loop from the preset by writing CTRL with preset_en low and pump_en high.

With CTRL.manual clear, the start-up sequencer drives the core. The sequencer,
band search, TA enable after coarse lock, fallback and duty trim are not part
of this release, so the automatic mode holds the reset state of the four
control bits and passes BAND and TRIM through.

4. Divide ratio writes
======================

A write to DIV with a value outside 16 to 22 is refused. N keeps its old
value and STATUS.n_error is set. All eight data bits are compared, so a value
such as 48 is refused even though its low five bits read 16. The flag stays
set until a 1 is written to STATUS bit 1 or the block is reset.

An accepted write that changes N clears lock and restarts the in-window count.
Writing the value that N already holds, or a refused value, leaves lock as it
is. In the automatic mode the same write will also return the sequence to the
filter preset, with the loop opened before div_n changes.

5. Lock monitor
===============

The lock detector's flop settles within 0.6 ns after the rising reference
edge, and it can also change just before that edge when div_clk leads.
lock_sample is therefore captured on the falling edge of ref_clk, 1.6 ns after
the rising edge, and the captured sample is counted on the next rising edge.
Samples are counted only while pump_en is high, and lock is held low while the
pump is off. The thresholds are given in the next table.

+----------------------------------------+---------+
| Event                                  | Samples |
+========================================+=========+
| consecutive in-window samples to set   | 32      |
+----------------------------------------+---------+
| consecutive out-of-window to clear     | 4       |
+----------------------------------------+---------+

A single out-of-window sample before lock restarts the count, and an
in-window sample while locked restarts the out-of-window count.
