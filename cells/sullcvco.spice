* ----------------------------------------------------------------------------
* sullcvco.spice  -  VCO top level, drawn IP and coil
* ----------------------------------------------------------------------------
.include sullcvco_coil.spice
.include sullcvco_macro.spice
.include sullcvco_tracks.spice

.subckt sullcvco vdd vss iref en pd code0 code1 code2 code3 vtune tm tsel clk div16 tclk ana
xmacro  vdd vss iref en pd code0 code1 code2 code3 vtune tm tsel clk div16 tclk ana
+       tankp tankn                                          sullcvco_macro
xtracks tankp tankn coilp coiln                              sullcvco_tracks
xcoil   coilp coiln vss                                      sullcvco_coil
.ends sullcvco
