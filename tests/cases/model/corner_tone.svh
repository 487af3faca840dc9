// ---------------------------------------------------------------------------------------------
// corner_tone.svh: tt model with a supply-free feedback path, for the tone bench's test
// ---------------------------------------------------------------------------------------------
// The tt file that bench/model.py fitted on 2026-12-24 (signoff sim signoff/chargetileclock.toml
// model --corner tt, extracted ring core), copied with DLY_D2S_KVDD_PS_V, DLY_DIV2_KVDD_PS_V and
// DLY_RETIME_KVDD_PS_V set to 0, so that a tone on vdd moves only the output path's delay
// (tests/test_model_tone.py).
`define CORNER_TEMP_C          27.0
`define CORNER_VDD_V           1.8
`define RING_F_BAND0_MHZ       204.413
`define RING_F_BAND1_MHZ       314.161
`define RING_F_BAND2_MHZ       449.901
`define RING_F_BAND3_MHZ       598.813
`define RING_F_BAND4_MHZ       742.089
`define RING_F_BAND5_MHZ       856.311
`define RING_F_BAND6_MHZ       941.221
`define RING_F_BAND7_MHZ       1008.44
`define RING_KVCO_BAND0_MHZ_V  200.21
`define RING_KVCO_BAND1_MHZ_V  296.653
`define RING_KVCO_BAND2_MHZ_V  393.075
`define RING_KVCO_BAND3_MHZ_V  454.611
`define RING_KVCO_BAND4_MHZ_V  452.045
`define RING_KVCO_BAND5_MHZ_V  410.594
`define RING_KVCO_BAND6_MHZ_V  384.791
`define RING_KVCO_BAND7_MHZ_V  352.115
`define RING_FINE_STEP_PCT     0.683439
`define RING_DRIFT_PCT_PER_C   -0.0645332
`define RING_KVDD_BAND0_MHZ_V  166.292
`define RING_KVDD_BAND7_MHZ_V  1187.59
`define VWIN_VLO_V             0.499227
`define VWIN_VHI_V             0.952612
`define VWIN_HYST_V            0.0228541
`define VWIN_VMID_V            0.727204
`define CP_IUNIT_UA            0.402891
`define CP_QNET_FC             -0.156073
`define CP_LEAK_NA             -1.88044e-05
`define CP_PRESET_R_KOHM       4.976
`define LPF_R_KOHM             43.7459
`define LPF_C1_PF              39.1008
`define LPF_C2_PF              2.02397
`define PFD_RESET_PS           124.676
`define PFD_LW_DELAY_NS        2.17698
`define DLY_D2S_PS             311.101
`define DLY_D2S_KVDD_PS_V      0.0
`define DLY_DIV2_PS            311.855
`define DLY_DIV2_KVDD_PS_V     0.0
`define DLY_RETIME_PS          171.375
`define DLY_RETIME_KVDD_PS_V   0.0
`define REG_VREG_V             1.45171
`define REG_SS0_V              0.753866
`define REG_SS1_V              0.98648
`define REG_SS2_V              1.21909
`define REG_BYP_DROP_MV        40.01
`define REG_TAU_NS             21.6939
