// ======================================================================
// dll_ctrl_cosim.sv  dll_ctrl on one input and one output vector
// ======================================================================
`timescale 1ns/1ps

// The vlnggen shim gives d_cosim pin p the vector bit (width - 1 - p), so
// each bus is laid in reversed bit order here. The pin lists of a d_cosim
// instance then name buses index-ascending, as the rest of the project does.
//
// Input vector din[15:0]
//   pin  bit     signal
//   0    15      clk_logic
//   1    14      rst_n
//   2    13      pd
//   3    12      reg_req
//   4    11      reg_we
//   5    10      reg_addr[0]
//   6    9       reg_addr[1]
//   7    8       reg_addr[2]
//   8    7       reg_wdata[0]
//   ...  ...     ...
//   15   0       reg_wdata[7]
//
// Output vector dout[18:0]
//   pin  bit     signal
//   0    18      code[0]
//   ...  ...     ...
//   7    11      code[7]
//   8    10      lock
//   9    9       lol
//   10   8       reg_ack
//   11   7       reg_rdata[0]
//   ...  ...     ...
//   18   0       reg_rdata[7]

module dll_ctrl_cosim (
  input  logic [15:0] din,
  output logic [18:0] dout
);

  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [7:0] code;
  logic       reg_ack, lock, lol;

  // Bus bit reversal
  always_comb
    for (int i = 0; i < 8; i++) begin
      reg_wdata[i]  = din[7 - i];
      dout[18 - i]  = code[i];
      dout[7 - i]   = reg_rdata[i];
      if (i < 3) reg_addr[i] = din[10 - i];
    end

  assign dout[10] = lock;
  assign dout[9]  = lol;
  assign dout[8]  = reg_ack;

  dll_ctrl u_ctrl (
    .clk_logic (din[15]),
    .rst_n     (din[14]),
    .pd        (din[13]),
    .reg_req   (din[12]),
    .reg_we    (din[11]),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_ack   (reg_ack),
    .reg_rdata (reg_rdata),
    .code      (code),
    .lock      (lock),
    .lol       (lol)
  );

endmodule
