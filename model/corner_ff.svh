// ---------------------------------------------------------------------------------------------
// corner_ff.svh: real-number model parameters, ff corner
// ---------------------------------------------------------------------------------------------
// Copied to model/ by make model-params from signoff sim signoff/chargetileclock.toml model --corner ff
// Written by model/fit.py from the model bench's block runs at this corner:
//   ring (model_ring.spice): rail 1.45 V moved to REG_VREG_V along the ring's supply gain; -40, -40 and 125 C
//   RING_DRIFT_PCT_PER_C: mean over the bands at fine 3 and the search point, the rail at each temperature's own regulated level
//   ldo and vwin (model_ldo.spice), loaded with the ring's current and slope
//   cp, lpf, pfd (model_pump.spice); d2s, div2, retime (model_delay.spice)
// ---------------------------------------------------------------------------------------------
`define CORNER_TEMP_C          -40.0
`define CORNER_VDD_V           1.89
`define RING_F_BAND0_MHZ       323.897
`define RING_F_BAND1_MHZ       481.36
`define RING_F_BAND2_MHZ       685.637
`define RING_F_BAND3_MHZ       916.407
`define RING_F_BAND4_MHZ       1149.58
`define RING_F_BAND5_MHZ       1330.79
`define RING_F_BAND6_MHZ       1471.58
`define RING_F_BAND7_MHZ       1572.22
`define RING_KVCO_BAND0_MHZ_V  394.756
`define RING_KVCO_BAND1_MHZ_V  667.328
`define RING_KVCO_BAND2_MHZ_V  995.594
`define RING_KVCO_BAND3_MHZ_V  1243.49
`define RING_KVCO_BAND4_MHZ_V  1312.02
`define RING_KVCO_BAND5_MHZ_V  1246.36
`define RING_KVCO_BAND6_MHZ_V  1169.58
`define RING_KVCO_BAND7_MHZ_V  1111.13
`define RING_FINE_STEP_PCT     0.677927
`define RING_DRIFT_PCT_PER_C   0.0300059
`define RING_KVDD_BAND0_MHZ_V  246.275
`define RING_KVDD_BAND7_MHZ_V  1584.59
`define VWIN_VLO_V             0.507791
`define VWIN_VHI_V             0.973381
`define VWIN_HYST_V            0.0231817
`define VWIN_VMID_V            0.742015
`define CP_IUNIT_UA            0.479883
`define CP_QNET_FC             0.0702909
`define CP_LEAK_NA             -1.96718e-06
`define CP_PRESET_R_KOHM       3.93
`define LPF_R_KOHM             17.069
`define LPF_C1_PF              55.0101
`define LPF_C2_PF              1.7635
`define PFD_RESET_PS           98.7712
`define PFD_LW_DELAY_NS        1.55565
`define DLY_D2S_PS             287.808
`define DLY_D2S_KVDD_PS_V      -48.2179
`define DLY_DIV2_PS            255.577
`define DLY_DIV2_KVDD_PS_V     -207.747
`define DLY_RETIME_PS          138.227
`define DLY_RETIME_KVDD_PS_V   -125.156
`define REG_VREG_V             1.48338
`define REG_SS0_V              0.730213
`define REG_SS1_V              0.98127
`define REG_SS2_V              1.23233
`define REG_BYP_DROP_MV        34.88
`define REG_TAU_NS             12.2835
