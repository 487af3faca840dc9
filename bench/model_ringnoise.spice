* ------------------------------------------------------------------------------------------------
* model_ringnoise.spice: noise current into op1 at the cycle's bias points
* ------------------------------------------------------------------------------------------------
* The ring core with each of its six outputs held by a source at one point of the running cycle;
* op1's source current passes vsense, and hsense turns it into 1 V per A, so that .noise of
* v(hs) is the noise current that the devices inject into op1 there. model_ringnoise_points.spice,
* written by the bench into its run folder, steps the holding sources through the points and runs
* .noise at each. Parameters: b0 b1 b2 nfine vc vrail.
vsup vdd 0 {vdd}
vr vrail 0 {vrail} ac 1
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vf1 fine1 0 {nfine >= 1 ? vdd : 0}
vf2 fine2 0 {nfine >= 2 ? vdd : 0}
vf3 fine3 0 {nfine >= 3 ? vdd : 0}
vf4 fine4 0 {nfine >= 4 ? vdd : 0}
vf5 fine5 0 {nfine >= 5 ? vdd : 0}
vf6 fine6 0 {nfine >= 6 ? vdd : 0}
vf7 fine7 0 {nfine >= 7 ? vdd : 0}
vvc vctrl 0 {vc}
xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ op1 op2 op3 on1 on2 on3 vrail 0 ring_core
vh1 h1 0 {vrail/2}
vsense h1 op1 0
hsense hs 0 vsense 1
vh2 op2 0 {vrail/2}
vh3 op3 0 {vrail/2}
vh4 on1 0 {vrail/2}
vh5 on2 0 {vrail/2}
vh6 on3 0 {vrail/2}
* default solver: KLU breaks .noise
.include model_ringnoise_points.spice
.end
