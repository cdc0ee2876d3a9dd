// ======================================================================
// dll_ctrl.sv  DLL sequencer, search, tracking and registers
// ======================================================================
`timescale 1ns/1ps

// CTRL register (address 0)
//   bit  field        reset  meaning
//   0    enable       1      sequencer runs; clearing it drops lock
//   1    auto_relock  0      loss of lock restarts the search
//   2    override     0      code held open-loop at OVERRIDE
//   3    restore      0      strobe, reads 0; tracking starts at OVERRIDE
//   6:4  k            3      single moves once every 2^k pairs
//   7    reserved     0
//
// STATUS register (address 1)
//   bit  field
//   0    lock
//   1    lol
//   2    search_fail
//   5:3  state
//   7:6  zero

module dll_ctrl (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic       reg_ack,
  output logic [7:0] reg_rdata,
  output logic [7:0] code,
  output logic       lock,
  output logic       lol
);

  // ====================================================================
  // Constants
  // ====================================================================

  localparam logic [2:0] ST_IDLE  = 3'd0;
  localparam logic [2:0] ST_WAIT  = 3'd1;
  localparam logic [2:0] ST_SCAN  = 3'd2;
  localparam logic [2:0] ST_SAR   = 3'd3;
  localparam logic [2:0] ST_TRACK = 3'd4;
  localparam logic [2:0] ST_HOLD  = 3'd5;
  localparam logic [2:0] ST_STOP  = 3'd6;

  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_STATUS   = 3'd1;
  localparam logic [2:0] ADDR_CODE     = 3'd2;
  localparam logic [2:0] ADDR_OVERRIDE = 3'd3;
  localparam logic [2:0] ADDR_LOCKCODE = 3'd4;
  localparam logic [2:0] ADDR_CLEAR    = 3'd5;

  localparam logic [2:0] WAIT_LAST     = 3'd7;    // 8 logic cycles
  localparam logic [4:0] SCAN_TOP      = 5'd15;   // bounds 0, 16, ..., 240, then 255
  localparam logic [4:0] SCAN_LAST     = 5'd16;
  localparam logic [7:0] GUARD_LOW     = 8'd8;    // one coarse step
  localparam logic [7:0] GUARD_HIGH    = 8'd240;
  localparam logic [7:0] LOCK_LOW      = 8'd10;   // GUARD_LOW + 2
  localparam logic [7:0] LOCK_HIGH     = 8'd237;  // GUARD_HIGH - 3, highest c + 1 at lock
  localparam logic [7:0] C_MAX         = 8'd254;  // c + 1 must fit in 8 bits
  localparam logic [4:0] SLEW_LIMIT    = 5'd24;
  localparam logic [3:0] INVERTED_LAST = 4'd11;   // twelve inverted splits

  // ====================================================================
  // Reset release
  // ====================================================================

  // Three stages, so that the request synchroniser below is valid on the
  // last edge before armed rises even when clk_logic was stopped during reset.
  logic rst_meta, rst_sync, armed;

  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n) {rst_meta, rst_sync} <= 2'b00;
    else        {rst_meta, rst_sync} <= {1'b1, rst_meta};

  always_ff @(posedge clk_logic or negedge rst_sync)
    if (!rst_sync) armed <= 1'b0;
    else           armed <= 1'b1;

  // ====================================================================
  // Detector synchroniser
  // ====================================================================

  // One flop only: the decision register is the second stage, which keeps
  // the decision latency at two logic cycles.
  logic pd_sync;

  always_ff @(posedge clk_logic or negedge rst_sync)
    if (!rst_sync) pd_sync <= 1'b0;
    else           pd_sync <= pd;

  // ====================================================================
  // Register port
  // ====================================================================

  logic       req_meta, req_sync, req_seen;
  logic       req_new;
  logic       wr_ctrl, wr_override, wr_clear;

  logic       ctrl_enable, ctrl_auto_relock, ctrl_override;
  logic [2:0] ctrl_k;
  logic       restore_strobe;
  logic [7:0] override_code;

  logic [2:0] state;
  logic [7:0] c;
  logic [7:0] lock_code;
  logic       lock_q, lol_q, fail_q;

  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n) {req_meta, req_sync} <= 2'b00;
    else        {req_meta, req_sync} <= {reg_req, req_meta};

  // Load the seen request while armed is low, so that a request left
  // standing across reset is taken as already served and not replayed.
  // A toggle of reg_req before armed rises is absorbed the same way, so the
  // controller waits three logic cycles after rst_n rises.
  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n)       req_seen <= 1'b0;
    else if (!armed)  req_seen <= req_sync;
    else if (req_new) req_seen <= req_sync;

  assign req_new     = armed && (req_sync != req_seen);
  assign reg_ack     = req_seen;
  assign wr_ctrl     = req_new && reg_we && (reg_addr == ADDR_CTRL);
  assign wr_override = req_new && reg_we && (reg_addr == ADDR_OVERRIDE);
  assign wr_clear    = req_new && reg_we && (reg_addr == ADDR_CLEAR);

  // Writable registers
  always_ff @(posedge clk_logic or negedge rst_sync)
    if (!rst_sync) begin
      ctrl_enable      <= 1'b1;
      ctrl_auto_relock <= 1'b0;
      ctrl_override    <= 1'b0;
      ctrl_k           <= 3'd3;
      restore_strobe   <= 1'b0;
      override_code    <= 8'd0;
    end else begin
      restore_strobe <= wr_ctrl && reg_wdata[3];
      if (wr_ctrl) begin
        ctrl_enable      <= reg_wdata[0];
        ctrl_auto_relock <= reg_wdata[1];
        ctrl_override    <= reg_wdata[2];
        ctrl_k           <= reg_wdata[6:4];
      end
      if (wr_override) override_code <= reg_wdata;
    end

  // Read data
  always_ff @(posedge clk_logic or negedge rst_sync)
    if (!rst_sync) reg_rdata <= 8'd0;
    else if (req_new && !reg_we)
      case (reg_addr)
        ADDR_CTRL:     reg_rdata <= {1'b0, ctrl_k, 1'b0, ctrl_override,
                                     ctrl_auto_relock, ctrl_enable};
        ADDR_STATUS:   reg_rdata <= {2'b00, state, fail_q, lol_q, lock_q};
        ADDR_CODE:     reg_rdata <= c;
        ADDR_OVERRIDE: reg_rdata <= override_code;
        ADDR_LOCKCODE: reg_rdata <= lock_code;
        default:       reg_rdata <= 8'd0;
      endcase

  // ====================================================================
  // Sequencer
  // ====================================================================

  logic [4:0] step;          // wait count, scan bound, SAR bit
  logic       settle;        // SAR trial waiting for its result
  logic       prev_late;     // scan result of the previous bound
  logic       phase;         // applied code is c + phase
  logic       vote_low;      // tracking vote of code c
  logic       stale;         // next vote pair predates the last move
  logic [6:0] interval;      // vote pairs left before the next count
  logic       agree;         // the last pair agreed
  logic       agree_up;
  logic       slewing;       // c steps every cycle on the pipelined vote
  logic       slew_up;
  logic       slew_blank;    // first slew cycle, its vote predates the slew
  logic [4:0] slew_moves;
  logic [3:0] inverted;      // inverted split votes in a row
  logic       lock_pending;  // restore waits for its first lock split

  logic [4:0] bound_index;
  logic [7:0] sar_trial, sar_result;
  logic [7:0] c_up, c_down, c_next;
  logic       agreeing, vote_up, at_end;
  logic       split_lock, split_inverted;
  logic       counted;

  assign bound_index = step - 5'd1;
  assign sar_trial   = c | (8'd1 << step[1:0]);
  assign sar_result  = pd_sync ? c : sar_trial;
  assign c_up        = c + 8'd1;
  assign c_down      = c - 8'd1;
  assign counted     = (interval == 7'd0);

  // A pair agrees when both codes read alike, and its move goes up when
  // both read early. In a slew the vote judges c + 1 going up and c going
  // down, so the same decode serves.
  assign agreeing = (vote_low == pd_sync);
  assign vote_up  = slewing ? slew_up : !pd_sync;
  assign at_end   = vote_up ? (c == C_MAX) : (c == 8'd0);
  assign c_next   = vote_up ? c_up : c_down;

  // pd = 1 means the feedback edge is late. Only c early with c + 1 late
  // is the one-period point, and the inverted split sits at 0.5 T or 1.5 T.
  assign split_lock     = !vote_low &&  pd_sync;
  assign split_inverted =  vote_low && !pd_sync;

  function automatic logic in_guard(input logic [7:0] center);
    return center < GUARD_LOW || center >= GUARD_HIGH - 8'd1;
  endfunction

  function automatic logic in_lock_range(input logic [7:0] center);
    return center >= LOCK_LOW && center < LOCK_HIGH;
  endfunction

  always_ff @(posedge clk_logic or negedge rst_sync) begin : sequencer
    logic drop;
    drop = 1'b0;

    if (!rst_sync) begin
      state        <= ST_WAIT;
      step         <= 5'd0;
      settle       <= 1'b0;
      prev_late    <= 1'b1;
      c            <= 8'd0;
      code         <= 8'd0;
      phase        <= 1'b0;
      vote_low     <= 1'b0;
      stale        <= 1'b0;
      interval     <= 7'd0;
      agree        <= 1'b0;
      agree_up     <= 1'b0;
      slewing      <= 1'b0;
      slew_up      <= 1'b0;
      slew_blank   <= 1'b0;
      slew_moves   <= 5'd0;
      inverted     <= 4'd0;
      lock_q       <= 1'b0;
      lock_pending <= 1'b0;
      lock_code    <= 8'd0;
      lol_q        <= 1'b0;
      fail_q       <= 1'b0;
    end else begin
      // Sticky flags, a new event wins over CLEAR
      if (wr_clear) begin
        lol_q  <= 1'b0;
        fail_q <= 1'b0;
      end

      // Mode overrides
      if (!ctrl_enable) begin
        state        <= ST_IDLE;
        lock_q       <= 1'b0;
        lock_pending <= 1'b0;
      end else if (ctrl_override) begin
        state        <= ST_HOLD;
        code         <= override_code;
        lock_q       <= 1'b0;
        lock_pending <= 1'b0;
      end else if (restore_strobe) begin
        // Restore: tracking from OVERRIDE, no search
        state        <= ST_TRACK;
        c            <= (override_code > C_MAX) ? C_MAX : override_code;
        code         <= (override_code > C_MAX) ? C_MAX : override_code;
        phase        <= 1'b0;
        stale        <= 1'b1;
        interval     <= 7'd0;
        agree        <= 1'b0;
        slewing      <= 1'b0;
        slew_blank   <= 1'b0;
        slew_moves   <= 5'd0;
        inverted     <= 4'd0;
        lock_q       <= 1'b0;
        lock_pending <= 1'b1;
      end else begin
        case (state)

          // Start of a search
          ST_IDLE, ST_HOLD: begin
            state  <= ST_WAIT;
            step   <= 5'd0;
            code   <= 8'd0;
            lock_q <= 1'b0;
          end

          // Start-up wait
          ST_WAIT: begin
            code   <= 8'd0;
            lock_q <= 1'b0;
            if (step[2:0] == WAIT_LAST) begin
              state     <= ST_SCAN;
              step      <= 5'd0;
              prev_late <= 1'b1;
            end else begin
              step <= step + 5'd1;
            end
          end

          // Pipelined range scan: bound step applied, bound step - 1 judged
          ST_SCAN: begin
            step <= step + 5'd1;
            // The top bound is the last code, so a crossing between 224
            // and 240 is still found. The SAR refuses the ends of that
            // segment and of the first that lie outside the lock range.
            if (step < SCAN_TOP) code <= {step[3:0] + 4'd1, 4'b0000};
            else if (step == SCAN_TOP) code <= 8'd255;
            if (step != 5'd0) begin
              prev_late <= pd_sync;
              if (pd_sync && !prev_late) begin
                if (bound_index == SCAN_LAST) begin
                  state    <= ST_STOP;
                  fail_q   <= 1'b1;
                end else begin
                  state  <= ST_SAR;
                  step   <= 5'd3;
                  settle <= 1'b1;
                  c      <= {bound_index[3:0] - 4'd1, 4'b0000};
                  code   <= {bound_index[3:0] - 4'd1, 4'b1000};
                end
              end else if (bound_index == SCAN_LAST) begin
                state    <= ST_STOP;
                fail_q   <= 1'b1;
              end
            end
          end

          // SAR: coarse bit then three fine bits, two cycles each
          ST_SAR: begin
            settle <= !settle;
            if (!settle) begin
              if (step == 5'd0) begin
                // Lock is taken two codes clear of either guard band, so
                // that a noisy pair at the lock point cannot carry c into it.
                if (!in_lock_range(sar_result)) begin
                  state  <= ST_STOP;
                  fail_q <= 1'b1;
                end else begin
                  state        <= ST_TRACK;
                  c            <= sar_result;
                  code         <= sar_result;
                  lock_code    <= sar_result;
                  lock_q       <= 1'b1;
                  lock_pending <= 1'b0;
                  phase        <= 1'b0;
                  stale        <= 1'b1;
                  interval     <= 7'd0;
                  agree        <= 1'b0;
                  slewing      <= 1'b0;
                  slew_blank   <= 1'b0;
                  slew_moves   <= 5'd0;
                  inverted     <= 4'd0;
                end
              end else begin
                if (!pd_sync) c <= sar_trial;
                code <= sar_result | (8'd1 << (step[1:0] - 2'd1));
                step <= step - 5'd1;
              end
            end
          end

          // Slew: the probe runs one code ahead of c going down and two
          // going up, and c follows each vote that keeps the direction.
          ST_TRACK: begin
            if (slewing) begin
              if (slew_blank) begin
                slew_blank <= 1'b0;
                slew_moves <= slew_moves + 5'd1;
                if (slew_up) code <= (code == 8'd255) ? code : code + 8'd1;
                else         code <= (code == 8'd0)   ? code : code - 8'd1;
              end else if (pd_sync == slew_up || at_end) begin
                slewing <= 1'b0;
                code    <= c;
                phase   <= 1'b0;
                stale   <= 1'b1;
                drop     = at_end && pd_sync != slew_up && (lock_q || lock_pending);
              end else begin
                c <= c_next;
                if (slew_up) code <= (c >= 8'd253) ? 8'd255 : c + 8'd3;
                else         code <= (c <= 8'd1)   ? 8'd0   : c - 8'd2;
                if (slew_moves != SLEW_LIMIT) slew_moves <= slew_moves + 5'd1;
                drop = lock_q && (slew_moves >= SLEW_LIMIT - 5'd1 || in_guard(c_next));
              end

            // Tracking: c and c + 1 alternate, a vote pair ends on phase 0
            end else begin
              phase <= !phase;
              if (phase) begin
                vote_low <= pd_sync;
                code     <= c;
              end else begin
                code <= c_up;
                // The first pair after a move holds a vote of the old code,
                // and at k = 0 it would repeat the correction.
                if (stale) begin
                  stale <= 1'b0;
                end else begin
                  interval <= counted ? 7'((8'd1 << ctrl_k) - 8'd1) : interval - 7'd1;
                  if (agreeing) begin
                    inverted <= 4'd0;
                    if (at_end) begin
                      agree <= 1'b0;
                      drop   = lock_q || lock_pending;
                    end else if (agree && agree_up == vote_up) begin
                      // Second agreeing pair in a row: the pair has judged
                      // c and c + 1, so c steps at once and the probe starts
                      // at the next code out.
                      agree      <= 1'b0;
                      slewing    <= 1'b1;
                      slew_up    <= vote_up;
                      slew_blank <= 1'b1;
                      slew_moves <= 5'd1;
                      c          <= c_next;
                      code       <= vote_up ? c + 8'd2 : c_down;
                      drop        = lock_q && in_guard(c_next);
                    end else begin
                      agree    <= 1'b1;
                      agree_up <= vote_up;
                      if (counted) begin
                        c     <= c_next;
                        code  <= vote_up ? c + 8'd2 : c;
                        stale <= 1'b1;
                        drop   = lock_q && in_guard(c_next);
                      end
                    end
                  end else if (split_lock) begin
                    // A restore whose lock point lies outside the lock range
                    // would wait there for good, so it is flagged.
                    agree    <= 1'b0;
                    inverted <= 4'd0;
                    if (lock_pending && in_lock_range(c)) begin
                      lock_q       <= 1'b1;
                      lock_pending <= 1'b0;
                    end else if (lock_pending) begin
                      drop = 1'b1;
                    end
                  end else if (split_inverted) begin
                    // No move is safe here, since down from 0.5 T runs to the
                    // end of the line and up from 1.5 T reaches 2 T. This also
                    // flags a restore that has not asserted lock yet.
                    agree <= 1'b0;
                    if (inverted == INVERTED_LAST) begin
                      inverted <= 4'd0;
                      drop      = lock_q || lock_pending;
                    end else begin
                      inverted <= inverted + 4'd1;
                    end
                  end
                end
              end
            end

            // Loss of lock
            if (drop) begin
              lock_q       <= 1'b0;
              lock_pending <= 1'b0;
              lol_q        <= 1'b1;
              if (ctrl_auto_relock) begin
                state <= ST_WAIT;
                step  <= 5'd0;
              end
            end
          end

          // Search failed: stopped until enable, override or restore
          default: begin
            state <= ST_STOP;
          end

        endcase
      end
    end
  end

  assign lock = lock_q;
  assign lol  = lol_q;

endmodule
