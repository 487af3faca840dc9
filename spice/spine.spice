* spine: the tile's clock spine, driven by d2s (clk_out) and ending in the tile's clock driver.
* 100 Ohm and 1 pF in all, as three RC sections of 33.3 Ohm and 0.333 pF, then a kit clkbuf_16
* whose output carries 100 fF of wire.
* Metal 4: sheet resistance 0.047 Ohm/sq (kit, typical), so 33.3 Ohm is 709 squares: W = 1 um,
* L = 709 um. The wire capacitance of each section is an estimate, lumped at its far end.
.subckt spine in out vdd vss
rs1 in s1 sky130_fd_pr__res_generic_m4 W=1 L=709
* wire load: 0.333 pF, first section
cs1 s1 vss 0.333p
rs2 s1 s2 sky130_fd_pr__res_generic_m4 W=1 L=709
* wire load: 0.333 pF, second section
cs2 s2 vss 0.333p
rs3 s2 s3 sky130_fd_pr__res_generic_m4 W=1 L=709
* wire load: 0.333 pF, third section
cs3 s3 vss 0.333p
* the tile's clock driver at the spine end
xbuf s3 vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_16
* wire load: 100 fF on the driver's output
cout out vss 100f
.ends
