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

  // TRIM BUS
  always_comb begin
    for (int k = 0; k < COMPARATORS; k++)
      trim[k*BITS +: BITS] = code[k];
  end

  // SEARCH
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      cal        <= 1'b0;
      done       <= 1'b0;
      bit_index  <= '0;
      phase      <= '0;
      hold_count <= '0;
      for (int k = 0; k < COMPARATORS; k++) begin
        code[k]  <= BITS'(1) << (BITS - 1);
        votes[k] <= '0;
      end
    end else begin
      case (state)
        IDLE: if (start) begin
          state     <= SEARCH;
          cal       <= 1'b1;
          done      <= 1'b0;
          bit_index <= $clog2(BITS)'(BITS - 1);
          phase     <= '0;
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
            for (int k = 0; k < COMPARATORS; k++)
              votes[k] <= votes[k] + 2'(decision[k]);
          end

          if (phase == STEP - 1) begin
            phase <= '0;
            // A comparator that still reads high at zero input sits below its threshold, so the bit stays set.
            for (int k = 0; k < COMPARATORS; k++) begin
              code[k][bit_index] <= (votes[k] + 2'(decision[k])) >= 2'd2;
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

        FINISH: begin
          if (hold_count == HOLD) begin
            state <= IDLE;
            cal   <= 1'b0;
            done  <= 1'b1;
          end else begin
            hold_count <= hold_count + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
