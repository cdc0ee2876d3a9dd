// ======================================================================
// reset_tb.sv  Unknown outputs of dll_ctrl after reset
// ======================================================================
`timescale 1ns/1ps

module reset_tb;

  localparam int HALF_NS = 10;
  localparam int CYCLES  = 600;

  logic       clk_logic = 1'b0;
  logic       clock_run = 1'b0;
  logic       rst_n     = 1'b1;
  logic       pd        = 1'b0;
  logic       reg_req   = 1'b0;
  logic       reg_we    = 1'b0;
  logic [2:0] reg_addr  = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_ack;
  logic [7:0] reg_rdata;
  logic [7:0] code;
  logic       lock, lol;

  dll_ctrl dut (
    .clk_logic (clk_logic),
    .rst_n     (rst_n),
    .pd        (pd),
    .reg_req   (reg_req),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_ack   (reg_ack),
    .reg_rdata (reg_rdata),
    .code      (code),
    .lock      (lock),
    .lol       (lol)
  );

  always begin
    #(HALF_NS);
    if (clock_run || clk_logic) clk_logic = !clk_logic;
  end

  // ====================================================================
  // Output check
  // ====================================================================

  logic [18:0] outputs;
  logic        checking = 1'b0;
  int          unknowns = 0;
  int          edges    = 0;

  assign outputs = {reg_ack, reg_rdata, code, lock, lol};

  task automatic check(input string where);
    int count;
    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    if (count != 0) begin
      unknowns += count;
      $display("note %0d unknown output bits %0s at %0t", count, where, $time);
    end
  endtask

  // Sampled after the edge, once the flops have settled
  always @(clk_logic)
    if (checking) begin
      #1;
      edges++;
      check("after a clock edge");
    end

  // ====================================================================
  // Stimulus
  // ====================================================================

  int seed = 7;

  // The detector toggles at random, as it does at the lock point
  always @(negedge clk_logic) pd <= $random(seed);

  task automatic random_accesses(input int cycles);
    repeat (cycles) begin
      @(negedge clk_logic);
      if (reg_ack === reg_req && ($random(seed) & 7) == 0) begin
        reg_we    = $random(seed);
        reg_addr  = $random(seed);
        reg_wdata = $random(seed);
        @(negedge clk_logic);
        reg_req = !reg_req;
      end
    end
  endtask

  task automatic reset_running;
    @(negedge clk_logic);
    rst_n = 1'b0;
    checking = 1'b1;
    #(8 * HALF_NS + HALF_NS / 2);
    rst_n = 1'b1;
  endtask

  // Reset asserted and released with the clock stopped low
  task automatic reset_stopped;
    if (clock_run) begin
      @(negedge clk_logic);
      clock_run = 1'b0;
    end
    #(3 * HALF_NS);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check("in reset with the clock stopped");
    #(4 * HALF_NS);
    rst_n = 1'b1;
    #(HALF_NS / 2);
    check("at release with the clock stopped");
    #(3 * HALF_NS);
    clock_run = 1'b1;
  endtask

  initial begin : stimulus
    string start;
    if (!$value$plusargs("start=%s", start) || !(start == "running" || start == "stopped")) begin
      $display("error +start=running or +start=stopped is required");
      $finish(0);
    end

    // Power-up, the flops unknown until the first reset
    if (start == "running") begin
      clock_run = 1'b1;
      repeat (3) @(negedge clk_logic);
      reset_running();
    end else begin
      reset_stopped();
    end
    random_accesses(CYCLES);

    // A request left standing across each kind of reset
    @(negedge clk_logic);
    reg_we    = 1'b1;
    reg_addr  = 3'd0;
    reg_wdata = 8'h00;
    reg_req   = !reg_req;
    reset_stopped();
    random_accesses(CYCLES);
    @(negedge clk_logic);
    reg_req = !reg_req;
    reset_running();
    random_accesses(CYCLES);

    $display("done %0d %0d", unknowns, edges);
    $finish(0);
  end

endmodule
