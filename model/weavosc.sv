// weavosc real-number model
//
//   V_TH   = I_TH * R_T(code),   R_T(code) = R_FIX + sum of the segments whose TRIM bit is 0
//   t_half = C_EFF(V_TH) * V_TH / I_CH + T_D(V_TH),   f = 1 / (2 * t_half)
//
// C_EFF and T_D are tables over V_TH (three points, linear between, held beyond):
// the loaded node's capacitance and the decision delay both move with the
// threshold. Parameters are one operating point (process, supply, temperature),
// from the block runs of the model bench; the defaults are the typical corner
// (`signoff sim signoff/weavosc.toml model --corner tt`, every cell extracted, release 0.6).
// CLK stops low below VDD_ON; a new code takes effect at the next half period.
// EN (release 0.5): a CLK rise that sees EN low, with EN still low at the fall,
// ends the clock at that fall, so CLK stops low at the first fall after EN falls
// (a period later when EN falls while CLK is high), as weavosc_en does; EN high,
// with VDD up, starts CLK with a rise T_START after the later of EN's rise and
// VDD reaching VDD_ON (the enable bench's time to the first edge at tt).
`timescale 1ns / 1fs

module weavosc #(
    parameter real I_CH    = 3.98134e-06,  // charging current, each leg (A)
    parameter real I_TH    = 3.98124e-06,  // threshold current (A)
    parameter real R_FIX   = 38345.4,    // R_T at code 127 (ohm)
    parameter real R_SEG0  = 225.3,      // segment k, in R_T while TRIM[k] = 0 (ohm)
    parameter real R_SEG1  = 465.4,
    parameter real R_SEG2  = 946.2,
    parameter real R_SEG3  = 1906.0,
    parameter real R_SEG4  = 3821.9,
    parameter real R_SEG5  = 7651.7,
    parameter real R_SEG6  = 15329.0,
    parameter real VTH_LO  = 0.15266,    // table points of C_EFF and T_D (V)
    parameter real VTH_MID = 0.21245,
    parameter real VTH_HI  = 0.27347,
    parameter real C_LO    = 1.0619e-12, // C_EFF at the points (F)
    parameter real C_MID   = 1.05177e-12,
    parameter real C_HI    = 1.04566e-12,
    parameter real TD_LO   = 9.354e-09,    // T_D at the points (s)
    parameter real TD_MID  = 7.8428e-09,
    parameter real TD_HI   = 7.486e-09,
    parameter real VDD_ON  = 0.9,        // supply below which CLK stops (V)
    parameter real T_START = 1.23e-06    // EN's rise to the first CLK edge (s)
) (
    input  real        VDD,
    input  logic [6:0] TRIM,
    input  logic       EN,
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

  // running: CLK toggles; stop: a rise saw EN low; on_since: when EN and VDD last came up
  logic running, stop, up;
  realtime on_since, rose_at, en_rose;

  assign up = VDD >= VDD_ON && EN === 1'b1 && !$isunknown(TRIM);

  initial begin
    CLK = 1'b0;
    freq_hz = 0.0;
    running = 1'b0;
    stop = 1'b0;
    on_since = 0.0;
    rose_at = 0.0;
    en_rose = 0.0;
  end

  always @(posedge up) on_since = $realtime;
  always @(posedge EN) en_rose = $realtime;

  always begin
    if (VDD < VDD_ON || $isunknown(TRIM) || (!running && !up)) begin
      CLK = 1'b0;
      freq_hz = 0.0;
      running = 1'b0;
      @(VDD or TRIM or up);
    end else if (!running) begin
      // the start: CLK held low T_START from EN's (or VDD's) rise, then a rise;
      // #0 lets on_since take this time step's rise first
      #0;
      if ($realtime - on_since >= T_START * 1s) begin
        running = 1'b1;
        stop = 1'b0;
        CLK = 1'b1;
      end else begin
        fork
          #(T_START * 1s - ($realtime - on_since));
          @(VDD or TRIM or up);
        join_any
        disable fork;
      end
    end else begin
      t_half = half_period(TRIM);
      freq_hz = 0.5 / t_half;
      // t_half > 0 for any positive parameters
      /* verilator lint_off ZERODLY */
      #(t_half * 1s);
      /* verilator lint_on ZERODLY */
      if (!(VDD < VDD_ON || $isunknown(TRIM))) begin
        if (CLK == 1'b0) begin
          CLK = 1'b1;
          rose_at = $realtime;
          stop = EN !== 1'b1;
        end else begin
          CLK = 1'b0;
          // EN back high before the fall clears the stop, as in weavosc_en
          if (stop && EN !== 1'b1 && en_rose <= rose_at) begin
            running = 1'b0;
            freq_hz = 0.0;
          end
        end
      end
    end
  end

endmodule
