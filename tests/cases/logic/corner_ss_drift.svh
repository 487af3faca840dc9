// ---------------------------------------------------------------------------------------------
// corner_ss_drift.svh: slow, drifting ring for the logic bench
// ---------------------------------------------------------------------------------------------
// The first cut's slow corner (ss 125 C 1.71 V), typed in from its schematic runs: band 7 at
// 690.6 MHz, drift 0.124 %/C. It locks near vhi at N = 32 and can't reach 800 MHz at -40 C, so the
// logic bench's cases drift_step, drift_limit and cal_fail run the tracking and the failed search on
// it. The present design's slow corner is tests/cases/logic/corner_ss.svh (the model bench's fit).
//   ring  osc bench, ss 125 C 1.71 V: bands 0 and 7; bands 1-6 placed between them in the tt shape;
//         Kvco: the tt figures scaled by each band's frequency; drift from the search point of band
//         7 (549 MHz at -40 C); fine step: middle of 1.27-1.72%; supply gain: the tt figure
//   vwin  bench/vwin.spice, ss (the first window, 0.40 / 1.10 V);  cp, lpf  bench/cp.spice,
//         bench/dev/cp_lpf.spice;  pfd  bench/pfd.spice, ss;  ldo  bench/ldo.spice
//   not measured, placeholders: DLY_D2S_PS, DLY_DIV2_PS, every DLY_*_KVDD_PS_V, REG_TAU_NS
// ---------------------------------------------------------------------------------------------
`define CORNER_TEMP_C          125.0
`define CORNER_VDD_V           1.71
`define RING_F_BAND0_MHZ       455.2
`define RING_F_BAND1_MHZ       508.1
`define RING_F_BAND2_MHZ       551.0
`define RING_F_BAND3_MHZ       587.7
`define RING_F_BAND4_MHZ       619.0
`define RING_F_BAND5_MHZ       645.9
`define RING_F_BAND6_MHZ       669.1
`define RING_F_BAND7_MHZ       690.6
`define RING_KVCO_BAND0_MHZ_V  973.8
`define RING_KVCO_BAND1_MHZ_V  804.9
`define RING_KVCO_BAND2_MHZ_V  690.9
`define RING_KVCO_BAND3_MHZ_V  591.9
`define RING_KVCO_BAND4_MHZ_V  525.7
`define RING_KVCO_BAND5_MHZ_V  458.9
`define RING_KVCO_BAND6_MHZ_V  417.1
`define RING_KVCO_BAND7_MHZ_V  375.1
`define RING_FINE_STEP_PCT     1.5
`define RING_DRIFT_PCT_PER_C   0.124
`define RING_KVDD_BAND0_MHZ_V  500.0
`define RING_KVDD_BAND7_MHZ_V  500.0
`define VWIN_VLO_V             0.4004
`define VWIN_VHI_V             1.1036
`define VWIN_HYST_V            0.0214
`define VWIN_VMID_V            0.7535
`define CP_IUNIT_UA            0.3384
`define CP_QNET_FC             -0.011
`define CP_LEAK_NA             0.114
`define CP_PRESET_R_KOHM       7.02
`define LPF_R_KOHM             33.18
`define LPF_C1_PF              53.81
`define LPF_C2_PF              2.25
`define PFD_RESET_PS           503.0
`define PFD_LW_DELAY_NS        3.10
`define DLY_D2S_PS             200.0
`define DLY_D2S_KVDD_PS_V      0.0
`define DLY_DIV2_PS            130.0
`define DLY_DIV2_KVDD_PS_V     0.0
`define DLY_RETIME_PS          336.0
`define DLY_RETIME_KVDD_PS_V   0.0
`define REG_VREG_V             1.4209
`define REG_SS0_V              0.7125
`define REG_SS1_V              0.9405
`define REG_SS2_V              1.159
`define REG_BYP_DROP_MV        29.7
`define REG_TAU_NS             300.0
