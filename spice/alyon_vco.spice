* alyon_vco: top level of the alyon-tank LC VCO (2.2-2.6 GHz, SKY130)
* Ports: vdd vss vctrl iref en b1 b0 clk_p clk_n, as architecture.md.
* b1 b0 = 00 is the highest band, 11 the lowest; frequency falls as vctrl
* rises. iref takes a 50 uA sink (the bench's reference).
*
* The leaf blocks are defined in their own files (spice/<block>.spice) and
* supplied by the simulation set-up; this file holds only the top level:
* the lumped inductor model, the pad capacitor and the named pre-layout
* wire loads.
.subckt alyon_vco vdd vss vctrl iref en b0 b1 clk_p clk_n
xmir iref en tail ltop vdd vss tail_mirror
xcore outp outn tail vdd vss vco_core
xvar outp outn vctrl ltop vdd vss var_net
xbank outp outn b0 b1 vdd vss band_bank
xbuf outp outn en clk_p clk_n vdd vss clk_buf

* Inductor model (the only ideal part): 2 nH differential, Q 12 at
* 2.4 GHz, so series R = 2 pi 2.4 GHz 2 nH / 12 = 2.513 ohm; no centre
* tap. Split in two symmetric halves so the tank stays balanced.
lind1 outp nl1 1n
rind1 nl1 nlm 1.2566
rind2 nlm nl2 1.2566
lind2 nl2 outn 1n

* No pad: the plan makes C_min per side up to 3.4 pF at tt (band 00, Vctrl
* 0.3 V) with an explicit MIM pad (review R4), but the blocks alone already
* hold more: the varactor network's minimum is 2.17 pF per side (cv bench,
* tt), the core's about 1.0 pF, the bank's off state about 0.25 pF. The
* first full run put band 00 at 0.3 V near 2.61 GHz at tt instead of the
* planned 2.72 GHz (signoff/pending).

* Pre-layout wire loads (go once the blocks are extracted): the tank
* wiring joining core, varactor network, bank, buffer and inductor ports,
* about 300 um of wide metal per side
cw_tank_p outp vss 60f
cw_tank_n outn vss 60f
* tail wiring from the mirror to the core
cw_tail tail vss 20f
.ends alyon_vco
