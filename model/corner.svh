// ---------------------------------------------------------------------------------------------
// corner.svh: loads one corner's parameter file once
// ---------------------------------------------------------------------------------------------
// Format: one `define a line, NAME then a plain real number (with a decimal point or exponent),
// an optional trailing // comment; lines starting with // are comments. The unit is the last
// part of each name. Every name listed here is required; the model reads no other.
// The model loads one file through model/corner.svh: iverilog +incdir+model
// -DPLL_CORNER='"DIR/corner_X.svh"'. PLL_CORNER is required: without it the include below
// names a file that does not exist, and the compile stops.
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
//   RING_KVDD_BAND0_MHZ_V, RING_KVDD_BAND7_MHZ_V
//                          ring frequency against its rail, band 0 and band 7 at fine 3 and vmid:
//                          the secant from the regulated rail to vdd (bypass); other bands on
//                          the line between them against their frequency (MHz/V)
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
//   LPF_C2_PF              capacitance on vctrl: loop filter C2, the ring's vctrl pin at the
//                          800 MHz lock point and the wire load (pF)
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
`ifndef PLL_CORNER_LOADED
`define PLL_CORNER_LOADED
`ifndef PLL_CORNER
`define PLL_CORNER "PLL_CORNER_not_defined.svh"
`endif
`include `PLL_CORNER
`endif
