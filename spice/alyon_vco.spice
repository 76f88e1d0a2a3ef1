.subckt alyon_vco vdd vss vctrl iref en b0 b1 clk_p clk_n pd
* b1 b0 = 00 highest band; frequency falls as vctrl rises
* iref: the bench's 50 uA sink; pd = 1 powers down whatever en
xmir iref en tail ltop vdd vss pd tail_mirror
xcore outp outn tail vdd vss vco_core
xvar outp outn vctrl ltop vdd vss var_net
xbank outp outn b0 b1 vdd vss band_bank
xbuf outp outn en clk_p clk_n vdd vss pd clk_buf

* inductor model, the only ideal part: 2 nH, q 12 at 2.4 GHz, split
lind1 outp nl1 1n
rind1 nl1 nlm 1.2566
rind2 nlm nl2 1.2566
lind2 nl2 outn 1n

* undrawn joins: about 150 um of wide top metal a side from the
* drawn core and varactor network to the bank, buffer and inductor
cw_tank_p outp vss 30f
cw_tank_n outn vss 30f
* mirror to core, not drawn
cw_tail tail vss 20f
.ends alyon_vco
