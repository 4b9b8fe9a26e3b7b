// weavosc real-number model
//
//   V_TH   = I_TH * R_T(code),   R_T(code) = R_FIX + sum of the segments whose TRIM bit is 0
//   t_half = C_EFF(V_TH) * V_TH / I_CH + T_D(V_TH),   f = 1 / (2 * t_half)
//
// C_EFF and T_D are tables over V_TH (three points, linear between, held beyond):
// the loaded node's capacitance and the decision delay both move with the
// threshold. Parameters are one operating point (process, supply, temperature),
// from the block runs of the model bench; the defaults are the typical corner
// (`signoff sim signoff/weavosc.toml model --corner tt`, every cell extracted, release 0.4).
// CLK stops low below VDD_ON; a new code takes effect at the next half period.
`timescale 1ns / 1fs

module weavosc #(
    parameter real I_CH    = 3.98204e-06,  // charging current, each leg (A)
    parameter real I_TH    = 3.98193e-06,  // threshold current (A)
    parameter real R_FIX   = 39146.6,    // R_T at code 127 (ohm)
    parameter real R_SEG0  = 195.9,      // segment k, in R_T while TRIM[k] = 0 (ohm)
    parameter real R_SEG1  = 405.1,
    parameter real R_SEG2  = 825.2,
    parameter real R_SEG3  = 1665.9,
    parameter real R_SEG4  = 3341.3,
    parameter real R_SEG5  = 6690.4,
    parameter real R_SEG6  = 13407.4,
    parameter real VTH_LO  = 0.15588,    // table points of C_EFF and T_D (V)
    parameter real VTH_MID = 0.20814,
    parameter real VTH_HI  = 0.26152,
    parameter real C_LO    = 1.05965e-12, // C_EFF at the points (F)
    parameter real C_MID   = 1.05094e-12,
    parameter real C_HI    = 1.04573e-12,
    parameter real TD_LO   = 9.0154e-09,    // T_D at the points (s)
    parameter real TD_MID  = 9.1249e-09,
    parameter real TD_HI   = 9.2185e-09,
    parameter real VDD_ON  = 0.9         // supply below which CLK stops (V)
) (
    input  real        VDD,
    input  logic [6:0] TRIM,
    output logic       CLK
);

  real r_t, v_th, c_eff, t_d, t_half;
  // present frequency, read by benches through the hierarchy
  /* verilator lint_off UNUSEDSIGNAL */
  real freq_hz;
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic real r_trim(input logic [6:0] code);
    r_trim = R_FIX;
    if (!code[0]) r_trim += R_SEG0;
    if (!code[1]) r_trim += R_SEG1;
    if (!code[2]) r_trim += R_SEG2;
    if (!code[3]) r_trim += R_SEG3;
    if (!code[4]) r_trim += R_SEG4;
    if (!code[5]) r_trim += R_SEG5;
    if (!code[6]) r_trim += R_SEG6;
  endfunction

  // linear between the table's points, held beyond them
  function automatic real over_vth(input real v, input real y_lo, input real y_mid, input real y_hi);
    if (v <= VTH_LO) over_vth = y_lo;
    else if (v <= VTH_MID) over_vth = y_lo + (y_mid - y_lo) * (v - VTH_LO) / (VTH_MID - VTH_LO);
    else if (v <= VTH_HI) over_vth = y_mid + (y_hi - y_mid) * (v - VTH_MID) / (VTH_HI - VTH_MID);
    else over_vth = y_hi;
  endfunction

  function automatic real half_period(input logic [6:0] code);
    r_t = r_trim(code);
    v_th = I_TH * r_t;
    c_eff = over_vth(v_th, C_LO, C_MID, C_HI);
    t_d = over_vth(v_th, TD_LO, TD_MID, TD_HI);
    half_period = c_eff * v_th / I_CH + t_d;
  endfunction

  initial begin
    CLK = 1'b0;
    freq_hz = 0.0;
  end

  always begin
    if (VDD < VDD_ON || $isunknown(TRIM)) begin
      CLK = 1'b0;
      freq_hz = 0.0;
      @(VDD or TRIM);
    end else begin
      t_half = half_period(TRIM);
      freq_hz = 0.5 / t_half;
      // t_half > 0 for any positive parameters
      /* verilator lint_off ZERODLY */
      #(t_half * 1s) CLK = ~CLK;
      /* verilator lint_on ZERODLY */
    end
  end

endmodule
