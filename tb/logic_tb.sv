// ======================================================================
// logic_tb.sv  dll_ctrl around the loop model's plant
// ======================================================================
`timescale 1ns/1ps

module logic_tb;

  // ====================================================================
  // Constants
  // ====================================================================

  localparam int CODES       = 256;
  localparam int PLANTS      = 4;
  localparam int CK_PER_TICK = 8;     // CK cycles per logic cycle
  localparam int HALF_NS     = 10;    // clk_logic half period
  localparam int ACK_LIMIT   = 16;    // logic cycles for one register access

  localparam logic [2:0] ADDR_CODE = 3'd2;

  // ====================================================================
  // Device
  // ====================================================================

  logic       clk_logic = 1'b0;
  logic       clock_run = 1'b1;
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

  // The clock stops low, so a stop never cuts a high phase short
  always begin
    #(HALF_NS);
    if (clock_run || clk_logic) clk_logic = !clk_logic;
  end

  // Logic cycles since reset release and since the last mark, and the
  // rises of lock and lol after the mark. The rises are taken 1 ns after
  // the clock edge, clear of the commands, which act on the falling edge.
  int   cycle     = 0;
  int   ticks     = 0;
  int   lock_rise = -1;
  int   lol_rise  = -1;
  logic lock_last = 1'b0;
  logic lol_last  = 1'b0;

  always @(posedge clk_logic) begin
    cycle = cycle + 1;
    ticks = ticks + 1;
    #1;
    if (lock === 1'b1 && lock_last !== 1'b1 && lock_rise < 0) lock_rise = ticks;
    if (lol === 1'b1 && lol_last !== 1'b1 && lol_rise < 0) lol_rise = ticks;
    lock_last = lock;
    lol_last  = lol;
  end

  task automatic restart_count;
    ticks     = 0;
    lock_rise = -1;
    lol_rise  = -1;
  endtask

  // ====================================================================
  // Plant
  // ====================================================================

  // Delays in fs, so that the detector is exact integer arithmetic
  int delay_fs  [0:PLANTS*CODES-1];
  int period_fs [0:PLANTS-1];
  int offset_fs [0:PLANTS-1];
  int high_fs   [0:PLANTS-1];
  int plants    = 0;
  int plant     = 0;
  int sigma_fs  = 0;
  int seed      = 0;
  int flips     [0:CODES-1];

  // Delay shift, a straight ramp from ramp_from_fs to ramp_to_fs over
  // ramp_cycles logic cycles from cycle ramp_start
  int ramp_from_fs = 0;
  int ramp_to_fs   = 0;
  int ramp_start   = 0;
  int ramp_cycles  = 1;

  // q = 1 while the feedback edge falls in rxclk's high phase
  function automatic logic detect(input int delay, input int period, input int offset, input int high);
    int phase;
    phase = (delay - offset) % period;
    if (phase < 0) phase += period;
    return phase < high;
  endfunction

  function automatic int shift_fs(input int at_cycle);
    longint done, step;
    done = at_cycle - ramp_start;
    if (done < 0) done = 0;
    if (done > ramp_cycles) done = ramp_cycles;
    step = (ramp_to_fs - ramp_from_fs) * done / ramp_cycles;
    return ramp_from_fs + int'(step);
  endfunction

  function automatic int skew_fs;
    return delay_fs[plant * CODES + code] + shift_fs(cycle) - period_fs[plant];
  endfunction

  // The detector output of a logic cycle reflects the code applied at
  // its start, as in the loop model. It is read 1 ns after the falling
  // edge, so that a command given at that edge already acts on it.
  always @(negedge clk_logic) begin : detector
    int   delay;
    logic clean, noisy;
    #1;
    if (^code === 1'bx) begin
      pd <= 1'b0;
    end else begin
      delay = delay_fs[plant * CODES + code] + shift_fs(cycle);
      clean = detect(delay, period_fs[plant], offset_fs[plant], high_fs[plant]);
      noisy = clean;
      if (sigma_fs != 0)
        noisy = detect(delay + $dist_normal(seed, 0, sigma_fs), period_fs[plant], offset_fs[plant],
                       high_fs[plant]);
      if (noisy != clean) flips[code] = flips[code] + 1;
      pd <= noisy;
    end
  end

  task automatic load_plants(input string path);
    int fd, count, period, offset, high, delay, expected, mismatches;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error cannot open plant file %0s", path);
      $finish(0);
    end
    count = $fscanf(fd, "%d\n", plants);
    if (count != 1 || plants < 1 || plants > PLANTS) begin
      $display("error plant file %0s has a bad plant count", path);
      $finish(0);
    end
    mismatches = 0;
    for (int p = 0; p < plants; p++) begin
      count = $fscanf(fd, "%d %d %d\n", period, offset, high);
      if (count != 3 || period <= 0 || high <= 0 || high >= period) begin
        $display("error plant %0d has a bad period line", p);
        $finish(0);
      end
      period_fs[p] = period;
      offset_fs[p] = offset;
      high_fs[p]   = high;
      for (int c = 0; c < CODES; c++) begin
        count = $fscanf(fd, "%d %d\n", delay, expected);
        if (count != 2) begin
          $display("error plant %0d is short at code %0d", p, c);
          $finish(0);
        end
        delay_fs[p * CODES + c] = delay;
        if (detect(delay, period_fs[p], offset_fs[p], high_fs[p]) !== expected[0])
          mismatches++;
      end
    end
    $fclose(fd);
    if (mismatches != 0) begin
      $display("error the detector differs from the model on %0d codes", mismatches);
      $finish(0);
    end
  endtask

  // ====================================================================
  // Checks
  // ====================================================================

  int    failures = 0;
  int    line     = 0;
  string action;

  task automatic fail(input string message);
    failures++;
    $display("fail line %0d (%0s): %0s", line, action, message);
  endtask

  task automatic tick;
    @(negedge clk_logic);
  endtask

  // ====================================================================
  // Register port
  // ====================================================================

  task automatic post(input logic we, input int addr, input int data);
    reg_we    = we;
    reg_addr  = addr[2:0];
    reg_wdata = data[7:0];
    tick();
    reg_req = !reg_req;
  endtask

  task automatic access(input logic we, input int addr, input int data, output int value);
    int waited;
    post(we, addr, data);
    waited = 0;
    do begin
      tick();
      waited++;
    end while (reg_ack !== reg_req && waited < ACK_LIMIT);
    if (reg_ack !== reg_req) fail($sformatf("no acknowledge for address %0d", addr));
    value = reg_rdata;
  endtask

  // ====================================================================
  // Case commands
  // ====================================================================

  task automatic do_reset(input int cycles, input int running);
    tick();
    rst_n = 1'b0;
    if (!running) clock_run = 1'b0;
    #(2 * HALF_NS * cycles + HALF_NS / 2);
    rst_n = 1'b1;
    restart_count();
    cycle = 0;
    if (!running) begin
      #(HALF_NS);
      clock_run = 1'b1;
    end
  endtask

  // Waits for a rise after the mark, counted in CK from the mark
  task automatic do_wait(input logic for_lol, input int limit_ck, input int model_ck,
                         input int lock_level);
    string what;
    int    rise, wrong_lock;
    what       = for_lol ? "lol" : "lock";
    rise       = for_lol ? lol_rise : lock_rise;
    wrong_lock = 0;
    while (rise < 0 && ticks * CK_PER_TICK <= limit_ck) begin
      tick();
      rise = for_lol ? lol_rise : lock_rise;
      if (rise < 0 && lock_level != 2 && lock !== lock_level[0]) wrong_lock++;
    end
    if (rise < 0 || rise * CK_PER_TICK > limit_ck) begin
      fail($sformatf("no %0s within %0d CK", what, limit_ck));
    end else begin
      $display("note %0s %0d CK", what, rise * CK_PER_TICK);
      if (model_ck >= 0 && rise * CK_PER_TICK != model_ck)
        fail($sformatf("%0s at %0d CK, the model at %0d CK", what, rise * CK_PER_TICK, model_ck));
    end
    if (wrong_lock != 0) fail($sformatf("lock left %0d for %0d cycles", lock_level, wrong_lock));
  endtask

  task automatic do_hold(input int cycles, input int lol_level);
    int         center, errors;
    logic [7:0] previous;
    access(1'b0, ADDR_CODE, 0, center);
    errors   = 0;
    previous = code;
    repeat (cycles) begin
      tick();
      if (!(code === center[7:0] || code === center[7:0] + 8'd1) || code === previous
          || lock !== 1'b1 || lol !== lol_level[0]) begin
        if (errors == 0)
          fail($sformatf("c = %0d, code %0d after %0d, lock %b, lol %b",
                         center, code, previous, lock, lol));
        errors++;
      end
      previous = code;
    end
    if (errors > 1) fail($sformatf("%0d cycles off the held code", errors));
  endtask

  task automatic do_levels(input int cycles, input int lock_level, input int lol_level);
    int errors;
    errors = 0;
    repeat (cycles) begin
      tick();
      if ((lock_level != 2 && lock !== lock_level[0]) || (lol_level != 2 && lol !== lol_level[0]))
        errors++;
    end
    if (errors != 0)
      fail($sformatf("lock or lol left %0d %0d for %0d cycles", lock_level, lol_level, errors));
  endtask

  task automatic do_code(input int value, input int cycles);
    int errors;
    errors = 0;
    repeat (cycles) begin
      tick();
      if (code !== value[7:0]) errors++;
    end
    if (errors != 0) fail($sformatf("code left %0d for %0d cycles", value, errors));
  endtask

  task automatic do_at(input int target);
    if (cycle > target) begin
      $display("error case line %0d waits for cycle %0d at cycle %0d", line, target, cycle);
      $finish(0);
    end
    while (cycle < target) tick();
  endtask

  task automatic do_ramp(input int to_fs, input int cycles);
    if (cycles < 1) begin
      $display("error case line %0d ramps over %0d cycles", line, cycles);
      $finish(0);
    end
    ramp_from_fs = shift_fs(cycle);
    ramp_to_fs   = to_fs;
    ramp_start   = cycle;
    ramp_cycles  = cycles;
  endtask

  // Skew of the applied code against its limit, with lock held and no
  // loss of lock. The settling time runs to the end of the last logic
  // cycle whose skew lies outside the limit, in CK from the mark.
  task automatic do_skew(input int limit_fs, input int cycles, input int limit_ck, input int model_ck);
    int last, errors, settle;
    last   = 0;
    errors = 0;
    repeat (cycles) begin
      tick();
      if (skew_fs() > limit_fs || skew_fs() < -limit_fs) last = ticks;
      if (lock !== 1'b1 || lol !== 1'b0) errors++;
    end
    settle = last == 0 ? 0 : (last + 1) * CK_PER_TICK;
    $display("note skew within %0d ps after %0d CK", limit_fs / 1000, settle);
    if (settle > limit_ck) fail($sformatf("skew outside %0d ps until %0d CK", limit_fs / 1000, settle));
    if (model_ck >= 0 && settle != model_ck)
      fail($sformatf("skew settles at %0d CK, the model at %0d CK", settle, model_ck));
    if (errors != 0) fail($sformatf("lock low or lol high for %0d cycles", errors));
  endtask

  // Lock rise after the loss of lock, both after the mark
  task automatic do_relock(input int limit_ck, input int model_ck);
    int after;
    while (lock_rise < 0 && ticks * CK_PER_TICK <= lol_rise * CK_PER_TICK + limit_ck) tick();
    if (lol_rise < 0) begin
      fail("relock without a loss of lock");
    end else if (lock_rise < 0 || lock_rise < lol_rise) begin
      fail($sformatf("no relock within %0d CK of the loss of lock", limit_ck));
    end else begin
      after = (lock_rise - lol_rise) * CK_PER_TICK;
      $display("note relock %0d CK after lol", after);
      if (after > limit_ck) fail($sformatf("relock %0d CK after lol", after));
      if (model_ck >= 0 && after != model_ck)
        fail($sformatf("relock %0d CK after lol, the model at %0d CK", after, model_ck));
    end
  endtask

  // ====================================================================
  // Interpreter
  // ====================================================================

  initial begin : interpreter
    string         plant_path, case_path;
    reg [8*16-1:0] word;
    int            fd, count, a, b, c, d, value;

    if (!$value$plusargs("plant=%s", plant_path) || !$value$plusargs("case=%s", case_path)) begin
      $display("error +plant= and +case= are required");
      $finish(0);
    end
    load_plants(plant_path);
    for (int i = 0; i < CODES; i++) flips[i] = 0;

    fd = $fopen(case_path, "r");
    if (fd == 0) begin
      $display("error cannot open case file %0s", case_path);
      $finish(0);
    end

    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %d %d %d %d\n", word, a, b, c, d);
      if (count <= 0) break;
      line++;
      action = $sformatf("%0s", word);
      if (count != 5) begin
        $display("error case line %0d is not a command and four numbers", line);
        $finish(0);
      end

      if (word == "reset") begin
        do_reset(a, b);
      end else if (word == "run") begin
        repeat (a) tick();
      end else if (word == "mark") begin
        tick();
        restart_count();
      end else if (word == "at") begin
        do_at(a);
      end else if (word == "switch") begin
        if (a < 0 || a >= plants) begin
          $display("error case line %0d names plant %0d of %0d", line, a, plants);
          $finish(0);
        end
        plant = a;
        restart_count();
      end else if (word == "ramp") begin
        do_ramp(a, b);
        restart_count();
      end else if (word == "skew") begin
        do_skew(a, b, c, d);
      end else if (word == "relock") begin
        do_relock(a, b);
      end else if (word == "force_lock") begin
        // White-box: lock is set where the rules never assert it, so that
        // the end-of-range rule can be reached.
        dut.lock_q = 1'b1;
      end else if (word == "noise") begin
        sigma_fs = a;
        seed     = b;
        for (int i = 0; i < CODES; i++) flips[i] = 0;
      end else if (word == "write") begin
        access(1'b1, a, b, value);
      end else if (word == "post") begin
        post(1'b1, a, b);
      end else if (word == "read") begin
        access(1'b0, a, 0, value);
        if ((value & c) != (b & c))
          fail($sformatf("address %0d reads 0x%02h, expected 0x%02h under mask 0x%02h",
                         a, value[7:0], b[7:0], c[7:0]));
      end else if (word == "range") begin
        access(1'b0, a, 0, value);
        $display("note address %0d reads %0d", a, value);
        if (value < b || value > c)
          fail($sformatf("address %0d reads %0d, expected %0d to %0d", a, value, b, c));
      end else if (word == "ack") begin
        if (reg_ack !== reg_req) fail($sformatf("reg_ack %b against reg_req %b", reg_ack, reg_req));
      end else if (word == "lock") begin
        do_wait(1'b0, a, b, c);
      end else if (word == "lol") begin
        do_wait(1'b1, a, b, c);
      end else if (word == "hold") begin
        do_hold(a, b);
      end else if (word == "levels") begin
        do_levels(a, b, c);
      end else if (word == "code") begin
        do_code(a, b);
      end else if (word == "flips") begin
        $display("note %0d flips at code %0d", flips[a], a);
        if (flips[a] < b) fail($sformatf("%0d flips at code %0d, at least %0d expected", flips[a], a, b));
      end else begin
        $display("error case line %0d has the unknown command %0s", line, action);
        $finish(0);
      end
    end
    $fclose(fd);

    $display("done %0d", failures);
    $finish(0);
  end

endmodule
