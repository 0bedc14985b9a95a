* ------------------------------------------------------------------------------
* snepll_analog.spice    analog core of the PLL
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Phase detection and filter
* ------------------------------------------------------------------------------
* Everything from the reference input to vctrl, and the bias leg of the
* tracking path. The loop bench also runs it alone around a fitted oscillator
* and divider.

.subckt snepll_detector vdd vss ref_in div ta_en cp_hi preset_en pump_en
+ ref_clk lock_sample vctrl itrack

Xrefbuf   vdd vss ref_in ref_buf                     refbuf
Xref_clk  vss vdd ref_buf ref_clk                    BUFx2_ASAP7_75t_R

Xta       vdd vss ref_buf div ta_en ta_ref ta_div    ta
Xpfd      vdd vss ta_ref ta_div up up_b dn dn_b      pfd
Xlockdet  vdd vss up dn ref_clk lock_sample          lockdet

Xbias     vdd vss icp iref_lock itrack               bias
Xcp       vdd vss icp up up_b dn dn_b cp_hi pump_en vctrl cp
Xlf       vdd vss vctrl preset_en                    lf

Cw_ref_buf  ref_buf  vss {cwire}
Cw_ta_ref   ta_ref   vss {cwire}
Cw_ta_div   ta_div   vss {cwire}
Cw_up       up       vss {cwire}
Cw_up_b     up_b     vss {cwire}
Cw_dn       dn       vss {cwire}
Cw_dn_b     dn_b     vss {cwire}
Cw_iref_lock iref_lock vss {cwire}
Cw_icp      icp      vss {cwire}

.ends snepll_detector

* ------------------------------------------------------------------------------
* Whole core
* ------------------------------------------------------------------------------

.subckt snepll_analog vdd vss ref_in band0 band1 band2 n0 n1 n2 n3 ta_en cp_hi
+ preset_en pump_en t0 t1 t2 t3 t4 cmp_clk cmp_swap track_hold
+ ref_clk div_clk lock_sample cmp_out clk_t clk_c

Xdet      vdd vss ref_in div ta_en cp_hi preset_en pump_en ref_clk lock_sample vctrl
+         itrack snepll_detector

* tracking path, preset with the filter
Xtrack    vdd vss vctrl vtrack track_hold preset_en itrack track
Xvco      vdd vss vctrl band0 band1 band2 ring_out vtrack vco
Xmmd      vdd vss ring_out n0 n1 n2 n3 div          mmd
Xdiv_clk  vss vdd div div_clk                        BUFx2_ASAP7_75t_R

Xoutbuf   vdd vss ring_out t0 t1 t2 t3 t4 clk_t clk_c outbuf
Xdutydet  vdd vss clk_t clk_c cmp_clk cmp_swap cmp_out dutydet

Cw_vctrl    vctrl    vss {cwire}
Cw_vtrack   vtrack   vss {cwire}
Cw_itrack   itrack   vss {cwire}
Cw_ring_out ring_out vss {cwire}
Cw_div      div      vss {cwire}

.ends snepll_analog
