* ----------------------------------------------------------------------------
* sullcvco_bank.spice  -  switched-MIM bank and varactor
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Unit, about 27 fF differential on over off
* ----------------------------------------------------------------------------
.subckt sullcvco_bank_unit tankp tankn gate bias vss
xcp   tankp sidep                 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51
xcn   tankn siden                 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51

* about 40 Ohm on, unit Q near 50
xsw   sidep gate  siden vss       sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.4 as=5.1 pd=21.36 ps=32.04

* Source and drain go to vss when on and to vbh when off. With both held
* at vbh, the switch would not turn on at ss and 1.62 V.
xrp   sidep bias  vss             sky130_fd_pr__res_high_po w=0.35 l=99.4
xrn   siden bias  vss             sky130_fd_pr__res_high_po w=0.35 l=99.4
.ends sullcvco_bank_unit

* ----------------------------------------------------------------------------
* Bank, varactor and centring capacitors
* ----------------------------------------------------------------------------
.subckt sullcvco_bank tankp tankn code0 code1 code2 code3 vtune vbh vss

* bias inverters on vbh
xi0p  bias0 code0 vbh   vbh       sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.68 as=0.68 pd=4.68 ps=4.68
xi0n  bias0 code0 vss   vss       sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.34 as=0.34 pd=2.68 ps=2.68
xi1p  bias1 code1 vbh   vbh       sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.68 as=0.68 pd=4.68 ps=4.68
xi1n  bias1 code1 vss   vss       sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.34 as=0.34 pd=2.68 ps=2.68
xi2p  bias2 code2 vbh   vbh       sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.68 as=0.68 pd=4.68 ps=4.68
xi2n  bias2 code2 vss   vss       sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.34 as=0.34 pd=2.68 ps=2.68
xi3p  bias3 code3 vbh   vbh       sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.68 as=0.68 pd=4.68 ps=4.68
xi3n  bias3 code3 vss   vss       sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.34 as=0.34 pd=2.68 ps=2.68

* bit 0
xu0   tankp tankn code0 bias0 vss sullcvco_bank_unit

* bit 1
xu1a  tankp tankn code1 bias1 vss sullcvco_bank_unit
xu1b  tankp tankn code1 bias1 vss sullcvco_bank_unit

* bit 2
xu2a  tankp tankn code2 bias2 vss sullcvco_bank_unit
xu2b  tankp tankn code2 bias2 vss sullcvco_bank_unit
xu2c  tankp tankn code2 bias2 vss sullcvco_bank_unit
xu2d  tankp tankn code2 bias2 vss sullcvco_bank_unit

* bit 3
xu3a  tankp tankn code3 bias3 vss sullcvco_bank_unit
xu3b  tankp tankn code3 bias3 vss sullcvco_bank_unit
xu3c  tankp tankn code3 bias3 vss sullcvco_bank_unit
xu3d  tankp tankn code3 bias3 vss sullcvco_bank_unit
xu3e  tankp tankn code3 bias3 vss sullcvco_bank_unit
xu3f  tankp tankn code3 bias3 vss sullcvco_bank_unit
xu3g  tankp tankn code3 bias3 vss sullcvco_bank_unit
xu3h  tankp tankn code3 bias3 vss sullcvco_bank_unit

* ----------------------------------------------------------------------------
* Varactor
* ----------------------------------------------------------------------------
* Gates are AC-coupled and held at vss so that the inversion step falls
* inside the vtune range. L = 0.15 um because the longer pfet_01v8 has a
* threshold near 1 V. The coupling MIM is five times the varactor maximum.
* The 10 kOhm bias settles the gate in 13 ns after the tank common mode
* steps at enable and costs under 2 % of the tank's Rp.
xcvp  tankp gatep                 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcvn  tankn gaten                 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xrvp  gatep vss   vss             sky130_fd_pr__res_high_po w=0.35 l=9.07
xrvn  gaten vss   vss             sky130_fd_pr__res_high_po w=0.35 l=9.07
xvarp vtune gatep vtune vbh       sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=27.2 as=27.2 pd=170.88 ps=170.88
xvarn vtune gaten vtune vbh       sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=27.2 as=27.2 pd=170.88 ps=170.88

.ends sullcvco_bank
