* chargetileclock: the codes of the closed-loop bench, as the sequencer leaves them after the band
* search at N = 32: pump trim x1, regulator on at full tap, not bypassed, preset off, counter out of
* reset with ratio 2 (divide by 4). Shared by the loop bench's decks; band and fine are the decks'.
vn24 n24 0 0
vn32 n32 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vpr preset 0 0
ven en 0 {vdd}
vbyp byp 0 0
vss0 ss0 0 {vdd}
vss1 ss1 0 {vdd}
vr0 ratio0 0 0
vr1 ratio1 0 {vdd}
* the counter's reset is released after 20 ns
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
