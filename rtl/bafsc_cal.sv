// bafsc comparator calibration

`timescale 1ns / 1ps

module bafsc_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic       cal,
  output logic [4:0] trim,
  output logic       bleed,
  output logic       cal_done,
  output logic       pgood
);

  typedef enum logic [2:0] {
    START,
    SETTLE,
    SEARCH,
    DISCARD,
    BLEED,
    GOOD
  } state_t;

  state_t     state;
  logic [4:0] trial;
  logic [1:0] count;
  logic [1:0] votes;
  logic       majority;
  logic       dec_fall;

  // Take the majority of three "below" decisions
  assign majority = (votes == 2'd2) || (votes == 2'd1 && dec);

  // Keep the decision of the rising edge as well
  // The search reads only the decisions of falling edges, but the bleed must end on
  // a "below" of either edge. A converter that fires on every second edge, always
  // on a rising one, would otherwise hold the bleed on for microseconds.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      dec_fall <= 1'b0;
    else
      dec_fall <= dec;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= START;
      trim     <= 5'b10000;
      trial    <= 5'b10000;
      count    <= 2'd0;
      votes    <= 2'd0;
      cal      <= 1'b0;
      bleed    <= 1'b0;
      cal_done <= 1'b0;
      pgood    <= 1'b0;
    end else begin
      case (state)
        // Tie the inputs to the reference
        START: begin
          cal   <= 1'b1;
          count <= 2'd0;
          state <= SETTLE;
        end

        // Wait two clocks, then load the MSB trial
        SETTLE: begin
          count <= count + 2'd1;
          if (count == 2'd1) begin
            trim  <= 5'b10000;
            trial <= 5'b10000;
            count <= 2'd0;
            state <= SEARCH;
          end
        end

        // Skip one clock, then vote over three decisions
        SEARCH: begin
          count <= count + 2'd1;
          if (count == 2'd1 || count == 2'd2)
            votes <= votes + {1'b0, dec};
          if (count == 2'd3) begin
            trim  <= (majority ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            votes <= 2'd0;
            count <= 2'd0;
            if (trial[0]) begin
              cal      <= 1'b0;
              cal_done <= 1'b1;
              state    <= DISCARD;
            end
          end
        end

        // Ignore two decisions taken on the reference
        DISCARD: begin
          count <= count + 2'd1;
          if (count == 2'd1) begin
            bleed <= 1'b1;
            state <= BLEED;
          end
        end

        // Bleed the rail until the first "below"
        BLEED: begin
          if (dec || dec_fall) begin
            bleed <= 1'b0;
            pgood <= 1'b1;
            state <= GOOD;
          end
        end

        GOOD: ;

        default: state <= START;
      endcase
    end
  end

endmodule
