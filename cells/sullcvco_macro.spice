* ----------------------------------------------------------------------------
* sullcvco_macro.spice  -  drawn IP, every block but the coil
* ----------------------------------------------------------------------------
.include sullcvco_core.spice
.include sullcvco_tail.spice
.include sullcvco_restart.spice
.include sullcvco_bank.spice
.include sullcvco_detector.spice
.include sullcvco_buffer.spice
.include sullcvco_divider.spice
.include sullcvco_test.spice

.subckt sullcvco_macro vdd vss iref en pd code0 code1 code2 code3 vtune tm tsel clk div16 tclk ana
+ tankp tankn

* tank
xcore   tankp tankn tail vss                                 sullcvco_core
xtail   vdd vss iref en pd pdb d0 d0b byp cbias tail vbh vbn sullcvco_tail
xrest   pd pdb d0 d0b byp cbias vdd vss                      sullcvco_restart
xbank   tankp tankn code0 code1 code2 code3 vtune vbh vss    sullcvco_bank

* readout
xdet    tankp tankn det ref vbh vbn vdd vss                  sullcvco_detector
xbuf    tankp tankn en pd clk vbn vdd vss                    sullcvco_buffer
xdiv    clk en pd div16 divt vdd vss                         sullcvco_divider
xtest   det ref divt tm tsel pd ana tclk vdd vss             sullcvco_test

.ends sullcvco_macro
