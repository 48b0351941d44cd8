// Successive-approximation trim search for the fifteen comparators.
`timescale 1ps/1ps
module calibration #(
  parameter int COMPARATORS = 15,
  parameter int BITS = 6,
  parameter int SETTLE = 2,
  parameter int VOTES = 3
) (
  input  logic                          clock,
  input  logic                          reset_n,
  input  logic                          start,
  input  logic                          restore,
  input  logic [COMPARATORS*BITS-1:0]   stored,
  input  logic [COMPARATORS-1:0]        decision,
  output logic                          cal,
  output logic                          done,
  output logic [COMPARATORS-1:0]        fault,
  output logic [COMPARATORS*BITS-1:0]   trim
);

  localparam int STEP = SETTLE + VOTES;
  localparam int HOLD = 2;

  typedef enum logic [1:0] {IDLE, SEARCH, FINISH} state_t;

  state_t                         state;
  logic [$clog2(BITS)-1:0]        bit_index;
  logic [$clog2(STEP)-1:0]        phase;
  logic [$clog2(HOLD+1)-1:0]      hold_count;
  logic [1:0]                     votes [COMPARATORS];
  logic [BITS-1:0]                code [COMPARATORS];
  logic                           reset_line_n;
  logic                           start_high;
  logic                           start_previous;
  logic [COMPARATORS-1:0]         high;
  logic [COMPARATORS-1:0]         unknown;
  logic [COMPARATORS-1:0]         unknown_seen;

  // RESET
  // A reset set low at time zero before the flops wait gives them no falling edge in simulation.
  // always_comb runs once at time zero after they wait, so its copy of the reset makes that edge.
  always_comb reset_line_n = reset_n;

  // INPUTS
  // An unknown decision or start reads as low, so it never reaches a code or the state, and an
  // unknown decision is kept for the FAULT word. In synthesis the reads are the inputs themselves
  // and the unknown check is zero.
  always_comb begin
    start_high = start === 1'b1;
    for (int k = 0; k < COMPARATORS; k++) begin
      high[k]    = decision[k] === 1'b1;
      unknown[k] = decision[k] !== 1'b0 && decision[k] !== 1'b1;
    end
  end

  // TRIM BUS
  always_comb begin
    for (int k = 0; k < COMPARATORS; k++)
      trim[k*BITS +: BITS] = code[k];
  end

  // START DETECTOR
  // The detector resets to high, so a CAL_START held high through reset starts nothing.
  always_ff @(posedge clock or negedge reset_line_n) begin
    if (!reset_line_n) start_previous <= 1'b1;
    else               start_previous <= start_high;
  end

  // SEARCH
  always_ff @(posedge clock or negedge reset_line_n) begin
    if (!reset_line_n) begin
      state        <= IDLE;
      cal          <= 1'b0;
      done         <= 1'b0;
      fault        <= '0;
      unknown_seen <= '0;
      bit_index    <= '0;
      phase        <= '0;
      hold_count   <= '0;
      for (int k = 0; k < COMPARATORS; k++) begin
        code[k]  <= BITS'(1) << (BITS - 1);
        votes[k] <= '0;
      end
    end else begin
      case (state)
        IDLE: if (start_high && !start_previous) begin
          state        <= SEARCH;
          cal          <= 1'b1;
          done         <= 1'b0;
          fault        <= '0;
          unknown_seen <= '0;
          bit_index    <= $clog2(BITS)'(BITS - 1);
          phase        <= '0;
          for (int k = 0; k < COMPARATORS; k++) begin
            code[k]  <= BITS'(1) << (BITS - 1);
            votes[k] <= '0;
          end
        // Stored codes load only while DONE is low, so a later calibration is never overwritten.
        end else if (restore && !done) begin
          done <= 1'b1;
          for (int k = 0; k < COMPARATORS; k++)
            code[k] <= stored[k*BITS +: BITS];
        end

        SEARCH: begin
          if (phase >= SETTLE) begin
            unknown_seen <= unknown_seen | unknown;
            for (int k = 0; k < COMPARATORS; k++)
              votes[k] <= votes[k] + 2'(high[k]);
          end

          if (phase == STEP - 1) begin
            phase <= '0;
            // A comparator that still reads high at zero input sits below its threshold, so the bit stays set.
            for (int k = 0; k < COMPARATORS; k++) begin
              code[k][bit_index] <= (votes[k] + 2'(high[k])) >= 2'd2;
              if (bit_index != 0)
                code[k][bit_index - 1] <= 1'b1;
              votes[k] <= '0;
            end
            if (bit_index == 0) begin
              state      <= FINISH;
              hold_count <= '0;
            end else begin
              bit_index <= bit_index - 1'b1;
            end
          end else begin
            phase <= phase + 1'b1;
          end
        end

        // A code at either end of its range may have run out of trim, so it is flagged with DONE.
        FINISH: begin
          if (hold_count == HOLD) begin
            state <= IDLE;
            cal   <= 1'b0;
            done  <= 1'b1;
            for (int k = 0; k < COMPARATORS; k++)
              fault[k] <= unknown_seen[k] || code[k] == '0 || code[k] == '1;
          end else begin
            hold_count <= hold_count + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
