// ---------------------------------------------------------------------------------------------
// corner_tt.svh: real-number model parameters, tt corner
// ---------------------------------------------------------------------------------------------
// Copied to model/ by make model-params from signoff sim signoff/chargetileclock.toml model --corner tt
// Written by model/fit.py from the model bench's block runs at this corner:
//   ring (model_ring.spice): rail 1.45 V moved to REG_VREG_V along the ring's supply gain; -40, 27 and 125 C
//   RING_DRIFT_PCT_PER_C: mean over the bands at fine 3 and the search point, the rail at each temperature's own regulated level
//   ldo and vwin (model_ldo.spice), loaded with the ring's current and slope
//   cp, lpf, pfd (model_pump.spice); d2s, div2, retime (model_delay.spice)
// ---------------------------------------------------------------------------------------------
`define CORNER_TEMP_C          27.0
`define CORNER_VDD_V           1.8
`define RING_F_BAND0_MHZ       227.856
`define RING_F_BAND1_MHZ       343.929
`define RING_F_BAND2_MHZ       511.613
`define RING_F_BAND3_MHZ       710.887
`define RING_F_BAND4_MHZ       894.224
`define RING_F_BAND5_MHZ       1020.63
`define RING_F_BAND6_MHZ       1111.47
`define RING_F_BAND7_MHZ       1172.96
`define RING_KVCO_BAND0_MHZ_V  312.502
`define RING_KVCO_BAND1_MHZ_V  570.352
`define RING_KVCO_BAND2_MHZ_V  918.755
`define RING_KVCO_BAND3_MHZ_V  1127.54
`define RING_KVCO_BAND4_MHZ_V  1069.52
`define RING_KVCO_BAND5_MHZ_V  998.992
`define RING_KVCO_BAND6_MHZ_V  916.75
`define RING_KVCO_BAND7_MHZ_V  892.163
`define RING_FINE_STEP_PCT     0.876489
`define RING_DRIFT_PCT_PER_C   0.0450384
`define RING_KVDD_BAND0_MHZ_V  182.417
`define RING_KVDD_BAND7_MHZ_V  1245.55
`define VWIN_VLO_V             0.498988
`define VWIN_VHI_V             0.953596
`define VWIN_HYST_V            0.0231972
`define VWIN_VMID_V            0.727485
`define CP_IUNIT_UA            0.402881
`define CP_QNET_FC             -0.138586
`define CP_LEAK_NA             -1.88044e-05
`define CP_PRESET_R_KOHM       4.952
`define LPF_R_KOHM             19.8871
`define LPF_C1_PF              62.205
`define LPF_C2_PF              1.99846
`define PFD_RESET_PS           124.637
`define PFD_LW_DELAY_NS        2.17698
`define DLY_D2S_PS             318.661
`define DLY_D2S_KVDD_PS_V      -73.9641
`define DLY_DIV2_PS            311.861
`define DLY_DIV2_KVDD_PS_V     -281.365
`define DLY_RETIME_PS          171.369
`define DLY_RETIME_KVDD_PS_V   -168.562
`define REG_VREG_V             1.45227
`define REG_SS0_V              0.752521
`define REG_SS1_V              0.98577
`define REG_SS2_V              1.21902
`define REG_BYP_DROP_MV        30.91
`define REG_TAU_NS             17.642
