* lockdet bench, $title
.include $header
.include $netlist
.include $kit
$cell
* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* An inverter of 3 and 2 fins drives each PFD input, so the PFD sees real
* edges from a real source impedance, and two more buffer ref_clk from ref as
* the core buffers it for the logic. Plain gates stand in for the kit's INVx2
* and BUFx2, whose flattened parasitic nodes stopped the solver at 5 ps steps.

Vdd    vdd     0 pwl(0 0 200p {vdd})
Vref   ref_in  0 pwl($ref)
Vdiv   div_in  0 pwl($div)

Nrefp  ref     ref_in  vdd vdd pmos_lvt l=20n nfin=3
Nrefn  ref     ref_in  0   0   nmos_lvt l=20n nfin=2
Ndivp  div     div_in  vdd vdd pmos_lvt l=20n nfin=3
Ndivn  div     div_in  0   0   nmos_lvt l=20n nfin=2
Nclk1p clk_b   ref     vdd vdd pmos_lvt l=20n nfin=2
Nclk1n clk_b   ref     0   0   nmos_lvt l=20n nfin=2
Nclk2p ref_clk clk_b   vdd vdd pmos_lvt l=20n nfin=3
Nclk2n ref_clk clk_b   0   0   nmos_lvt l=20n nfin=2

* ------------------------------------------------------------------------------
* PFD and lock detector
* ------------------------------------------------------------------------------
* The pump inputs are held by their gate capacitance, and lock_sample by a
* logic input.

Xpfd   vdd 0 ref div up up_b dn dn_b pfd
Xlock  vdd 0 up dn ref_clk lock_sample $lockdet

Cup    up          0 {$load*cscale}
Cupb   up_b        0 {$load*cscale}
Cdn    dn          0 {$load*cscale}
Cdnb   dn_b        0 {$load*cscale}
Clock  lock_sample 0 {$load*cscale}

Cw1    ref         0 {cwire}
Cw2    div         0 {cwire}
Cw3    clk_b       0 {cwire}
Cw4    ref_clk     0 {cwire}
Cw5    up          0 {cwire}
Cw6    up_b        0 {cwire}
Cw7    dn          0 {cwire}
Cw8    dn_b        0 {cwire}
Cw9    lock_sample 0 {cwire}

* The copy devices' gate capacitor takes about ten cycles to charge from zero.
.ic v(xlock.bias_n)=$bias

* ------------------------------------------------------------------------------
* Flag and edges of each cycle
* ------------------------------------------------------------------------------

$measures

.options rshunt=1e12 abstol=1e-11
.control
set num_threads=1
save v(lock_sample) v(xlock.sample) v(xlock.any) v(xlock.bias_n)
tran 1p $stop 0 $step uic
quit
.endc
.end
