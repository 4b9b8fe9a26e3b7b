// weavosc model frequency bench: the model's CLK timed at each code asked
//   +codes=N +c0=CODE +c1=CODE ...   prints "freq_hz_cCODE = F" per code
// every model parameter passes through (iverilog -Pweavosc_model_freq_tb.NAME=VALUE)
`timescale 1ns / 1fs

module weavosc_model_freq_tb #(
    parameter real I_CH    = 3.98134e-06,
    parameter real I_TH    = 3.98124e-06,
    parameter real R_FIX   = 38345.4,
    parameter real R_SEG0  = 225.3,
    parameter real R_SEG1  = 465.4,
    parameter real R_SEG2  = 946.2,
    parameter real R_SEG3  = 1906.0,
    parameter real R_SEG4  = 3821.9,
    parameter real R_SEG5  = 7651.7,
    parameter real R_SEG6  = 15329.0,
    parameter real VTH_LO  = 0.15266,
    parameter real VTH_MID = 0.21245,
    parameter real VTH_HI  = 0.27347,
    parameter real C_LO    = 1.0619e-12,
    parameter real C_MID   = 1.05177e-12,
    parameter real C_HI    = 1.04566e-12,
    parameter real TD_LO   = 9.354e-09,
    parameter real TD_MID  = 7.8428e-09,
    parameter real TD_HI   = 7.486e-09,
    parameter real T_START = 1.23e-06,
    parameter real VDD_V   = 1.2
);
  localparam int PERIODS = 16;

  real vdd = 0.0;
  logic [6:0] trim = 7'd64;
  wire clk;
  int n, code;
  realtime t0;

  weavosc #(
      .I_CH(I_CH), .I_TH(I_TH), .R_FIX(R_FIX),
      .R_SEG0(R_SEG0), .R_SEG1(R_SEG1), .R_SEG2(R_SEG2), .R_SEG3(R_SEG3),
      .R_SEG4(R_SEG4), .R_SEG5(R_SEG5), .R_SEG6(R_SEG6),
      .VTH_LO(VTH_LO), .VTH_MID(VTH_MID), .VTH_HI(VTH_HI),
      .C_LO(C_LO), .C_MID(C_MID), .C_HI(C_HI),
      .TD_LO(TD_LO), .TD_MID(TD_MID), .TD_HI(TD_HI), .T_START(T_START)
  ) u_osc (.VDD(vdd), .TRIM(trim), .EN(1'b1), .CLK(clk));

  initial begin
    if (!$value$plusargs("codes=%d", n)) $fatal(1, "no +codes=N");
    #10 vdd = VDD_V;
    for (int i = 0; i < n; i++) begin
      if (!$value$plusargs($sformatf("c%0d=%%d", i), code)) $fatal(1, "no +c%0d=CODE", i);
      if (code < 0 || code > 127) $fatal(1, "code %0d out of range", code);
      trim = code[6:0];
      // one whole period at the new code before timing
      @(posedge clk);
      @(posedge clk);
      t0 = $realtime;
      repeat (PERIODS) @(posedge clk);
      $display("freq_hz_c%0d = %.12e", code, PERIODS / (($realtime - t0) * 1.0e-9));
    end
    $finish;
  end
endmodule
