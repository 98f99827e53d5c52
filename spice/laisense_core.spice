* laisense core

.include laisense_input.spice
.include laisense_cells.spice

.subckt laisense_core VDD VSS SENSE SENSEK SUM VREF VSREF PREF PGATE IBP SWS SWD PDAB PDSB
+ IFLOOR_CODE2 IFLOOR_CODE1 IFLOOR_CODE0 IDAC_CODE1 IDAC_CODE0

* invert PDAB for the pull-downs
XPD_UP PD PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ minimum inverter, PDAB is static
XPD_DOWN PD PDAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum inverter

* join the blocks
XINPUT VDD VSS SENSE SENSEK SUM VSREF IBP PDAB PD laisense_input
XCELLS VDD VSS SUM VREF PREF PGATE IBP SWS SWD PDAB PD PDSB
+ IFLOOR_CODE2 IFLOOR_CODE1 IFLOOR_CODE0 IDAC_CODE1 IDAC_CODE0 laisense_cells

.ends laisense_core
