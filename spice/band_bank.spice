* band_bank: 2-bit binary switched-MIM bank on the tank (alyon-tank)
* b1 b0 = 00 is the highest band (bank off), 11 the lowest. b0 is the LSB
* (0.57 pF per side on minus off), b1 the MSB (1.14 pF): architecture,
* Tank budget, as revised by review R4.
*
* Per bit, differential: outp - MIM - a - nfet_01v8 switch - b - MIM - outn.
* On: switch gate at vdd; a and b pulled to vss by small nfets (the switch
* shorts only the differential swing; without pull-downs the tank's
* common-mode ripple at twice the frequency rode on a and b and took the
* switch's gate-drain to 1.9 V at tt).
* Off: switch gate at vss; a and b take the DC of their own tank node
* through R_b (20 kohm across each MIM). So the off nodes sit at the
* tank's common mode (about 0.45-0.65 V) and swing by about 75% of the
* tank: at most about 1 V, well under the 1.95 V the kit allows
* drain-gate and drain-body (second review, case 1: at vdd they would
* have peaked near 2.1-2.3 V at ff), and never below 0 V, so the junctions
* stay reversed. Across the MIM, R_b needs no charge to follow the tank's
* common mode when it falls at start-up; a fixed bias (vdd/2 through R_b,
* the first cut's) had to recover that step through R_b and took 50 to
* 200 ns, the off-state junction capacitance moving the frequency by
* hundreds of ppm meanwhile (docs/failures.md). The tune bench prints the
* largest voltage across any switch (bank_vmax_v).
* The bit pins are CMOS levels; kit inverters take the inverted bits.
.subckt band_bank outp outn b0 b1 vdd vss

* ---- bit 0 (LSB) -------------------------------------------------------
* pin buffer: the kit's inv_1 gives the inverted bit, and an inverter of
* 4/2 um drives the gates (176 um of nfet, about 0.3 pF) in about 1 ns,
* well within the band-change time. (The kit's inv_4 did the same with
* eight devices; every tune point simulates them.)
xi0a b0 vss vss vdd vdd b0_n sky130_fd_sc_hd__inv_1
xi0p g0 b0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=5.16 ps=10.32
xi0n g0 b0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
* coupling MIMs: 0.63 pF each (w=l=17.75 um at 2 fF/um2); with the
* off-state node capacitance they give on - off = 0.57 pF per side
xc0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75
xc0n outn b0x sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75
* switch: 160 um / 0.15 um (16 fingers of 10 um). 96 um gave on-state Q 29
* at 2.4 GHz; 160 um gives Q 43 (over the 40 of the architecture) with
* off-state capacitance still about a quarter of on
xs0 a0 g0 b0x vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16
+ ad=23.2 as=23.2 pd=164.6 ps=164.6
* on-state pull-downs of a and b: 8 um each (about 60 ohm), a low
* impedance for the common mode against the 0.63 pF MIM (105 ohm)
xpd0a a0 g0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xpd0b b0x g0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* R_b 20 kohm (res_high_po w 0.35, l 19.3) across each MIM: off-state bias
* from the tank node; on-state it loads the tank by 50 uS per node and
* takes 25 uA of DC from it
xrb0a outp a0 vss sky130_fd_pr__res_high_po w=0.35 l=19.3
xrb0b outn b0x vss sky130_fd_pr__res_high_po w=0.35 l=19.3

* ---- bit 1 (MSB): twice bit 0 -----------------------------------------
xi1a b1 vss vss vdd vdd b1_n sky130_fd_sc_hd__inv_1
xi1p g1 b1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=5.16 ps=10.32
xi1n g1 b1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
* coupling MIMs: 1.26 pF each (w=l=25.15 um): on - off = 1.14 pF per side
xc1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=25.15 l=25.15
xc1n outn b1x sky130_fd_pr__cap_mim_m3_1 w=25.15 l=25.15
* switch: 320 um / 0.15 um (32 fingers of 10 um), half bit 0's R_on
xs1 a1 g1 b1x vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32
+ ad=46.4 as=46.4 pd=329.3 ps=329.3
* on-state pull-downs, twice bit 0's
xpd1a a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xpd1b b1x g1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* R_b as bit 0's
xrb1a outp a1 vss sky130_fd_pr__res_high_po w=0.35 l=19.3
xrb1b outn b1x vss sky130_fd_pr__res_high_po w=0.35 l=19.3
.ends band_bank
