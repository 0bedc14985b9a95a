* duty comparator decision, $title
* Written by benches/duty.py, which fills in the dollar fields.
* ------------------------------------------------------------------------------
* duty_decide.sp    one comparator decision from preset filter nodes
* ------------------------------------------------------------------------------
.include $header
.include $netlist
.include $kit
.include $cells
.options method=trap

Vdd vdd 0 {vdd}

* ring output stand-in, 15 ps edges through kit inverters
Vsrc  src 0 pulse(0 {vdd} 0 $edge $edge $source_high $period)
Xsrc1 0 vdd src ring1 INVx1_ASAP7_75t_R
Xsrc2 0 vdd ring1 ring INVx2_ASAP7_75t_R

* trim code and cmp_swap held, through kit inverter pairs
$bits
Vswap swapsrc 0 $swap
Xswap1 0 vdd swapsrc swap1 INVx1_ASAP7_75t_R
Xswap2 0 vdd swap1 cmp_swap INVx1_ASAP7_75t_R

* one cmp_clk strobe
Vclk  clksrc 0 pulse(0 {vdd} $clock_at $edge $edge $clock_high 1)
Xclk1 0 vdd clksrc clk1 INVx1_ASAP7_75t_R
Xclk2 0 vdd clk1 cmp_clk INVx1_ASAP7_75t_R

* buffer, serializer gate load and detector
Xoutbuf vdd 0 ring t0 t1 t2 t3 t4 clk_t clk_c $outbuf
Cload_t clk_t 0 $load
Cload_c clk_c 0 $load
Xdutydet vdd 0 clk_t clk_c cmp_clk cmp_swap cmp_out $dutydet
* kit flip-flop input
Cload_out cmp_out 0 1f
$wires

* The operating point with the filters preset fails at ff unless the
* comparator's precharged nodes and its output latch are given their states.
* The strobe then sets the latch.
.nodeset v(xdutydet.outp)=$vdd v(xdutydet.outn)=$vdd v(xdutydet.di1)=$vdd v(xdutydet.di2)=$vdd
.nodeset v(xdutydet.q)=0 v(xdutydet.q_n)=$vdd

* filters start at the averages that the code gives, the first nodes moved
* along their ripple to where the first output edges find them
.ic v(xdutydet.ft1)=$start_t v(xdutydet.ft2)=$mean_t v(xdutydet.fc1)=$start_c v(xdutydet.fc2)=$mean_c

.tran $step $stop 0 $step
.meas tran input_p find v(xdutydet.inp) at=$clock_at
.meas tran input_n find v(xdutydet.inn) at=$clock_at
.meas tran decided find v(cmp_out) at=$read_at
.meas tran strobe when v(cmp_clk)=$half rise=1
.meas tran resolved when par('min(v(xdutydet.outp),v(xdutydet.outn))')=$half fall=1

* The batch run takes the .tran and its measures, so a run here would
* repeat the transient.
.control
set num_threads=1
.endc
.end
