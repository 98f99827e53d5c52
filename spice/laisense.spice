* laisense top level

.include laisense_decimator.spice

.subckt laisense VDD VSS SENSE SENSEK IBIAS CLK PD IFLOOR_CODE2 IFLOOR_CODE1 IFLOOR_CODE0
+ IDAC_CODE1 IDAC_CODE0 BIT WORD2 WORD1 WORD0 READY

XBIAS VDD VSS IBIAS VREF VSREF VLH VLL PREF PGATE IBP IBO PDA PDAB WAKE WAKEB laisense_bias

XCORE VDD VSS SENSE SENSEK SUM VREF VSREF PREF PGATE IBP SWS SWD PDAB PDSB
+ IFLOOR_CODE2 IFLOOR_CODE1 IFLOOR_CODE0 IDAC_CODE1 IDAC_CODE0 laisense_core

* INM joins SUM here, and only here
XINT VDD VSS SUM SUM VINT VREF VLH VLL IBO PDA PDAB PDS PDSB laisense_integrator

XCMP VDD VSS VINT VREF CKC PDS Q QB laisense_comparator

XCLK VDD VSS CLK PD Q QB CKC CKD BIT SWS SWD PDA PDAB PDS PDSB WAKE WAKEB laisense_clocking

XDEC VDD VSS CKD PDA BIT WORD2 WORD1 WORD0 READY laisense_decimator
.ends laisense
