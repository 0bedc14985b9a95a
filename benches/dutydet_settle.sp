* duty detector settling after a trim step, $title
* Written by benches/dutydet_settle.py, which fills in the dollar fields.
* ------------------------------------------------------------------------------
* dutydet_settle.sp    duty detector settling after a trim step
* ------------------------------------------------------------------------------
.include $models
.include $kit
.include $outbuf
.include $dutydet
.param vdd=$vdd rscale=$rscale cscale=$cscale cwire=$cwire
.temp $temp
.options method=trap

Vdd  vdd  0 {vdd}
Vbuf vbuf 0 {vdd}

* ring output stand-in, kit inverters after a 15 ps edge
Vsrc  src 0 pulse(0 {vdd} 0 $edge $edge $source_high $period)
Xsrc1 0 vdd src ring1 INVx1_ASAP7_75t_R
Xsrc2 0 vdd ring1 ring INVx2_ASAP7_75t_R

* trim bits and cmp_swap from the falling reference edge, through kit inverter pairs
$bits
Vswap swapsrc 0 pwl(0 $swap_before $step_at $swap_before $step_end $swap_after)
Xswap1 0 vdd swapsrc swap1 INVx1_ASAP7_75t_R
Xswap2 0 vdd swap1 cmp_swap INVx1_ASAP7_75t_R

* cmp_clk high for one reference cycle, every second cycle after the step
Vclk  clksrc 0 pulse(0 {vdd} $clock_at $edge $edge $clock_high $clock_period)
Xclk1 0 vdd clksrc clk1 INVx1_ASAP7_75t_R
Xclk2 0 vdd clk1 cmp_clk INVx1_ASAP7_75t_R

* buffer, serializer gate load and detector
Xbuf vbuf 0 ring t0 t1 t2 t3 t4 clk_t clk_c outbuf
Cload_t clk_t 0 $load
Cload_c clk_c 0 $load
Xdet vdd 0 clk_t clk_c cmp_clk cmp_swap cmp_out dutydet
* kit flip-flop input
Cload_out cmp_out 0 1f
$wires

* filters start at the averages of the code before the step
.ic v(xdet.ft1)=$start_t v(xdet.ft2)=$start_t v(xdet.fc1)=$start_c v(xdet.fc2)=$start_c

.tran 1p $stop 0 1p
$measures

.control
set num_threads=1
run
.endc
.end
