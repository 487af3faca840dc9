* ------------------------------------------------------------------------------------------------
* spine.spice: the tile's clock spine and its driver
* ------------------------------------------------------------------------------------------------
* 100 Ohm and 1 pF in three sections. Metal 4 at 0.047 Ohm/sq (kit, typical): 33.3 Ohm is 709
* squares of 1 um. Each section's wire capacitance is an estimate, lumped at its far end.
.subckt spine in out vdd vss
rs1 in s1 sky130_fd_pr__res_generic_m4 W=1 L=709
* wire load, section 1
cs1 s1 vss 0.333p
rs2 s1 s2 sky130_fd_pr__res_generic_m4 W=1 L=709
* wire load, section 2
cs2 s2 vss 0.333p
rs3 s2 s3 sky130_fd_pr__res_generic_m4 W=1 L=709
* wire load, section 3
cs3 s3 vss 0.333p
* the tile's clock driver at the spine end
xbuf s3 vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_16
* driver's output wire
cout out vss 100f
.ends
