// ------------------------------------------------------------------------------------------------
// todlc_band_search.sv   Binary band search with neighbour check
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_band_search
  import todlc_logic_pkg::*;
(
  input  logic                   ckl,
  input  logic                   ckl_reset_n,
  input  logic                   clear,
  input  logic                   run,
  input  logic [COUNT_WIDTH-1:0] div_count,
  output logic [3:0]             band,
  output logic                   done,
  output logic                   fail
);

  typedef enum logic [1:0] {
    PHASE_SETTLE,
    PHASE_COUNT,
    PHASE_DONE
  } phase_t;

  phase_t                 phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [3:0]             trial;
  logic [1:0]             bit_index;
  logic                   neighbour;
  logic [3:0]             known_band;
  logic [COUNT_WIDTH-1:0] known_count;
  logic [COUNT_WIDTH-1:0] start_count;

  // ----------------------------------------------------------------------------------------------
  // Count and its distance from the target
  // ----------------------------------------------------------------------------------------------
  logic [COUNT_WIDTH-1:0] count;
  logic                   count_low;
  logic [COUNT_WIDTH-1:0] distance;
  logic [COUNT_WIDTH-1:0] known_distance;

  assign count          = div_count - start_count;
  assign count_low      = count < COUNT_TARGET[COUNT_WIDTH-1:0];
  assign distance       = count_low ? COUNT_TARGET[COUNT_WIDTH-1:0] - count
                                    : count - COUNT_TARGET[COUNT_WIDTH-1:0];
  assign known_distance = (known_count < COUNT_TARGET[COUNT_WIDTH-1:0])
                        ? COUNT_TARGET[COUNT_WIDTH-1:0] - known_count
                        : known_count - COUNT_TARGET[COUNT_WIDTH-1:0];

  // ----------------------------------------------------------------------------------------------
  // Next binary trial
  // ----------------------------------------------------------------------------------------------
  logic [3:0] next_trial;

  always_comb begin
    next_trial            = trial;
    next_trial[bit_index] = count_low;
    if (bit_index != 2'd0) next_trial[bit_index - 2'd1] = 1'b1;
  end

  // ----------------------------------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------------------------------
  // Band code 15 is the highest frequency, so a bit is kept while its count is short of 512. The
  // last binary trial is one band of the pair that straddles the target, and the other band of the
  // pair is counted next.
  always_ff @(posedge ckl or negedge ckl_reset_n) begin
    if (!ckl_reset_n) begin
      phase       <= PHASE_SETTLE;
      timer       <= '0;
      trial       <= 4'd8;
      bit_index   <= 2'd3;
      neighbour   <= 1'b0;
      known_band  <= 4'd8;
      known_count <= '0;
      start_count <= '0;
      band        <= 4'd8;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else if (clear || !run) begin
      phase     <= PHASE_SETTLE;
      timer     <= '0;
      trial     <= 4'd8;
      bit_index <= 2'd3;
      neighbour <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;

      // the result is kept between searches, but not while the logic is disabled
      if (clear) band <= 4'd8;
    end else begin
      timer <= timer + 1'b1;

      case (phase)

        PHASE_SETTLE: begin
          band <= trial;
          if (timer == TIMER_WIDTH'(BAND_SETTLE_CYCLES - 1)) begin
            phase       <= PHASE_COUNT;
            timer       <= '0;
            start_count <= div_count;
          end
        end

        PHASE_COUNT: begin
          if (timer == TIMER_WIDTH'(COUNT_CYCLES - 1)) begin
            timer <= '0;
            phase <= PHASE_SETTLE;

            // binary steps
            if (!neighbour && bit_index != 2'd0) begin
              trial     <= next_trial;
              bit_index <= bit_index - 2'd1;

            // last binary step, other band of the pair next
            end else if (!neighbour) begin
              known_band  <= trial;
              known_count <= count;
              neighbour   <= 1'b1;
              if (count_low && trial == 4'd15) begin
                phase <= PHASE_DONE;
                band  <= trial;
                fail  <= distance > COUNT_TOLERANCE[COUNT_WIDTH-1:0];
              end else begin
                trial <= count_low ? trial + 4'd1 : trial - 4'd1;
              end

            // nearer count of the pair
            end else begin
              phase <= PHASE_DONE;
              if (distance < known_distance) begin
                band <= trial;
                fail <= distance > COUNT_TOLERANCE[COUNT_WIDTH-1:0];
              end else begin
                band <= known_band;
                fail <= known_distance > COUNT_TOLERANCE[COUNT_WIDTH-1:0];
              end
            end
          end
        end

        PHASE_DONE: begin
          timer <= '0;
          done  <= 1'b1;
        end

        default: phase <= PHASE_SETTLE;

      endcase
    end
  end

endmodule
