// ======================================================================
// register_port.sv  Controller stand-in for the transistor loop
// ======================================================================
`timescale 1ps/1ps

// The stand-in releases the logic's reset and writes OVERRIDE and CTRL
// (restore at k = 0) while the divider is held in reset. During those
// writes it clocks the logic with a boot clock four times as fast as CK
// (boot_clk, which the bench ORs with the divider's output), so the ten
// logic cycles of reset release and handshake take under three CK instead
// of 80. One more boot edge applies the restore; boot_clk then stays low,
// and div_rstb releases the divider settle_ck CK later, once the line has
// run on the restored code. From then on the logic runs on the divider
// alone.
//
// The module has no delays of its own: every output follows an input edge,
// since the co-simulation cannot step back from an event that it raised
// itself when ngspice rejects a time step.
//
// Address, data and the request toggle change together on a falling edge
// of the logic clock, half a cycle away from the logic's sampling edge.
// The logic uses them two edges later, after its request synchroniser, and
// each write waits for its acknowledge.

module register_port (
  input  wire clk_logic,
  input  wire reg_ack,
  input  wire ck,
  input  wire boot_ck,
  output wire boot_clk,
  output reg  div_rstb,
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

  integer release_ck;
  integer start_code;
  integer ctrl_value;
  integer settle_ck;
  integer edges;
  reg     booting;

  assign boot_clk = booting & boot_ck;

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
    if (!$value$plusargs("release_ck=%d", release_ck)) $fatal(1, "register_port: release_ck missing");
    if (!$value$plusargs("start_code=%d", start_code)) $fatal(1, "register_port: start_code missing");
    if (!$value$plusargs("ctrl=%d", ctrl_value))       $fatal(1, "register_port: ctrl missing");
    if (!$value$plusargs("settle_ck=%d", settle_ck))   $fatal(1, "register_port: settle_ck missing");
    booting  = 1'b1;
    div_rstb = 1'b0;
    rst_n    = 1'b0;
    reg_req = 1'b0;
    reg_we  = 1'b0;
    put(0, 0);
    reg_we  = 1'b0;

    // Reset release
    for (edges = 0; edges < release_ck; edges = edges + 1)
      @(posedge ck);
    @(negedge ck);
    rst_n = 1'b1;
    for (edges = 0; edges < ARM_EDGES; edges = edges + 1)
      @(posedge clk_logic);

    // Restore at the start code
    @(negedge clk_logic);
    write(ADDR_OVERRIDE, start_code);
    write(ADDR_CTRL, ctrl_value);
    reg_we = 1'b0;

    // The edge that applies the restore, then the divider alone. The boot
    // clock stops on its next falling edge, before it can clock the logic again.
    @(posedge clk_logic);
    @(negedge boot_ck);
    booting = 1'b0;
    $display("register_port: restore applied at %0t ps", $time);
    for (edges = 0; edges < settle_ck; edges = edges + 1)
      @(posedge ck);
    @(negedge ck);
    div_rstb = 1'b1;
    $display("register_port: divider released at %0t ps", $time);
  end

endmodule
