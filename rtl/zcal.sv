// Driver impedance calibration: comparator auto-zero, pull-down SAR at Vs code 12, pull-up SAR at every Vs code.

`timescale 1ns / 1ps

module zcal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  vs_wait,       // wclk, Vs from 0 V or a large step, before the auto-zero
  input  logic [7:0]  vs_step,       // wclk, from a one-code step to the first pull-up comparison
  input  logic [3:0]  settle,        // wclk, replica step of one or two codes to cmp_ck
  input  logic [4:0]  count_low,     // comparisons a decision at Vs codes 0-7
  input  logic [5:0]  vs_margin,     // trim steps, the Vs-present check
  input  logic [3:0]  vs_tries,
  input  logic [7:0]  watchdog,      // units of 256 wclk
  input  logic        trim_invert,
  input  logic        swap_check,
  input  logic [3:0]  swap_lsb,      // swap check distance, doubled at Vs codes 0-7
  input  logic [4:0]  read_index,
  output logic [5:0]  read_pu,
  input  logic [4:0]  drive_index,
  output logic [5:0]  drive_pu,
  output logic [4:0]  pd_code,
  output logic        busy,
  output logic        done,
  output logic        err,
  output logic        vs_timeout,
  output logic        watchdog_hit,
  output logic        sense_err,
  output logic        trim_rail,
  output logic [7:0]  sense_fails,
  output logic [4:0]  err_code,      // first Vs code with a rail error
  output logic        err_pd,        // that error was the pull-down
  output logic [4:0]  vsc,
  output logic [5:0]  pu,
  output logic [4:0]  pd,
  output logic        cal_en,
  output logic        cal_sel,
  output logic        cal_swap,
  output logic        cal_az,
  output logic        cal_half,
  output logic        cmp_ck,
  output logic [6:0]  cmp_trim,
  input  logic        cmp_q
);

  localparam logic [4:0] PD_VS_CODE = 5'd12;

  typedef enum logic [3:0] {
    IDLE, VS_WAIT, AUTO_ZERO, VS_CHECK, SAR_PD, STEP_WAIT, SAR_PU, NEXT_CODE, FINISH
  } phase_t;

  typedef enum logic [2:0] {
    BITS, RAIL_LOW, ROUND, SWAP_HIGH, SWAP_LOW
  } step_t;

  phase_t      phase;
  step_t       step;
  logic [31:0][5:0] pu_table;
  logic [4:0]  index;            // calibration order, code 12 first
  logic [2:0]  bit_index;
  logic [6:0]  sar;              // code under trial
  logic [6:0]  trim;             // auto-zeroed trim of this code
  logic [3:0]  tries;
  logic [7:0]  wait_count;
  logic [7:0]  step_count;       // from the last Vs code change
  logic [15:0] watch_count;
  logic        for_pd;           // the auto-zero precedes the pull-down SAR
  logic        window;           // the search runs in a window around the last code's result
  logic [6:0]  window_low;
  logic [1:0]  check_index;

  // COMPARISON ENGINE
  logic        comparing;
  logic [4:0]  settle_count;
  logic [4:0]  reps;
  logic [4:0]  ones;
  logic        alternate;
  logic        decided;
  logic [4:0]  ones_total;
  logic [4:0]  reps_total;

  // cmp_q is taken into answer alone, on the edge that lowers cmp_ck, and used one wclk later. A late answer near
  // balance can then upset only that flop, and the path from the pin is one flop's setup.
  logic        answer;
  logic        answer_new;       // answer holds a comparison not yet counted
  logic        answer_last;      // that comparison was the last of its decision

  assign decided    = answer_new && answer_last;
  assign ones_total = ones + 5'(answer);

  // DECISION COUNTS
  logic        low_code;
  logic [4:0]  n_rail;
  logic        majority, minority;

  assign low_code = vsc < 5'd8;
  assign n_rail   = low_code ? count_low : 5'd3;
  assign majority = {ones_total, 1'b0} > {1'b0, reps_total};
  assign minority = {ones_total, 1'b0} < {1'b0, reps_total};

  // The loop's sense does not move with Vs, so the swapped pair is taken on the pull-down and on the pull-up at
  // both ends and the middle of the common-mode range only.
  logic [6:0] swap_distance;
  logic       swap_here;
  assign swap_distance = low_code ? {2'd0, swap_lsb, 1'b0} : {3'd0, swap_lsb};
  assign swap_here     = swap_check && (phase == SAR_PD || vsc == 5'd0 || vsc == PD_VS_CODE || vsc == 5'd31);

  // TABLE READ
  assign read_pu  = pu_table[read_index];
  assign drive_pu = pu_table[drive_index];

  function automatic logic [4:0] code_at(input logic [4:0] i);
    if (i == 5'd0)
      code_at = PD_VS_CODE;
    else if (i <= PD_VS_CODE)
      code_at = i - 5'd1;
    else
      code_at = i;
  endfunction

  // SAR FULL SCALE
  logic [6:0] full_scale;

  always_comb
    case (phase)
      AUTO_ZERO: full_scale = 7'd127;
      SAR_PD:    full_scale = 7'd31;
      default:   full_scale = 7'd63;
    endcase

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      step         <= BITS;
      index        <= '0;
      bit_index    <= '0;
      sar          <= '0;
      trim         <= 7'd64;
      tries        <= '0;
      wait_count   <= '0;
      step_count   <= '0;
      watch_count  <= '0;
      for_pd       <= 1'b0;
      window       <= 1'b0;
      window_low   <= '0;
      check_index  <= '0;
      comparing    <= 1'b0;
      answer       <= 1'b0;
      answer_new   <= 1'b0;
      answer_last  <= 1'b0;
      settle_count <= '0;
      reps         <= '0;
      reps_total   <= '0;
      ones         <= '0;
      alternate    <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      err          <= 1'b0;
      vs_timeout   <= 1'b0;
      watchdog_hit <= 1'b0;
      sense_err    <= 1'b0;
      trim_rail    <= 1'b0;
      sense_fails  <= '0;
      err_code     <= '0;
      err_pd       <= 1'b0;
      pd_code      <= 5'd16;
      vsc          <= PD_VS_CODE;
      pu           <= 6'd32;
      pd           <= 5'd16;
      cal_en       <= 1'b0;
      cal_sel      <= 1'b0;
      cal_swap     <= 1'b0;
      cal_az       <= 1'b0;
      cal_half     <= 1'b0;
      cmp_ck       <= 1'b0;
      cmp_trim     <= 7'd64;
      for (int i = 0; i < 32; i++)
        pu_table[i] <= 6'd32;
    end else begin

      if (step_count != 0)
        step_count <= step_count - 8'd1;

      // comparator clock: settle, one high wclk, one low wclk between repeats
      // q is taken on the edge that lowers cmp_ck, one wclk after the decision started, which leaves the latch
      // about 4 ns beyond its 2 ns decision time to resolve a near-zero input.
      answer_new <= 1'b0;
      if (answer_new && !answer_last)
        ones <= ones_total;

      if (comparing) begin
        if (cmp_ck) begin
          cmp_ck      <= 1'b0;
          answer      <= cmp_q;
          answer_new  <= 1'b1;
          answer_last <= reps == 5'd1;
          if (reps == 5'd1)
            comparing <= 1'b0;
          else begin
            reps      <= reps - 5'd1;
            alternate <= ~alternate;
            if (phase == AUTO_ZERO && step == ROUND)
              cmp_trim <= trim == 7'd127 ? trim : trim + {6'd0, ~alternate};
          end
        end else if (settle_count == 0)
          cmp_ck <= 1'b1;
        else
          settle_count <= settle_count - 5'd1;
      end

      if (busy) begin
        watch_count <= watch_count + 16'd1;
        if (watch_count[15:8] >= watchdog && watchdog != 0) begin
          watchdog_hit <= 1'b1;
          vs_timeout   <= 1'b1;
          phase        <= FINISH;
          comparing    <= 1'b0;
          answer_new   <= 1'b0;
          cmp_ck       <= 1'b0;
        end
      end

      case (phase)

        IDLE: if (start) begin
          busy        <= 1'b1;
          done        <= 1'b0;
          err         <= 1'b0;
          vs_timeout  <= 1'b0;
          watchdog_hit <= 1'b0;
          sense_err   <= 1'b0;
          trim_rail   <= 1'b0;
          err_code    <= '0;
          err_pd      <= 1'b0;
          watch_count <= '0;
          tries       <= '0;
          index       <= '0;
          vsc         <= PD_VS_CODE;
          pu          <= 6'd32;
          pd          <= 5'd16;
          cal_en      <= 1'b1;
          wait_count  <= vs_wait;
          phase       <= VS_WAIT;
        end

        // full wait: Vs from 0 V, from a retry, or the large step down to code 0
        VS_WAIT: if (wait_count == 0) begin
          for_pd    <= index == 0;
          window    <= 1'b0;
          phase     <= AUTO_ZERO;
          step      <= BITS;
          cal_az    <= 1'b1;
          cal_sel   <= index != 0;
          cal_swap  <= 1'b0;
          cal_half  <= 1'b0;
          bit_index <= 3'd6;
          sar       <= 7'd64;
          cmp_trim  <= 7'd64;
          comparing <= 1'b1;
          settle_count <= wait_for(2'd0);
          reps      <= 5'd1;
          reps_total <= 5'd1;
          ones      <= '0;
        end else
          wait_count <= wait_count - 8'd1;

        // trim SAR with the inputs shorted; q = 1 means the trim is above the offset
        AUTO_ZERO: if (decided) begin
          if (step == BITS) begin
            logic [6:0] kept;
            kept = (majority ^ trim_invert) ? sar - (7'd1 << bit_index) : sar;
            if (bit_index == 0 && window && at_window_edge(kept, 7'd31, 7'd127)) begin
              window    <= 1'b0;
              bit_index <= 3'd6;
              sar       <= 7'd64;
              cmp_trim  <= 7'd64;
              start_compare(5'd1, 5'd0);
            end else if (bit_index == 0) begin
              trim      <= kept;
              step      <= ROUND;
              cmp_trim  <= kept;
              alternate <= 1'b0;
              start_compare(5'(low_code ? count_low : 5'd2), 5'd0);
            end else begin
              sar       <= kept + (7'd1 << (bit_index - 3'd1));
              cmp_trim  <= kept + (7'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
              start_compare(n_bit_next(bit_index - 3'd1), 5'd0);
            end
          end else begin
            // rounding: the trim alternates between T and T + 1, so the count decides at T + 1/2
            logic [6:0] rounded;
            logic       up;
            up = trim_invert ? majority : minority;
            rounded = (up && trim != 7'd127) ? trim + 7'd1 : trim;
            trim     <= rounded;
            cmp_trim <= rounded;
            cal_az   <= 1'b0;
            if (rounded == 7'd0 || rounded == 7'd127)
              trim_rail <= 1'b1;
            if (for_pd) begin
              cal_sel  <= 1'b0;
              if (tries != 4'd15 && tries < vs_tries) begin
                phase       <= VS_CHECK;
                check_index <= 2'd0;
                pd          <= 5'd0;
                cmp_trim    <= trim_invert ? trim_up(rounded) : trim_down(rounded);
                start_compare(5'd3, wait_for(2'd3));
              end else
                begin_sar(SAR_PD, 1'b0);
            end else
              phase <= STEP_WAIT;
          end
        end

        // Vs-present check: the pull-down at code 0, then at code 31, must be decided by more than the trim
        // margin in either direction. A missing Vs leaves every comparison at the offset.
        VS_CHECK: if (decided) begin
          if (majority != check_index[0]) begin
            tries    <= 4'd15;
            cmp_trim <= trim;
            begin_sar(SAR_PD, 1'b0);
          end else if (check_index != 2'd3) begin
            check_index <= check_index + 2'd1;
            pd          <= check_index[0] ? 5'd31 : pd;
            cmp_trim    <= (trim_invert ^ check_index[0]) ? trim_down(trim) : trim_up(trim);
            start_compare(5'd3, wait_for(2'd3));
          end else if (tries + 4'd1 >= vs_tries) begin
            vs_timeout <= 1'b1;
            phase      <= FINISH;
          end else begin
            tries      <= tries + 4'd1;
            wait_count <= vs_wait;
            phase      <= VS_WAIT;
          end
        end

        STEP_WAIT: if (step_count == 0) begin
          cal_sel <= 1'b1;
          begin_sar(SAR_PU, index >= 5'd2);
        end

        // replica SARs; q = 1 means the path's resistance is still too high, so the bit is kept
        SAR_PD, SAR_PU: if (decided) begin
          case (step)
            BITS: begin
              logic [6:0] kept;
              kept = majority ? sar : sar - (7'd1 << bit_index);
              if (bit_index == 0 && window && at_window_edge(kept, 7'd15, 7'd63)) begin
                begin_sar(SAR_PU, 1'b0);
              end else if (bit_index == 0) begin
                sar <= kept;
                if (kept == 0) begin
                  step <= RAIL_LOW;
                  set_code(7'd0, 1'b0);
                  start_compare(n_rail, wait_for(2'd0));
                end else begin
                  step <= ROUND;
                  set_code(kept, 1'b1);
                  start_compare(kept == full_scale ? n_rail : (low_code ? count_low : 5'd1), wait_for(2'd0));
                end
              end else begin
                sar       <= kept + (7'd1 << (bit_index - 3'd1));
                set_code(kept + (7'd1 << (bit_index - 3'd1)), 1'b0);
                bit_index <= bit_index - 3'd1;
                start_compare(n_bit_next(bit_index - 3'd1), wait_for(bit_extra(bit_index - 3'd1)));
              end
            end

            RAIL_LOW: begin
              if (!majority) begin
                finish_sar(7'd0, 1'b1);
              end else begin
                step <= ROUND;
                set_code(7'd0, 1'b1);
                start_compare(low_code ? count_low : 5'd1, wait_for(2'd0));
              end
            end

            ROUND: begin
              if (majority && sar == full_scale)
                finish_sar(sar, 1'b1);
              else begin
                logic [6:0] result;
                result = majority ? sar + 7'd1 : sar;
                sar <= result;
                if (swap_here && result + swap_distance <= full_scale) begin
                  step     <= SWAP_HIGH;
                  cal_swap <= 1'b1;
                  set_code(result + swap_distance, 1'b0);
                  start_compare(5'd1, wait_for(2'd2));
                end else if (swap_here && result >= swap_distance) begin
                  step     <= SWAP_LOW;
                  cal_swap <= 1'b1;
                  set_code(result - swap_distance, 1'b0);
                  start_compare(5'd1, wait_for(2'd2));
                end else
                  finish_sar(result, 1'b0);
              end
            end

            // swapped inputs invert the sense: high expects q = 1, low expects q = 0
            SWAP_HIGH: begin
              if (!majority)
                note_sense_fail();
              if (sar >= swap_distance) begin
                step <= SWAP_LOW;
                set_code(sar - swap_distance, 1'b0);
                start_compare(5'd1, wait_for(2'd2));
              end else
                finish_sar(sar, 1'b0);
            end

            SWAP_LOW: begin
              if (majority)
                note_sense_fail();
              finish_sar(sar, 1'b0);
            end

            default: ;
          endcase
        end

        NEXT_CODE: begin
          if (index == 5'd31) begin
            phase <= FINISH;
          end else begin
            index      <= index + 5'd1;
            vsc        <= code_at(index + 5'd1);
            step_count <= vs_step;
            if (index == 0) begin
              wait_count <= vs_wait;
              phase      <= VS_WAIT;
            end else begin : windowed_auto_zero
              logic [6:0] low;
              low = window_start(trim, 7'd16, 7'd96);
              for_pd     <= 1'b0;
              phase      <= AUTO_ZERO;
              step       <= BITS;
              cal_az     <= 1'b1;
              cal_sel    <= 1'b1;
              window     <= 1'b1;
              window_low <= low;
              bit_index  <= 3'd4;
              sar        <= low + 7'd16;
              cmp_trim   <= low + 7'd16;
              start_compare(5'd1, 5'd0);
            end
          end
        end

        FINISH: begin
          busy     <= 1'b0;
          done     <= !vs_timeout;
          cal_en   <= 1'b0;
          cal_az   <= 1'b0;
          cal_sel  <= 1'b0;
          cal_swap <= 1'b0;
          cal_half <= 1'b0;
          cmp_ck   <= 1'b0;
          comparing <= 1'b0;
          phase    <= IDLE;
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // STEP HELPERS
  // A search after the first codes starts from the last code's result and spans +-half of a window. A result on
  // the window's edge may lie beyond it, so the full search runs again unless that edge is the rail.
  function automatic logic [6:0] window_start(input logic [6:0] last, input logic [6:0] half, input logic [6:0] top);
    window_start = last < half ? 7'd0 : (last - half > top ? top : last - half);
  endfunction

  function automatic logic at_window_edge(input logic [6:0] kept, input logic [6:0] span, input logic [6:0] rail);
    at_window_edge = (kept == window_low && window_low != 0) || (kept == window_low + span && kept != rail);
  endfunction

  function automatic logic [6:0] trim_up(input logic [6:0] t);
    trim_up = t > 7'd127 - 7'(vs_margin) ? 7'd127 : t + 7'(vs_margin);
  endfunction

  function automatic logic [6:0] trim_down(input logic [6:0] t);
    trim_down = t < 7'(vs_margin) ? 7'd0 : t - 7'(vs_margin);
  endfunction

  // Replica settling: the residue of a code step falls by a factor of 4 in about one wclk at the replica's 4 to 5 ns
  // time constant, so each factor of 4 in the size of the step adds one wclk to SETTLE. The first comparison of a
  // SAR and the Vs-present check start from the auto-zero level or the other path and add 3, and the swapped pair,
  // whose sign flips, adds 2.
  function automatic logic [4:0] wait_for(input logic [1:0] extra);
    wait_for = {1'b0, settle} + {3'd0, extra} - 5'd1;
  endfunction

  function automatic logic [1:0] bit_extra(input logic [2:0] b);
    bit_extra = b >= 3'd3 ? 2'd2 : (b == 3'd2 ? 2'd1 : 2'd0);
  endfunction

  function automatic logic [4:0] n_bit_next(input logic [2:0] b);
    n_bit_next = b >= 3'd2 ? 5'd1 : (low_code ? count_low : 5'd3);
  endfunction

  task automatic start_compare(input logic [4:0] n, input logic [4:0] wait_cycles);
    comparing    <= 1'b1;
    settle_count <= wait_cycles;
    reps         <= n;
    reps_total   <= n;
    ones         <= '0;
  endtask

  task automatic set_code(input logic [6:0] code, input logic half);
    cal_half <= half;
    if (phase == SAR_PD)
      pd <= code[4:0];
    else
      pu <= code[5:0];
  endtask

  task automatic begin_sar(input phase_t which, input logic windowed);
    logic [6:0] low;
    low = window_start({1'b0, pu}, 7'd8, 7'd48);
    phase     <= which;
    step      <= BITS;
    window    <= windowed;
    cal_swap  <= 1'b0;
    cal_half  <= 1'b0;
    if (which == SAR_PD) begin
      bit_index <= 3'd4;
      sar       <= 7'd16;
      pd        <= 5'd16;
    end else if (windowed) begin
      window_low <= low;
      bit_index  <= 3'd3;
      sar        <= low + 7'd8;
      pu         <= 6'(low + 7'd8);
    end else begin
      bit_index <= 3'd5;
      sar       <= 7'd32;
      pu        <= 6'd32;
    end
    comparing    <= 1'b1;
    settle_count <= wait_for(2'd3);
    reps         <= 5'd1;
    reps_total   <= 5'd1;
    ones         <= '0;
  endtask

  task automatic note_sense_fail;
    sense_err <= 1'b1;
    if (sense_fails != 8'hff)
      sense_fails <= sense_fails + 8'd1;
  endtask

  task automatic finish_sar(input logic [6:0] result, input logic at_rail);
    cal_swap <= 1'b0;
    cal_half <= 1'b0;
    if (at_rail) begin
      if (!err) begin
        err_code <= vsc;
        err_pd   <= phase == SAR_PD;
      end
      err <= 1'b1;
    end
    if (phase == SAR_PD) begin
      pd      <= result[4:0];
      pd_code <= result[4:0];
      cal_az  <= 1'b1;
      cal_sel <= 1'b1;
      for_pd  <= 1'b0;
      window  <= 1'b0;
      phase   <= AUTO_ZERO;
      step    <= BITS;
      bit_index <= 3'd6;
      sar     <= 7'd64;
      cmp_trim <= 7'd64;
      comparing    <= 1'b1;
      settle_count <= wait_for(2'd0);
      reps         <= 5'd1;
      reps_total   <= 5'd1;
      ones         <= '0;
    end else begin
      pu              <= result[5:0];
      pu_table[vsc]   <= result[5:0];
      phase           <= NEXT_CODE;
    end
  endtask

endmodule
