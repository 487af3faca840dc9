// ---------------------------------------------------------------------------------------------
// corner_tt.svh: real-number model parameters, tt corner
// ---------------------------------------------------------------------------------------------
// Format: one `define a line, NAME then a plain real number (with a decimal point or exponent),
// an optional trailing // comment; lines starting with // are comments. The unit is the last
// part of each name. Every name below is required; the model reads no other.
// The model loads one file through model/corner.svh: iverilog +incdir+model
// -DPLL_CORNER='"DIR/corner_X.svh"' (default corner_tt.svh, found on the include path).
//
//   CORNER_TEMP_C          temperature of this corner (C)
//   CORNER_VDD_V           tile supply (V)
//   RING_F_BAND0_MHZ .. RING_F_BAND7_MHZ
//                          ring frequency of each band at fine 3, vctrl = VWIN_VMID_V, rail REG_VREG_V,
//                          CORNER_TEMP_C (MHz)
//   RING_KVCO_BAND0_MHZ_V .. RING_KVCO_BAND7_MHZ_V
//                          ring gain against vctrl near vmid, each band (MHz/V)
//   RING_FINE_STEP_PCT     frequency step of one fine leg, share of f (%)
//   RING_DRIFT_PCT_PER_C   frequency change at fixed codes and vctrl, share of f per C from
//                          CORNER_TEMP_C (%/C; positive: faster when hot)
//   RING_KVDD_MHZ_V        ring frequency against its rail (MHz/V)
//   VWIN_VLO_V             vctrl falling below this sets vlo (V, at rail REG_VREG_V)
//   VWIN_VHI_V             vctrl rising above this sets vhi (V, at rail REG_VREG_V)
//   VWIN_HYST_V            each comparator's hysteresis (V)
//   VWIN_VMID_V            vmid, the preset level (V, at rail REG_VREG_V); the ladder is
//                          ratiometric, so all four scale with the rail
//   CP_IUNIT_UA            pump current a unit of N at trim x1: Icp = CP_IUNIT_UA x N x trim (uA)
//   CP_QNET_FC             net charge into the filter a reference cycle at zero phase error, at
//                          N = 32 (fC; positive raises vctrl)
//   CP_LEAK_NA             pump output current with pump idle (nA; positive raises vctrl)
//   CP_PRESET_R_KOHM       resistance from the filter to vmid with preset on (kOhm)
//   LPF_R_KOHM             loop filter R, vctrl to c1 (kOhm)
//   LPF_C1_PF              loop filter C1, c1 to vss (pF)
//   LPF_C2_PF              loop filter C2, vctrl to vss (pF)
//   PFD_RESET_PS           both PFD outputs high at zero phase error (ps)
//   PFD_LW_DELAY_NS        first input edge to the lw sample (ns)
//   DLY_D2S_PS             ring edge to ck, d2s (ps)
//   DLY_D2S_KVDD_PS_V      d2s delay against vdd (ps/V)
//   DLY_DIV2_PS            ck to the first div2's q (ps)
//   DLY_DIV2_KVDD_PS_V     div2 delay against vdd (ps/V)
//   DLY_RETIME_PS          retime clock to q (ps)
//   DLY_RETIME_KVDD_PS_V   retime delay against vdd (ps/V)
//   REG_VREG_V             regulated rail, soft-start code 3 (V)
//   REG_SS0_V, REG_SS1_V, REG_SS2_V
//                          rail at soft-start codes 0, 1, 2 (V)
//   REG_BYP_DROP_MV        vdd minus rail in bypass (mV)
//   REG_TAU_NS             rail settling time constant after a tap or bypass change (ns)
//
// Typed in from schematic runs until the model bench fits them:
//   ring  osc bench, tt 27 C (build/signoff/ring.osc.tt): bands 0 and 7, fmin/bypass fmin for Kvdd;
//         bench/dev/ring_tt.spice (ideal 1.45 V rail, vctrl 0.75 V) for bands 1-6 and Kvco (0.70-0.80 V);
//         drift from design review R2 (tt, band 7, 746 MHz at -40 C, 867 MHz at 125 C);
//         fine step: middle of the osc bench's 0.84-1.31%
//   vwin  bench/vwin.spice, tt;  cp, lpf  bench/cp.spice, bench/dev/cp_lpf.spice, cp_locked (+8 ps
//         at N = 32), cp_preset.spice (1487 ns to 5 mV from 0.55 V on C1 + C2)
//   pfd   bench/pfd.spice, tt;  retime  bench/div2.spice, tt;  ldo  bench/ldo.spice and its modes bench
//   not measured, placeholders: DLY_D2S_PS, DLY_DIV2_PS, every DLY_*_KVDD_PS_V, REG_TAU_NS
// ---------------------------------------------------------------------------------------------
`define CORNER_TEMP_C          27.0
`define CORNER_VDD_V           1.8
`define RING_F_BAND0_MHZ       546.9
`define RING_F_BAND1_MHZ       606.0
`define RING_F_BAND2_MHZ       654.0
`define RING_F_BAND3_MHZ       695.0
`define RING_F_BAND4_MHZ       730.0
`define RING_F_BAND5_MHZ       760.0
`define RING_F_BAND6_MHZ       786.0
`define RING_F_BAND7_MHZ       810.0
`define RING_KVCO_BAND0_MHZ_V  1170.0
`define RING_KVCO_BAND1_MHZ_V  960.0
`define RING_KVCO_BAND2_MHZ_V  820.0
`define RING_KVCO_BAND3_MHZ_V  700.0
`define RING_KVCO_BAND4_MHZ_V  620.0
`define RING_KVCO_BAND5_MHZ_V  540.0
`define RING_KVCO_BAND6_MHZ_V  490.0
`define RING_KVCO_BAND7_MHZ_V  440.0
`define RING_FINE_STEP_PCT     1.0
`define RING_DRIFT_PCT_PER_C   0.091
`define RING_KVDD_BAND0_MHZ_V  500.0
`define RING_KVDD_BAND7_MHZ_V  500.0
`define VWIN_VLO_V             0.3991
`define VWIN_VHI_V             1.1029
`define VWIN_HYST_V            0.0217
`define VWIN_VMID_V            0.7527
`define CP_IUNIT_UA            0.4023
`define CP_QNET_FC             -0.103
`define CP_LEAK_NA             0.0002
`define CP_PRESET_R_KOHM       6.33
`define LPF_R_KOHM             28.00
`define LPF_C1_PF              47.99
`define LPF_C2_PF              2.00
`define PFD_RESET_PS           385.0
`define PFD_LW_DELAY_NS        2.18
`define DLY_D2S_PS             150.0
`define DLY_D2S_KVDD_PS_V      0.0
`define DLY_DIV2_PS            100.0
`define DLY_DIV2_KVDD_PS_V     0.0
`define DLY_RETIME_PS          255.0
`define DLY_RETIME_KVDD_PS_V   0.0
`define REG_VREG_V             1.4523
`define REG_SS0_V              0.75
`define REG_SS1_V              0.99
`define REG_SS2_V              1.22
`define REG_BYP_DROP_MV        25.5
`define REG_TAU_NS             300.0
