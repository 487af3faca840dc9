# chargetileclock: review table

Each serious finding of the design review (chargetileclock: design review of the plan, "Serious
findings", D1-D12), the test or run that covers it in this project, and whether that test exists
now. "exists" means the bench or case is in the tree and runs in CI; its result is the sign-off
run's (signoff/pending lists what is unmet). "waits" names the part it waits for; those parts are
listed in signoff/pending under keys with no colon.

| finding | test or run that covers it | state |
|---|---|---|
| D1 temperature tracking vs drift | model bench: the ring's drift and the tracking reserve (asserted >= 1.2 x drift); rows ramp_lock, ramp_period | waits for the model bench |
| D2 range rows credit unused tuning | osc bench prints the search points search_b7_mhz and search_b0_mhz; the project's rows search_band7 and search_band0 at -40 and 125 C | exists |
| D3 loss of reference undetectable | logic bench case "loss of reference"; vctrl droop while held, in the model | waits for the logic and the model |
| D4 sequencer livelock or hang | logic bench cases "calibration fails" and "write during soft start"; div2 bench at ss in bypass | div2 bench exists (bench/div2.spice, development configuration bench/dev/digital.toml): toggles to 2.2 / 1.8 / 2.6 GHz at tt / ss / ff against 1.2 x the osc bench's fastest bypass frequency, 1.7 / 1.3 / 2.2 GHz (schematic); not a row of the sign-off configuration yet; the logic cases wait for the logic |
| D5 bypass write searched while the rail switched | logic bench case "bypass both ways" around the model's regulator | waits for the logic and the model |
| D6 supply-tone budget | ldo bench prints rejection at 0.1, 1 and 10 MHz at every corner; project rows ldo_rejection_100k, ldo_rejection_1m, ldo_rejection_10m_budget | exists |
| D7 feedback path on vdd left out | retime block in the transistor loop (spice/chargetileclock.spice, xret); the model's tone run with the delay-against-vdd bench | retime exists in the loop; the tone run waits for the model |
| D8 random jitter brick-wall bandwidth | the Python budget's noise-by-source plot and its known-answer test | waits for the model |
| D9 lock flag counted frequency only | lw from the PFD (bench/pfd.spice prints lw for 1 and 3 ns errors); the model's ramp and relock figures; logic case with a slip | pfd's lw exists; the rest waits for the logic and the model |
| D10 div8 count crossing at the ref edge | logic bench case with div8 edges 0-0.5 ns before ref; crossings in the flow's SDC | waits for the logic and the flow |
| D11 benches did not fit CI | one osc transient a corner and temperature; the loop bench's wall time at each step, printed as loop_wall_*_s and recorded in docs/run-times.md | exists |
| D12 preset could not hold vctrl | preset switches on vctrl and C1 in cp; bench/cp_preset.spice prints the preset settling time | exists (development configuration bench/dev/cp.toml): 1.2-1.9 us to within 5 mV, longer than the search's 1 us wait (schematic); the model's search with the fitted settling waits for the model |
