* ============================================================================
* ifdsm_core.spice             Bandpass delta-sigma modulator core
* ============================================================================

.include spice/res1.spice
.include spice/res2.spice

.subckt ifdsm_core VINP VINN VREFP VREFN VCM VCMI IBIAS CLK RST_N TEST_EN TONE
+ DOUT VDD VSS

* phases and bank lines
xclk CLK RST_N dp dn p1 p2 lat
+ p1a p1a_b p1b p1b_b p2a p2a_b p2b p2b_b p1ea p1eb p2ea p2eb
+ dpa dpa_b dna dna_b dpb dpb_b dnb dnb_b
+ w1sa w1sa_b w1sb w1sb_b w1xa w1xa_b w1xb w1xb_b
+ w2sa w2sa_b w2sb w2sb_b w2xa w2xa_b w2xb w2xb_b
+ w1sa_d w1sb_d w1xa_d w1xb_d w2sa_d w2sb_d w2xa_d w2xb_d VDD VSS clkgen

* bias
xbias IBIAS vbp vbpc vbnc vbn VDD VSS bias

* resonators
xr1 VINP VINN y1p y1n VREFP VREFN VCM VCMI p1 p2
+ p1a p1a_b p1b p1b_b p2a p2a_b p2b p2b_b p1ea p1eb p2ea p2eb
+ dpa dpa_b dna dna_b dpb dpb_b dnb dnb_b
+ w1sa w1sa_b w1sb w1sb_b w1xa w1xa_b w1xb w1xb_b
+ w1sa_d w1sb_d w1xa_d w1xb_d
+ TEST_EN TONE vbp vbpc vbnc vbn VDD VSS res1
xr2 y1p y1n y2p y2n VREFP VREFN VCM VCMI p1 p2
+ p1a p1a_b p1b p1b_b p2a p2a_b p2b p2b_b p1ea p1eb p2ea p2eb
+ dpa dpa_b dna dna_b dpb dpb_b dnb dnb_b
+ w2sa w2sa_b w2sb w2sb_b w2xa w2xa_b w2xb w2xb_b
+ w2sa_d w2sb_d w2xa_d w2xb_d
+ vbp vbpc vbnc vbn VDD VSS res2

* quantiser, whose latch drives the DOUT pin
xq y2p y2n lat dp dn DOUT qb VDD VSS quant

.ends ifdsm_core
