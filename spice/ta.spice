* ------------------------------------------------------------------------------
* ta.spice    two-chain time amplifier, gain 4
* ------------------------------------------------------------------------------
.subckt ta vdd vss ref div ta_en ref_out div_out

* ------------------------------------------------------------------------------
* ref side: enables of the div chain and start of the ref chain
* ------------------------------------------------------------------------------
* div chain slows once ref rises, unless ta_en is low
xer     vdd vss ref ta_en en_d enb_d r0 ta_enable

* ref chain, slowed by the div side. The chains have ten cells for a range
* of at least 30 ps at ff within a latency of 400 ps at ss.
xr1     vdd vss r0  r1      en_r enb_r ta_cell
xr2     vdd vss r1  r2      en_r enb_r ta_cell
xr3     vdd vss r2  r3      en_r enb_r ta_cell
xr4     vdd vss r3  r4      en_r enb_r ta_cell
xr5     vdd vss r4  r5      en_r enb_r ta_cell
xr6     vdd vss r5  r6      en_r enb_r ta_cell
xr7     vdd vss r6  r7      en_r enb_r ta_cell
xr8     vdd vss r7  r8      en_r enb_r ta_cell
xr9     vdd vss r8  r9      en_r enb_r ta_cell
xr10    vdd vss r9  ref_out en_r enb_r ta_cell

* ------------------------------------------------------------------------------
* div side: enables of the ref chain and start of the div chain
* ------------------------------------------------------------------------------
* ref chain slows once div rises, unless ta_en is low
xed     vdd vss div ta_en en_r enb_r d0 ta_enable

* div chain, slowed by the ref side, same ten cells as the ref chain
xd1     vdd vss d0  d1      en_d enb_d ta_cell
xd2     vdd vss d1  d2      en_d enb_d ta_cell
xd3     vdd vss d2  d3      en_d enb_d ta_cell
xd4     vdd vss d3  d4      en_d enb_d ta_cell
xd5     vdd vss d4  d5      en_d enb_d ta_cell
xd6     vdd vss d5  d6      en_d enb_d ta_cell
xd7     vdd vss d6  d7      en_d enb_d ta_cell
xd8     vdd vss d7  d8      en_d enb_d ta_cell
xd9     vdd vss d8  d9      en_d enb_d ta_cell
xd10    vdd vss d9  div_out en_d enb_d ta_cell

* local wire loads
Cw_en_d   en_d   vss {cwire}
Cw_enb_d  enb_d  vss {cwire}
Cw_r0     r0     vss {cwire}
Cw_r1     r1     vss {cwire}
Cw_r2     r2     vss {cwire}
Cw_r3     r3     vss {cwire}
Cw_r4     r4     vss {cwire}
Cw_r5     r5     vss {cwire}
Cw_r6     r6     vss {cwire}
Cw_r7     r7     vss {cwire}
Cw_r8     r8     vss {cwire}
Cw_r9     r9     vss {cwire}
Cw_en_r   en_r   vss {cwire}
Cw_enb_r  enb_r  vss {cwire}
Cw_d0     d0     vss {cwire}
Cw_d1     d1     vss {cwire}
Cw_d2     d2     vss {cwire}
Cw_d3     d3     vss {cwire}
Cw_d4     d4     vss {cwire}
Cw_d5     d5     vss {cwire}
Cw_d6     d6     vss {cwire}
Cw_d7     d7     vss {cwire}
Cw_d8     d8     vss {cwire}
Cw_d9     d9     vss {cwire}
.ends
