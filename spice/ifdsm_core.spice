* ============================================================================
* ifdsm_core.spice             Bandpass delta-sigma modulator core
* ============================================================================

.include spice/res1.spice
.include spice/res2.spice

.subckt ifdsm_core VINP VINN VREFP VREFN VCM VCMI IBIAS CLK RST_N TEST_EN TONE
+ DOUT VDD VSS

* phases
xclk CLK RST_N p1 p1e p2 p2e w1a w1b w2a w2b xa xb lat VDD VSS clkgen

* bias
xbias IBIAS vbp vbpc vbnc vbn VDD VSS bias

* resonators
xr1 VINP VINN y1p y1n VREFP VREFN VCM VCMI p1 p1e p2 p2e w1a w1b xa xb dp dn
+ TEST_EN TONE vbp vbpc vbnc vbn VDD VSS res1
xr2 y1p y1n y2p y2n VREFP VREFN VCM VCMI p1 p1e p2 p2e w2a w2b xa xb dp dn
+ vbp vbpc vbnc vbn VDD VSS res2

* quantiser, whose latch drives the DOUT pin
xq y2p y2n lat dp dn DOUT qb VDD VSS quant

.ends ifdsm_core
