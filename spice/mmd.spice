* ------------------------------------------------------------------------------
* mmd.spice    four-cell 2/3 multi-modulus divider, 16 to 31
* ------------------------------------------------------------------------------
.subckt mmd vdd vss fin n0 n1 n2 n3 out

* ------------------------------------------------------------------------------
* 2/3 chain
* ------------------------------------------------------------------------------
* four cells for ratios 16 to 31
Xcell0   vdd vss fin   fout1 mod1 mod0 n0  div23
Xcell1   vdd vss fout1 fout2 mod2 mod1 n1  div23
Xcell2   vdd vss fout2 fout3 mod3 mod2 n2  div23
* end of the chain, its mod input held high
Xcell3   vdd vss fout3 fout4 vdd  mod3 n3  div23

* ------------------------------------------------------------------------------
* Output stretch
* ------------------------------------------------------------------------------
* mod0 comes from a flip-flop clocked by fin itself, so out rises a fixed two
* gates after that flip-flop and none of the ripple delay of the later cells
* reaches it. mod2 clears the latch six fin cycles before the next set, which
* holds out high for N - 6 fin cycles.
* NOR latch, set by mod0
Xset     vss vdd mod0 hold   hold_n  NOR2x1_ASAP7_75t_R
* NOR latch, cleared by mod2
Xclear   vss vdd mod2 hold_n hold    NOR2x1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
* out drives the TA div input and the div_clk buffer, the same load as ref_buf,
* so the driver copies the refbuf leaf's two inverters. The TA cannot tell a
* slower div edge from a late one, and a kit INVx2 here put about +1 ps of
* static phase error ahead of it. The driver takes hold rather than hold_n to
* keep the polarity of out.
* 2 fins, as refbuf: light load on the latch
Ndrive1p drive_n hold    vdd vdd pmos_lvt l=20n nfin=2
Ndrive1n drive_n hold    vss vss nmos_lvt l=20n nfin=2
* 6 fins, as refbuf: div rises with ref_buf's edge
Ndrive2p out     drive_n vdd vdd pmos_lvt l=20n nfin=6
Ndrive2n out     drive_n vss vss nmos_lvt l=20n nfin=6

* wire loads
Cw_fout1   fout1   vss {cwire}
Cw_fout2   fout2   vss {cwire}
Cw_fout3   fout3   vss {cwire}
Cw_fout4   fout4   vss {cwire}
Cw_mod0    mod0    vss {cwire}
Cw_mod1    mod1    vss {cwire}
Cw_mod2    mod2    vss {cwire}
Cw_mod3    mod3    vss {cwire}
Cw_hold    hold    vss {cwire}
Cw_hold_n  hold_n  vss {cwire}
Cw_drive_n drive_n vss {cwire}
.ends mmd
