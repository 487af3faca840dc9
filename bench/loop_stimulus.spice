* chargetileclock: the closed loop's surroundings, shared by loop_op.spice and loop_run.spice.
* The whole level on transistors (ldo, pfd, cp, lpf, ring_core, d2s, spine, three div2, fbdiv as
* kit cells, retime, vwin) at N = 32, with the codes the band search leaves (loop_level.spice; band
* and fine found by the loop command's characterisation). vsup feeds the IP alone (its power);
* the reference's kit driver has a supply of its own. Parameters: b0 b1 b2 nfine tref0.
* 25 MHz reference, 100 ps edges, through a kit inverter (so the source is inverted); first edge
* at tref0
vrefin refin 0 pulse({vdd} 0 {tref0} 100p 100p 19.9n 40n)
* the band code is 0 at the operating point and steps to its value at 2 ns: the operating point of
* the whole level converges from band 0 and not from band 7 (doc/failures.md)
vb0 band0 0 pwl(0 0 2n 0 2.1n {b0*vdd})
vb1 band1 0 pwl(0 0 2n 0 2.1n {b1*vdd})
vb2 band2 0 pwl(0 0 2n 0 2.1n {b2*vdd})
.include loop_level.spice
* fine bank: nfine legs on (thermometer)
vf1 fine1 0 {nfine >= 1 ? vdd : 0}
vf2 fine2 0 {nfine >= 2 ? vdd : 0}
vf3 fine3 0 {nfine >= 3 ? vdd : 0}
vf4 fine4 0 {nfine >= 4 ? vdd : 0}
vf5 fine5 0 {nfine >= 5 ? vdd : 0}
vf6 fine6 0 {nfine >= 6 ? vdd : 0}
vf7 fine7 0 {nfine >= 7 ? vdd : 0}
vpe pump_en 0 {vdd}
