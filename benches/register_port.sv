// ======================================================================
// register_port.sv  Controller stand-in for the transistor loop
// ======================================================================
`timescale 1ps/1ps

// Address, data and the request toggle change together on a falling edge of
// clk_logic, half a cycle away from the logic's sampling edge. The logic uses
// them two edges later, after its request synchroniser, and each write waits
// for its acknowledge, so the restore lands as early as reset release and
// the handshake allow.

module register_port (
  input  wire clk_logic,
  input  wire reg_ack,
  output reg  rst_n,
  output reg  reg_req,
  output reg  reg_we,
  output reg  reg_a0,
  output reg  reg_a1,
  output reg  reg_a2,
  output reg  reg_d0,
  output reg  reg_d1,
  output reg  reg_d2,
  output reg  reg_d3,
  output reg  reg_d4,
  output reg  reg_d5,
  output reg  reg_d6,
  output reg  reg_d7
);

  localparam integer ADDR_CTRL     = 0;
  localparam integer ADDR_OVERRIDE = 3;
  localparam integer ARM_EDGES     = 3;    // reset release and request synchroniser

  integer release_ps;
  integer start_code;
  integer ctrl_value;
  integer edges;

  task put(input integer address, input integer data);
    begin
      {reg_a2, reg_a1, reg_a0} = address[2:0];
      {reg_d7, reg_d6, reg_d5, reg_d4, reg_d3, reg_d2, reg_d1, reg_d0} = data[7:0];
      reg_we = 1'b1;
    end
  endtask

  task write(input integer address, input integer data);
    begin
      put(address, data);
      reg_req = !reg_req;
      @(negedge clk_logic);
      while (reg_ack != reg_req) @(negedge clk_logic);
      $display("register_port: wrote 0x%02h to %0d at %0t ps", data[7:0], address, $time);
    end
  endtask

  initial begin
    if (!$value$plusargs("release_ps=%d", release_ps)) $fatal(1, "register_port: release_ps missing");
    if (!$value$plusargs("start_code=%d", start_code)) $fatal(1, "register_port: start_code missing");
    if (!$value$plusargs("ctrl=%d", ctrl_value))       $fatal(1, "register_port: ctrl missing");
    rst_n   = 1'b0;
    reg_req = 1'b0;
    reg_we  = 1'b0;
    put(0, 0);
    reg_we  = 1'b0;

    // Reset release
    #(release_ps);
    rst_n = 1'b1;
    for (edges = 0; edges < ARM_EDGES; edges = edges + 1)
      @(posedge clk_logic);

    // Restore at the start code
    @(negedge clk_logic);
    write(ADDR_OVERRIDE, start_code);
    write(ADDR_CTRL, ctrl_value);
    reg_we = 1'b0;
  end

endmodule
