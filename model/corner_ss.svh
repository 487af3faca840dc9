// ---------------------------------------------------------------------------------------------
// corner_ss.svh: real-number model parameters, ss corner
// ---------------------------------------------------------------------------------------------
// Copied to model/ by make model-params from signoff sim signoff/chargetileclock.toml model --corner ss
// Written by model/fit.py from the model bench's block runs at this corner:
//   ring (model_ring.spice): rail 1.45 V moved to REG_VREG_V along the ring's supply gain; -40, 125 and 125 C
//   RING_DRIFT_PCT_PER_C: mean over the bands at fine 3 and the search point, the rail at each temperature's own regulated level
//   ldo and vwin (model_ldo.spice), loaded with the ring's current and slope
//   cp, lpf, pfd (model_pump.spice); d2s, div2, retime (model_delay.spice)
// ---------------------------------------------------------------------------------------------
`define CORNER_TEMP_C          125.0
`define CORNER_VDD_V           1.71
`define RING_F_BAND0_MHZ       162.784
`define RING_F_BAND1_MHZ       261.37
`define RING_F_BAND2_MHZ       437.072
`define RING_F_BAND3_MHZ       621.586
`define RING_F_BAND4_MHZ       744.082
`define RING_F_BAND5_MHZ       821.957
`define RING_F_BAND6_MHZ       871.504
`define RING_F_BAND7_MHZ       906.018
`define RING_KVCO_BAND0_MHZ_V  265.86
`define RING_KVCO_BAND1_MHZ_V  586.733
`define RING_KVCO_BAND2_MHZ_V  1048.49
`define RING_KVCO_BAND3_MHZ_V  976.332
`define RING_KVCO_BAND4_MHZ_V  809.91
`define RING_KVCO_BAND5_MHZ_V  780.61
`define RING_KVCO_BAND6_MHZ_V  703.983
`define RING_KVCO_BAND7_MHZ_V  712.417
`define RING_FINE_STEP_PCT     1.30131
`define RING_DRIFT_PCT_PER_C   0.0455385
`define RING_KVDD_BAND0_MHZ_V  138.08
`define RING_KVDD_BAND7_MHZ_V  951.903
`define VWIN_VLO_V             0.4897
`define VWIN_VHI_V             0.932818
`define VWIN_HYST_V            0.0222114
`define VWIN_VMID_V            0.712356
`define CP_IUNIT_UA            0.338759
`define CP_QNET_FC             0.409595
`define CP_LEAK_NA             -0.113413
`define CP_PRESET_R_KOHM       6.285
`define LPF_R_KOHM             23.1987
`define LPF_C1_PF              69.8013
`define LPF_C2_PF              2.2473
`define PFD_RESET_PS           140.52
`define PFD_LW_DELAY_NS        3.10534
`define DLY_D2S_PS             337.667
`define DLY_D2S_KVDD_PS_V      -94.4466
`define DLY_DIV2_PS            393.692
`define DLY_DIV2_KVDD_PS_V     -365.368
`define DLY_RETIME_PS          215.896
`define DLY_RETIME_KVDD_PS_V   -214.152
`define REG_VREG_V             1.42078
`define REG_SS0_V              0.777703
`define REG_SS1_V              0.992062
`define REG_SS2_V              1.20642
`define REG_BYP_DROP_MV        27.6
`define REG_TAU_NS             25.2521
