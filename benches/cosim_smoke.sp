snepll control logic co-simulation smoke test
* ------------------------------------------------------------------------------
* cosim_smoke.sp    control logic through d_cosim and kit buffers
* ------------------------------------------------------------------------------
* Run from build/cosim_smoke, which benches/cosim_smoke.py prepares.

.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15e-15
.temp 25

* With 28 extracted kit cells and XSPICE bridges the operating point fails
* and trap stalls at a 2.5e-23 s step. KLU, gear and a supply ramp from a
* zero start (uic) get through.
.option klu method=gear

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include kitcells.spice

Vdd vdd 0 PWL(0 0 0.2n {vdd})
Vss vss 0 0

* ------------------------------------------------------------------------------
* Reference and lock sample
* ------------------------------------------------------------------------------

Vref  ref_src 0 PULSE(0 {vdd} 1.6n 20p 20p 1.58n 3.2n)
Xref  vss vdd ref_src ref_clk BUFx2_ASAP7_75t_R
Cref  ref_clk vss {cwire}

* The detector flop settles 0.4 ns after the rising edge of cycle 8.
Vls   lock_sample 0 PWL(0 0 28.0n 0 28.02n {vdd})

Ain [ref_clk lock_sample] [d_ref_clk d_lock_sample] to_logic
.model to_logic adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd}
+                           rise_delay=10p fall_delay=10p)

* ------------------------------------------------------------------------------
* Register port
* ------------------------------------------------------------------------------

Aport [d_rst_n d_enable d_addr3 d_addr2 d_addr1 d_addr0
+      d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+      d_write d_div_clk d_cmp_out] port_source
.model port_source d_source (input_file="../../benches/cosim_smoke.stim")

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

Actrl [d_ref_clk d_rst_n d_enable d_addr3 d_addr2 d_addr1 d_addr0
+      d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+      d_write d_lock_sample d_div_clk d_cmp_out]
+     [d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+      d_band2 d_band1 d_band0 d_div_n3 d_div_n2 d_div_n1 d_div_n0
+      d_ta_en d_cp_hi d_preset_en d_pump_en
+      d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cmp_clk d_cmp_swap d_lock d_track_hold] ctrl
.model ctrl d_cosim (simulation="../cosim/snepll_cosim.so" delay=30p)

* ------------------------------------------------------------------------------
* Outputs to analog
* ------------------------------------------------------------------------------

Aout [d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+     d_band2 d_band1 d_band0 d_div_n3 d_div_n2 d_div_n1 d_div_n0
+     d_ta_en d_cp_hi d_preset_en d_pump_en
+     d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cmp_clk d_cmp_swap d_lock d_track_hold]
+    [a_rdata7 a_rdata6 a_rdata5 a_rdata4 a_rdata3 a_rdata2 a_rdata1 a_rdata0
+     a_band2 a_band1 a_band0 a_div_n3 a_div_n2 a_div_n1 a_div_n0
+     a_ta_en a_cp_hi a_preset_en a_pump_en
+     a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_cmp_clk a_cmp_swap a_lock a_track_hold] to_analog
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef=0.35
+                            input_load=1f t_rise=20p t_fall=20p)

.subckt out_buffer vss vdd in out
Xbuf vss vdd in out BUFx2_ASAP7_75t_R
Cin  in   vss {cwire}
Cout out  vss {0.5f*cscale}
.ends

Xrdata7     vss vdd a_rdata7      rdata7      out_buffer
Xrdata6     vss vdd a_rdata6      rdata6      out_buffer
Xrdata5     vss vdd a_rdata5      rdata5      out_buffer
Xrdata4     vss vdd a_rdata4      rdata4      out_buffer
Xrdata3     vss vdd a_rdata3      rdata3      out_buffer
Xrdata2     vss vdd a_rdata2      rdata2      out_buffer
Xrdata1     vss vdd a_rdata1      rdata1      out_buffer
Xrdata0     vss vdd a_rdata0      rdata0      out_buffer
Xband2      vss vdd a_band2       band2       out_buffer
Xband1      vss vdd a_band1       band1       out_buffer
Xband0      vss vdd a_band0       band0       out_buffer
Xdiv_n3     vss vdd a_div_n3      div_n3      out_buffer
Xdiv_n2     vss vdd a_div_n2      div_n2      out_buffer
Xdiv_n1     vss vdd a_div_n1      div_n1      out_buffer
Xdiv_n0     vss vdd a_div_n0      div_n0      out_buffer
Xta_en      vss vdd a_ta_en       ta_en       out_buffer
Xcp_hi      vss vdd a_cp_hi       cp_hi       out_buffer
Xpreset_en  vss vdd a_preset_en   preset_en   out_buffer
Xpump_en    vss vdd a_pump_en     pump_en     out_buffer
Xtrim4      vss vdd a_trim4       trim4       out_buffer
Xtrim3      vss vdd a_trim3       trim3       out_buffer
Xtrim2      vss vdd a_trim2       trim2       out_buffer
Xtrim1      vss vdd a_trim1       trim1       out_buffer
Xtrim0      vss vdd a_trim0       trim0       out_buffer
Xcmp_clk    vss vdd a_cmp_clk     cmp_clk     out_buffer
Xcmp_swap   vss vdd a_cmp_swap    cmp_swap    out_buffer
Xlock       vss vdd a_lock        lock        out_buffer
Xtrack_hold vss vdd a_track_hold  track_hold  out_buffer

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit
save ref_clk lock_sample rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+    band2 band1 band0 div_n3 div_n2 div_n1 div_n0 ta_en cp_hi preset_en pump_en
+    trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_swap lock track_hold
tran 2p 145n 0 20p uic

* Levels in reset, after the writes and at the end
foreach node ta_en cp_hi preset_en pump_en lock track_hold
  meas tran reset_$node find v($node) at=5.2n
end
foreach node rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 band2 band1 band0 div_n3 div_n2 div_n1 div_n0 ta_en cp_hi preset_en pump_en trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_swap lock track_hold
  meas tran written_$node find v($node) at=26n
end
foreach node rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 lock track_hold
  meas tran final_$node find v($node) at=144n
end

* Rising reference edges between lock_sample and lock
meas tran sample_rise when v(lock_sample)=0.35 rise=1
meas tran lock_rise when v(lock)=0.35 rise=1
let edges = 0
let index = 1
while index <= 60
  let edge_time = -1
  meas tran edge_time when v(ref_clk)=0.35 rise=$&index
  if edge_time < 0
    break
  end
  if edge_time >= lock_rise
    break
  end
  if edge_time > sample_rise
    let edges = edges + 1
  end
  let index = index + 1
end
echo "lock_edges = $&edges"
.endc

.end
