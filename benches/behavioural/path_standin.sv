// ======================================================================
// path_standin.sv  Behavioural pi, line and retime for the loop
// ======================================================================
`timescale 1ps/1ps

module path_standin (
  input  wire rxclk,
  input  wire code0,
  input  wire code1,
  input  wire code2,
  input  wire code3,
  input  wire code4,
  input  wire code5,
  input  wire code6,
  input  wire code7,
  output reg  dllclk
);

  // Plant delays in ps, each can be set by a plusarg of the same name
  integer t_pi    = 100;   // pi at fine 0
  integer t_fine  = 15;
  integer t_line  = 140;   // input tree and one stage, less the d_cosim delay
  integer t_stage = 120;
  integer t_shift = 0;     // plant offset for the end-of-line cases
  integer t_cq    = 60;    // retime clock to output and decode

  reg       linein;
  reg [7:0] code_r;

  initial begin
    void'($value$plusargs("t_pi=%d", t_pi));
    void'($value$plusargs("t_fine=%d", t_fine));
    void'($value$plusargs("t_line=%d", t_line));
    void'($value$plusargs("t_stage=%d", t_stage));
    void'($value$plusargs("t_shift=%d", t_shift));
    void'($value$plusargs("t_cq=%d", t_cq));
    $display("path_standin: t_pi %0d t_fine %0d t_line %0d t_stage %0d t_shift %0d t_cq %0d ps",
             t_pi, t_fine, t_line, t_stage, t_shift, t_cq);
    linein = 1'b0;
    dllclk = 1'b0;
    code_r = 8'd0;
  end

  // Retime on the falling edge of linein
  always @(negedge linein)
    code_r <= #(t_cq) {code7, code6, code5, code4, code3, code2, code1, code0};

  // Transport delays, fixed when an edge enters
  always @(rxclk)
    linein <= #(t_pi + t_fine * code_r[2:0]) rxclk;

  always @(linein)
    dllclk <= #(t_line + t_shift + t_stage * code_r[7:3]) linein;

endmodule
