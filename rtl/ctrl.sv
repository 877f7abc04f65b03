// Start-up sequencer, band search, gain choice, lock detection and register block of the synthesizer.
module ctrl (
  input  logic       clk,             // REF
  input  logic       rst_n,
  input  logic       div,             // DIV from the divider
  input  logic       wide,            // PFD lock-window flag
  input  logic       reg_write,
  input  logic [2:0] reg_address,
  input  logic [7:0] reg_write_data,
  output logic [7:0] reg_read_data,
  output logic       bias_enable,     // EN of bias and regulator
  output logic       preset,
  output logic       pfd_enable,
  output logic [2:0] band,
  output logic [3:0] gain,            // GAIN<3:0>
  output logic [1:0] window,          // WIN<1:0>
  output logic [3:0] modulus,         // P<3:0> = N - 16
  output logic       lock,
  output logic       error
);

  `include "gain_table.svh"

  localparam int unsigned WAIT_CYCLES   = 160;
  localparam int unsigned SETTLE_CYCLES = 8;
  localparam int unsigned QUIET_CYCLES  = 32;
  localparam int unsigned WIDE_CYCLES   = 4;
  localparam int unsigned REACH         = 16;  // residual counts, 12.5% of frequency

  localparam logic [2:0] ADDRESS_CONTROL  = 3'd0;
  localparam logic [2:0] ADDRESS_N        = 3'd1;
  localparam logic [2:0] ADDRESS_BAND     = 3'd2;
  localparam logic [2:0] ADDRESS_GAIN     = 3'd3;
  localparam logic [2:0] ADDRESS_STATUS   = 3'd4;
  localparam logic [2:0] ADDRESS_CODES    = 3'd5;
  localparam logic [2:0] ADDRESS_RESIDUAL = 3'd6;

  // RESET SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // DIV domain
  logic [1:0] div_reset_sync;
  logic       div_reset_n;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_reset_n = div_reset_sync[1];

  // DIV CYCLE COUNTER
  // A free-running binary count in the DIV domain, passed to REF as Gray code so that a
  // sample taken mid-change is off by one count at most.
  logic [9:0] div_count, div_gray, gray_meta, gray_sync, div_sample;

  always_ff @(posedge div or negedge div_reset_n)
    if (!div_reset_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 10'd1;
      div_gray  <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < 10; i++) div_sample[i] = ^(gray_sync >> i);

  // REF WATCHDOG
  // REF toggles a flag every second cycle, so that a DIV clock down to half of REF still
  // sees every change, and the DIV domain watches it. Eight DIV cycles without a change
  // drop lock at once, and the flag stays set until the REF domain has gone back to its
  // wait, so that a search window that REF missed is never used.
  logic       ref_toggle;
  logic       ref_divide;
  logic [1:0] toggle_sync;
  logic       toggle_seen;
  logic [3:0] silent_cycles;
  logic       ref_missing;
  logic [1:0] active_sync;
  logic [1:0] missing_sync;
  logic       locked;
  logic       active;
  logic       active_registered;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ref_divide <= 1'b0;
      ref_toggle <= 1'b0;
    end else begin
      ref_divide <= ~ref_divide;
      if (ref_divide) ref_toggle <= ~ref_toggle;
    end

  // Activity crosses from a flop, because its decode of the state register can glitch
  // while several state bits change (COUNT to DECIDE is 0011 to 0100).
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) active_registered <= 1'b0;
    else          active_registered <= active;

  always_ff @(posedge div or negedge div_reset_n)
    if (!div_reset_n) begin
      toggle_sync   <= '0;
      toggle_seen   <= 1'b0;
      silent_cycles <= '0;
      ref_missing   <= 1'b0;
      active_sync   <= '0;
    end else begin
      toggle_sync <= {toggle_sync[0], ref_toggle};
      toggle_seen <= toggle_sync[1];
      active_sync <= {active_sync[0], active_registered};

      if (toggle_sync[1] != toggle_seen)   silent_cycles <= '0;
      else if (silent_cycles != 4'd8)      silent_cycles <= silent_cycles + 4'd1;

      if (silent_cycles == 4'd8)           ref_missing <= 1'b1;
      else if (!active_sync[1])            ref_missing <= 1'b0;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) missing_sync <= '0;
    else          missing_sync <= {missing_sync[0], ref_missing};

  // REGISTERS
  logic       enable;
  logic [4:0] n_value;
  logic       n_refused;
  logic       band_override;
  logic [2:0] band_forced;
  logic       gain_override;
  logic [3:0] gain_forced;
  logic       restart_request;
  logic [7:0] residual_signed;

  // WIN resets to code 1, the window that the lock runs of the model and the logic bench use,
  // so that a read-modify-write that sets enable keeps it.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable          <= 1'b0;
      window          <= 2'd1;
      n_value         <= 5'd24;
      n_refused       <= 1'b0;
      band_override   <= 1'b0;
      band_forced     <= 3'd4;
      gain_override   <= 1'b0;
      gain_forced     <= 4'd8;
      restart_request <= 1'b0;
    end else begin
      restart_request <= 1'b0;
      if (reg_write)
        case (reg_address)
          ADDRESS_CONTROL: begin
            enable <= reg_write_data[0];
            window <= reg_write_data[2:1];
          end
          ADDRESS_N:
            if (reg_write_data >= 8'd24 && reg_write_data <= 8'd29) begin
              n_value         <= reg_write_data[4:0];
              n_refused       <= 1'b0;
              restart_request <= 1'b1;
            end else begin
              n_refused <= 1'b1;
            end
          ADDRESS_BAND: begin
            band_override   <= reg_write_data[7];
            band_forced     <= reg_write_data[2:0];
            restart_request <= 1'b1;
          end
          ADDRESS_GAIN: begin
            gain_override <= reg_write_data[7];
            gain_forced   <= reg_write_data[3:0];
          end
          default: ;
        endcase
    end

  assign modulus = 4'(n_value - 5'd16);

  always_comb
    case (reg_address)
      ADDRESS_CONTROL:  reg_read_data = {5'd0, window, enable};
      ADDRESS_N:        reg_read_data = {3'd0, n_value};
      ADDRESS_BAND:     reg_read_data = {band_override, 4'd0, band_forced};
      ADDRESS_GAIN:     reg_read_data = {gain_override, 3'd0, gain_forced};
      ADDRESS_STATUS:   reg_read_data = {5'd0, n_refused, error, lock};
      ADDRESS_CODES:    reg_read_data = {gain, 1'b0, band};
      ADDRESS_RESIDUAL: reg_read_data = residual_signed;
      default:          reg_read_data = 8'd0;
    endcase

  // SEQUENCER
  typedef enum logic [3:0] {
    IDLE, WAIT, SETTLE, COUNT, DECIDE, CHOOSE, ACQUIRE, LOCKED, FAILED
  } state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [1:0]  step;              // search window 0 to 3
  logic [9:0]  count_start;
  logic [9:0]  count;
  logic [9:0]  best_error;        // |count - target| scaled to a 128-cycle window
  logic [2:0]  best_band;
  logic        best_full;         // best band counted in a 128-cycle window
  logic [9:0]  kept_count;        // kept band's own 128-cycle count
  logic [3:0]  gain_chosen;
  logic        full_window;
  logic [9:0]  scaled;
  logic        count_high;
  logic [9:0]  distance;
  logic        better;
  logic        keep_next_full;
  logic [9:0]  residual;
  logic [19:0] entry;

  assign full_window    = step >= 2'd2;
  assign scaled         = full_window ? count : {count[8:0], 1'b0};
  assign count_high     = scaled > 10'd128;
  assign distance       = count_high ? scaled - 10'd128 : 10'd128 - scaled;
  assign better         = (distance < best_error) || (distance == best_error && full_window);
  assign keep_next_full = better || best_full;
  assign residual       = (kept_count > 10'd128) ? kept_count - 10'd128 : 10'd128 - kept_count;
  assign entry          = gain_entry(n_value, best_band);

  // WIDE SYNCHRONISER
  // Outside lock the UP and DN activity that sets WIDE runs free of REF, and the PFD's
  // retiming flop can resolve late, so WIDE is taken as asynchronous. Lock detection counts
  // the synchronised flag, two cycles late.
  logic [1:0] wide_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) wide_sync <= '0;
    else          wide_sync <= {wide_sync[0], wide};

  // LOCK DETECTION
  logic [5:0] lock_timer;
  logic [9:0] lock_start;
  logic [9:0] lock_count;
  logic       count_valid;
  logic       count_near;
  logic [5:0] quiet;
  logic [2:0] wide_run;
  logic       lose_lock;

  assign count_near = (lock_count >= 10'd63) && (lock_count <= 10'd65);
  assign lose_lock  = (wide_run == 3'(WIDE_CYCLES)) || (count_valid && !count_near);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      timer       <= '0;
      step        <= '0;
      band        <= 3'd4;
      count_start <= '0;
      count       <= '0;
      best_error  <= '1;
      best_band   <= 3'd4;
      best_full   <= 1'b0;
      kept_count  <= '0;
      gain_chosen <= 4'd8;
      error       <= 1'b0;
      lock_timer  <= '0;
      lock_start  <= '0;
      lock_count  <= '0;
      count_valid <= 1'b0;
      quiet       <= '0;
      wide_run    <= '0;
    end else if (!enable) begin
      state <= IDLE;
      error <= 1'b0;
    end else if (restart_request || (active && missing_sync[1])) begin
      state <= WAIT;
      timer <= '0;
      error <= 1'b0;
    end else
      case (state)
        IDLE: begin
          timer <= '0;
          state <= WAIT;
        end

        // preset settles and bias starts
        WAIT: begin
          timer <= timer + 8'd1;
          if (timer == 8'(WAIT_CYCLES - 1)) begin
            step       <= band_override ? 2'd3 : 2'd0;
            band       <= band_override ? band_forced : 3'd4;
            best_band  <= band_forced;
            best_error <= '1;
            best_full  <= 1'b0;
            timer      <= '0;
            state      <= SETTLE;
          end
        end

        SETTLE: begin
          timer <= timer + 8'd1;
          if (timer == 8'(SETTLE_CYCLES - 1)) begin
            count_start <= div_sample;
            timer       <= '0;
            state       <= COUNT;
          end
        end

        COUNT: begin
          timer <= timer + 8'd1;
          if (timer == (full_window ? 8'd127 : 8'd63)) begin
            count <= div_sample - count_start;
            state <= DECIDE;
          end
        end

        // keep the nearest band, then step towards the target
        DECIDE: begin
          timer <= '0;
          step  <= step + 2'd1;
          state <= SETTLE;

          if (better || (full_window && band == best_band)) begin
            best_error <= distance;
            best_band  <= band;
            best_full  <= full_window;
          end
          if (full_window && (better || band == best_band))
            kept_count <= count;

          case (step)
            2'd0: band <= count_high ? 3'd2 : 3'd6;
            2'd1: band <= count_high ? band - 3'd1 : band + 3'd1;
            2'd2:
              if (band == 3'd1 && count_high) band <= 3'd0;
              else if (keep_next_full)        state <= CHOOSE;
              else                            band <= best_band;
            default: state <= CHOOSE;
          endcase
        end

        CHOOSE: begin
          band        <= best_band;
          gain_chosen <= gain_raise(entry[19:16], residual >= 10'(entry[15:8]), residual >= 10'(entry[7:0]));
          if (residual > 10'(REACH)) begin
            error <= 1'b1;
            state <= FAILED;
          end else begin
            lock_timer  <= '0;
            lock_start  <= div_sample;
            count_valid <= 1'b0;
            quiet       <= '0;
            wide_run    <= '0;
            state       <= ACQUIRE;
          end
        end

        // loop closed
        ACQUIRE, LOCKED: begin
          lock_timer  <= lock_timer + 6'd1;
          count_valid <= 1'b0;
          if (lock_timer == 6'd63) begin
            lock_start  <= div_sample;
            lock_count  <= div_sample - lock_start;
            count_valid <= 1'b1;
          end

          if (wide_sync[1]) quiet <= '0;
          else if (quiet != 6'(QUIET_CYCLES)) quiet <= quiet + 6'd1;

          if (!wide_sync[1]) wide_run <= '0;
          else if (wide_run != 3'(WIDE_CYCLES)) wide_run <= wide_run + 3'd1;

          if (state == ACQUIRE) begin
            if (count_valid && count_near && quiet == 6'(QUIET_CYCLES)) state <= LOCKED;
          end else if (lose_lock) begin
            timer <= '0;
            state <= WAIT;
          end
        end

        FAILED: ;

        default: state <= IDLE;
      endcase

  function automatic logic [3:0] gain_raise(input logic [3:0] base, input logic one, input logic two);
    logic [4:0] raised;
    raised = {1'b0, base} + (two ? 5'd2 : (one ? 5'd1 : 5'd0));
    return (raised > 5'd15) ? 4'd15 : raised[3:0];
  endfunction

  assign residual_signed = (kept_count > 10'd255) ? 8'd127 : 8'(kept_count - 10'd128);

  // OUTPUTS
  assign locked      = (state == LOCKED);
  assign active      = !(state == IDLE || state == WAIT || state == FAILED);
  assign lock        = locked && !ref_missing;
  assign gain        = gain_override ? gain_forced : gain_chosen;
  assign bias_enable = enable;
  assign preset      = !(state == ACQUIRE || state == LOCKED);
  assign pfd_enable  = (state == ACQUIRE || state == LOCKED);

endmodule
