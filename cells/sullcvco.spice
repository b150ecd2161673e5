* ----------------------------------------------------------------------------
* sullcvco.spice  -  VCO top level, blocks and coil
* ----------------------------------------------------------------------------
.include sullcvco_coil.spice
.include sullcvco_core.spice
.include sullcvco_tail.spice
.include sullcvco_bank.spice
.include sullcvco_detector.spice
.include sullcvco_buffer.spice
.include sullcvco_divider.spice
.include sullcvco_test.spice

.subckt sullcvco vdd vss iref en code0 code1 code2 code3 vtune tm tsel clk div16 tclk ana

* tank
xcoil   tankp tankn vss                                      sullcvco_coil
xcore   tankp tankn tail vss                                 sullcvco_core
xtail   vdd vss iref en tail vbh vbn                         sullcvco_tail
xbank   tankp tankn code0 code1 code2 code3 vtune vbh vss    sullcvco_bank

* readout
xdet    tankp tankn det ref vbh vbn vdd vss                  sullcvco_detector
xbuf    tankp tankn en clk vbn vdd vss                       sullcvco_buffer
xdiv    clk en div16 divt vdd vss                            sullcvco_divider
xtest   det ref divt tm tsel ana tclk vdd vss                sullcvco_test

.ends sullcvco
