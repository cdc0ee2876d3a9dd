// ======================================================================
// plant.sv  Behavioural analog blocks fitted to one corner
// ======================================================================
`timescale 1ps/1fs

// Every delay is a transport delay fixed when an edge enters its block,
// so edges in flight keep the code that they entered with.

module plant (
  input  wire div_rstb,
  input  wire code0,
  input  wire code1,
  input  wire code2,
  input  wire code3,
  input  wire code4,
  input  wire code5,
  input  wire code6,
  input  wire code7,
  output reg  dq,
  output reg  clk_logic,
  output reg  pdq
);

  localparam integer CODES = 256;
  localparam integer FINES = 8;

  // ====================================================================
  // Fit
  // ====================================================================

  // d_cosim delays every output by output_delay, so dq, clk_logic and pdq
  // are scheduled that much early, and the DQ to CK phase is the fit's.
  real period, ck_start, output_delay;
  real t_rx, t_rxr, t_dqdrv, t_repdrv;
  real pd_offset, t_pd, t_div, retime_fine, retime_coarse;
  real path_rise [0:CODES-1];
  real path_fall [0:CODES-1];
  real pi_rise   [0:FINES-1];
  real pi_fall   [0:FINES-1];

  task automatic need(input string name, output real value);
    string pattern;
    pattern = {name, "=%f"};
    if (!$value$plusargs(pattern, value))
      $fatal(1, "plant: plusarg %s missing", name);
  endtask

  integer fd, i, got;
  string  tables;
  real    value;

  task read_value;
    begin
      got = $fscanf(fd, "%f", value);
      if (got != 1)
        $fatal(1, "plant: %s ends early", tables);
    end
  endtask

  initial begin
    need("period", period);
    need("ck_start", ck_start);
    need("output_delay", output_delay);
    need("t_rx", t_rx);
    need("t_rxr", t_rxr);
    need("t_dqdrv", t_dqdrv);
    need("t_repdrv", t_repdrv);
    need("pd_offset", pd_offset);
    need("t_pd", t_pd);
    need("t_div", t_div);
    need("retime_fine", retime_fine);
    need("retime_coarse", retime_coarse);

    // Tables in order: path rise, path fall, pi rise, pi fall
    tables = "plant.tables";
    fd = $fopen(tables, "r");
    if (fd == 0)
      $fatal(1, "plant: cannot open %s", tables);
    for (i = 0; i < CODES; i = i + 1) begin read_value; path_rise[i] = value; end
    for (i = 0; i < CODES; i = i + 1) begin read_value; path_fall[i] = value; end
    for (i = 0; i < FINES; i = i + 1) begin read_value; pi_rise[i] = value; end
    for (i = 0; i < FINES; i = i + 1) begin read_value; pi_fall[i] = value; end
    got = $fscanf(fd, "%f", value);
    if (got == 1)
      $fatal(1, "plant: %s holds more than %0d values", tables, 2 * CODES + 2 * FINES);
    $fclose(fd);

    $display("plant: fit loaded, period %.3f ps, loop at code 0 %.3f ps, at code 255 %.3f ps",
             period, path_rise[0] + t_repdrv + t_rxr, path_rise[CODES-1] + t_repdrv + t_rxr);
  end

  // ====================================================================
  // CK and receiver
  // ====================================================================

  // Edge times are computed from the edge count, so the period does not
  // accumulate femtosecond rounding. CK stays inside: as an output of this
  // instance it lost edges that fell within a picosecond of a DQ edge,
  // which is where a locked loop puts them, and as an input it arrived up
  // to a picosecond late. The deck records CK from a d_source with the
  // same edge times.
  integer ck_edges;
  reg     ck;
  reg     rxclk;

  initial begin
    ck = 1'b0;
    rxclk = 1'b0;
    ck_edges = 0;
    #(ck_start);
    forever begin
      ck = ~ck;
      ck_edges = ck_edges + 1;
      #(ck_start + ck_edges * period / 2 - $realtime);
    end
  end

  always @(ck)
    rxclk <= #(t_rx) ck;

  // ====================================================================
  // Interpolator, retime and line
  // ====================================================================

  // The fine code that an edge entered the interpolator with travels
  // beside it, so the line sees the old fine code on an edge that a
  // late retime splits.
  reg       linein, dllclk;
  reg [2:0] fine_r, fine_at_entry, fine_tag;
  reg [4:0] coarse_r;
  reg [2:0] fine_next;
  reg [4:0] coarse_next;
  real      pi_delay, line_delay;

  initial begin
    linein = 1'b0;
    dllclk = 1'b0;
    fine_r = 3'd0;
    coarse_r = 5'd0;
    fine_tag = 3'd0;
  end

  always @(rxclk) begin
    fine_at_entry = fine_r;
    pi_delay = rxclk ? pi_rise[fine_at_entry] : pi_fall[fine_at_entry];
    fine_tag <= #(pi_delay) fine_at_entry;
    linein   <= #(pi_delay) rxclk;
  end

  // Coarse and fine are taken together on the falling edge of linein
  always @(negedge linein) begin
    fine_next   = {code2, code1, code0};
    coarse_next = {code7, code6, code5, code4, code3};
    fine_r   <= #(retime_fine) fine_next;
    coarse_r <= #(retime_coarse) coarse_next;
  end

  always @(linein) begin
    if (linein)
      line_delay = path_rise[{coarse_r, fine_tag}] - pi_rise[fine_tag];
    else
      line_delay = path_fall[{coarse_r, fine_tag}] - pi_fall[fine_tag];
    dllclk <= #(line_delay) linein;
  end

  // ====================================================================
  // Drivers and replica
  // ====================================================================

  reg fbclk;

  initial begin
    dq = 1'b0;
    fbclk = 1'b0;
  end

  always @(dllclk) begin
    dq    <= #(t_dqdrv - output_delay) dllclk;
    fbclk <= #(t_repdrv + t_rxr) dllclk;
  end

  // ====================================================================
  // Detector
  // ====================================================================

  // q is rxclk as it was pd_offset before the rising edge of fbclk, read
  // from a copy of rxclk delayed by t_pd + pd_offset at t_pd after the edge.
  reg rx_seen, sample;

  initial begin
    pdq = 1'b0;
    rx_seen = 1'b0;
    sample = 1'b0;
  end

  always @(rxclk)
    rx_seen <= #(t_pd + pd_offset - output_delay) rxclk;

  always @(posedge fbclk)
    sample <= #(t_pd - output_delay) ~sample;

  always @(sample)
    pdq = rx_seen;

  // ====================================================================
  // Divider
  // ====================================================================

  // Ripple divide by 8 on rxclk_b, so clk_logic moves on every fourth
  // falling edge of rxclk.
  integer falls;

  initial begin
    clk_logic = 1'b0;
    falls = 0;
  end

  always @(negedge rxclk)
    if (div_rstb) begin
      falls = falls + 1;
      if (falls % 4 == 0)
        clk_logic <= #(t_div - output_delay) ~clk_logic;
    end

  always @(negedge div_rstb) begin
    falls = 0;
    clk_logic <= #(t_div - output_delay) 1'b0;
  end

endmodule
