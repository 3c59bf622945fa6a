// ------------------------------------------------------------------------------------------------
// todlc_div_model.sv   Divide-by-2, divide-by-2 and held divide-by-8
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_div_model
  import todlc_model_pkg::*;
(
  input  logic power,
  input  logic hold,
  input  real  release_s,
  input  real  jitter_s,
  input  int   reach_events,
  output real  phase_goal,
  output int   goal_events,
  output int   zero_events,
  output logic div
);

  // no oscillator edge awaited while held
  localparam real NO_GOAL = 1e15;

  logic            level;
  int              ticket;
  longint unsigned noise_state;

  initial begin
    level       = 1'b0;
    div         = 1'b0;
    phase_goal  = NO_GOAL;
    goal_events = 0;
    zero_events = 0;
    ticket      = 0;
    noise_state = 64'h9E37_79B9_7F4A_7C15;
  end

  // ----------------------------------------------------------------------------------------------
  // Counting
  // ----------------------------------------------------------------------------------------------
  // DIV changes every ndiv / 2 oscillator cycles, 2 x 2 x 8 / 2.
  function automatic void count_from_zero();
    zero_events++;
    phase_goal = 0.5 * ndiv;
    goal_events++;
  endfunction

  always @(reach_events) begin
    if (power && !hold) begin
      level = ~level;
      drive(level);
      phase_goal += 0.5 * ndiv;
      goal_events++;
    end
  end

  // ----------------------------------------------------------------------------------------------
  // Hold and release
  // ----------------------------------------------------------------------------------------------
  // Held, the divide-by-8 keeps DIV low. Its first rising edge comes release_s after HOLD falls,
  // and counting restarts from that edge.
  always @(posedge hold) begin
    ticket++;
    level = 1'b0;
    drive(level);
    phase_goal = NO_GOAL;
    goal_events++;
  end

  task automatic restart(int own);
    fork
      begin
        #(units(release_s));
        if (own == ticket && power && !hold) begin
          level = 1'b1;
          drive(level);
          count_from_zero();
        end
      end
    join_none
  endtask

  always @(negedge hold) begin
    ticket++;
    restart(ticket);
  end

  always @(power) begin
    ticket++;
    level = 1'b0;
    drive(level);
    if (power && !hold) count_from_zero();
    else begin
      phase_goal = NO_GOAL;
      goal_events++;
    end
  end

  // ----------------------------------------------------------------------------------------------
  // Output with random jitter
  // ----------------------------------------------------------------------------------------------
  // Jittered edges leave after a fixed 5 sigma so that a negative draw needs no edge in the past;
  // the loop takes up the fixed part as a static phase offset.
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1 = uniform();
    real u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  task automatic drive(logic value);
    real delay_s;
    if (jitter_s <= 0.0) begin
      div = value;
      return;
    end
    delay_s = gaussian();
    if (delay_s >  4.9) delay_s =  4.9;
    if (delay_s < -4.9) delay_s = -4.9;
    delay_s = (5.0 + delay_s) * jitter_s;
    fork
      begin
        #(units(delay_s));
        div = value;
      end
    join_none
  endtask

endmodule
