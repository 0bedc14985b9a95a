* duty against trim code, $title
* Written by benches/duty.py, which fills in the dollar fields.
* ------------------------------------------------------------------------------
* duty_codes.sp    output duty at every trim code in one transient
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

* trim codes 0 to 31 in turn, through kit inverter pairs
$bits

* comparator idle
Vclk  clksrc 0 0
Xclk1 0 vdd clksrc clk1 INVx1_ASAP7_75t_R
Xclk2 0 vdd clk1 cmp_clk INVx1_ASAP7_75t_R
Vswap swapsrc 0 0
Xswap1 0 vdd swapsrc swap1 INVx1_ASAP7_75t_R
Xswap2 0 vdd swap1 cmp_swap INVx1_ASAP7_75t_R

* buffer, serializer gate load and detector
Xoutbuf vdd 0 ring t0 t1 t2 t3 t4 clk_t clk_c $outbuf
Cload_t clk_t 0 $load
Cload_c clk_c 0 $load
Xdutydet vdd 0 clk_t clk_c cmp_clk cmp_swap cmp_out $dutydet
* kit flip-flop input
Cload_out cmp_out 0 1f
$wires

.tran $step $stop 0 $step

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata $data v(clk_t) v(clk_c)
.endc
.end
