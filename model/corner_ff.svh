// ---------------------------------------------------------------------------------------------
// corner_ff.svh: real-number model parameters, ff corner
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
//   ring  osc bench, ff -40 C 1.89 V (build/signoff/ring.osc.ff): bands 0 and 7; bands 1-6 placed
//         between them in the tt shape (bench/dev/ring_tt.spice); Kvco: the tt figures scaled by
//         each band's frequency; drift from the search point of band 0 (754 MHz at 125 C);
//         fine step: middle of 0.44-1.07%; RING_KVDD_MHZ_V from bypass fmin against fmin
//   vwin  bench/vwin.spice, ff;  cp, lpf  bench/cp.spice, bench/dev/cp_lpf.spice, cp_locked (+18 ps
//         at N = 32), cp_preset.spice (1213 ns to 5 mV from 0.55 V on C1 + C2)
//   pfd   bench/pfd.spice, ff;  retime  bench/div2.spice, ff;  ldo  bench/ldo.spice; soft-start
//         taps: the tt modes bench scaled by vdd (they follow vdd)
//   not measured, placeholders: DLY_D2S_PS, DLY_DIV2_PS, every DLY_*_KVDD_PS_V, REG_TAU_NS
// ---------------------------------------------------------------------------------------------
`define CORNER_TEMP_C          -40.0
`define CORNER_VDD_V           1.89
`define RING_F_BAND0_MHZ       679.0
`define RING_F_BAND1_MHZ       746.5
`define RING_F_BAND2_MHZ       801.4
`define RING_F_BAND3_MHZ       848.2
`define RING_F_BAND4_MHZ       888.2
`define RING_F_BAND5_MHZ       922.5
`define RING_F_BAND6_MHZ       952.2
`define RING_F_BAND7_MHZ       979.6
`define RING_KVCO_BAND0_MHZ_V  1452.6
`define RING_KVCO_BAND1_MHZ_V  1182.6
`define RING_KVCO_BAND2_MHZ_V  1004.8
`define RING_KVCO_BAND3_MHZ_V  854.3
`define RING_KVCO_BAND4_MHZ_V  754.4
`define RING_KVCO_BAND5_MHZ_V  655.4
`define RING_KVCO_BAND6_MHZ_V  593.6
`define RING_KVCO_BAND7_MHZ_V  532.1
`define RING_FINE_STEP_PCT     0.75
`define RING_DRIFT_PCT_PER_C   0.067
`define RING_KVDD_BAND0_MHZ_V  618.6
`define RING_KVDD_BAND7_MHZ_V  618.6
`define VWIN_VLO_V             0.3970
`define VWIN_VHI_V             1.1023
`define VWIN_HYST_V            0.0218
`define VWIN_VMID_V            0.7516
`define CP_IUNIT_UA            0.4792
`define CP_QNET_FC             -0.276
`define CP_LEAK_NA             0.0002
`define CP_PRESET_R_KOHM       5.84
`define LPF_R_KOHM             24.38
`define LPF_C1_PF              42.41
`define LPF_C2_PF              1.76
`define PFD_RESET_PS           288.0
`define PFD_LW_DELAY_NS        1.55
`define DLY_D2S_PS             120.0
`define DLY_D2S_KVDD_PS_V      0.0
`define DLY_DIV2_PS            80.0
`define DLY_DIV2_KVDD_PS_V     0.0
`define DLY_RETIME_PS          201.0
`define DLY_RETIME_KVDD_PS_V   0.0
`define REG_VREG_V             1.4834
`define REG_SS0_V              0.7875
`define REG_SS1_V              1.0395
`define REG_SS2_V              1.281
`define REG_BYP_DROP_MV        22.0
`define REG_TAU_NS             300.0
