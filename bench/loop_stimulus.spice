* ------------------------------------------------------------------------------------------------
* loop_stimulus.spice: reference, codes and hold around the level
* ------------------------------------------------------------------------------------------------
* reference: 25 MHz, 100 ps edges, first rising edge of ref at tref0 (the kit driver inverts)
vrefin refin 0 pulse({vdd} 0 {tref0} 100p 100p 19.9n 40n)

* band code 0 at the operating point, its value from 2 ns: the whole level's operating point
* converges from band 0 and not from band 7
vb0 band0 0 pwl(0 0 2n 0 2.1n {b0*vdd})
vb1 band1 0 pwl(0 0 2n 0 2.1n {b1*vdd})
vb2 band2 0 pwl(0 0 2n 0 2.1n {b2*vdd})
.include loop_level.spice

* fine bank: nfine legs on
vf1 fine1 0 {nfine >= 1 ? vdd : 0}
vf2 fine2 0 {nfine >= 2 ? vdd : 0}
vf3 fine3 0 {nfine >= 3 ? vdd : 0}
vf4 fine4 0 {nfine >= 4 ? vdd : 0}
vf5 fine5 0 {nfine >= 5 ? vdd : 0}
vf6 fine6 0 {nfine >= 6 ? vdd : 0}
vf7 fine7 0 {nfine >= 7 ? vdd : 0}
vpe pump_en 0 {vdd}

* filter held at vhold until topen
.include loop_hold.spice
