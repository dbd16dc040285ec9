// Converter controller
`timescale 1ns/1ps

module estero_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        SLEEP,
  input  logic [15:1] COARSE,
  input  logic [7:1]  FINE,
  output logic [3:0]  TRIM1,
  output logic [3:0]  TRIM2,
  output logic [3:0]  TRIM3,
  output logic [3:0]  TRIM4,
  output logic [3:0]  TRIM5,
  output logic [3:0]  TRIM6,
  output logic [3:0]  TRIM7,
  output logic        CAL,
  output logic        EN,
  output logic        LADEN,
  output logic        HOLD,
  output logic        RUN,
  output logic [5:0]  DOUT,
  output logic        VALID
);

  // Set the counts in clocks
  localparam int START_CLOCKS   = 84;
  localparam int WAKE_CLOCKS    = 6;
  localparam int CORE_CLOCKS    = 80;
  localparam int REFRESH_CLOCKS = 20;

  // Hold SLEEP off for this many clocks after a wake, so that the core refreshes
  // the hold node on every wake however short. Sleep entry then takes two edges,
  // so CLK must run until EN falls, at most HOLDOFF_CLOCKS + 2 edges after a wake.
  localparam int HOLDOFF_CLOCKS = CORE_CLOCKS + REFRESH_CLOCKS;
  localparam int SEARCH_CLOCKS  = 16;

  // Run the search as late as the start count allows, so the slices are
  // trimmed with their bias and supply settled.
  localparam int SEARCH_START = (START_CLOCKS > SEARCH_CLOCKS + 3) ? START_CLOCKS - SEARCH_CLOCKS : 3;

  // Start the conversion clock three clocks ahead of the search. Conversions
  // before that would only convert with unsettled references.
  localparam int RUN_START = SEARCH_START - 4;

  localparam logic [2:0] S_START  = 3'd0;
  localparam logic [2:0] S_SEARCH = 3'd1;
  localparam logic [2:0] S_RUN    = 3'd2;
  localparam logic [2:0] S_ENTRY  = 3'd3;
  localparam logic [2:0] S_ASLEEP = 3'd4;
  localparam logic [2:0] S_WAKE   = 3'd5;

  logic [2:0]      state;
  logic [7:0]      count;
  logic [1:0]      bit_index;
  logic [1:0]      phase;
  logic [7:1]      vote0;
  logic [7:1]      vote1;
  logic [7:1]      majority;
  logic [3:0][7:1] trim_plane;
  logic            armed;
  logic            refreshed;
  logic            sample_good;
  logic            capture_good;
  logic [15:1]     coarse_q;
  logic [7:1]      fine_q;
  logic [3:0]      coarse_ones;
  logic [2:0]      fine_ones;
  logic [6:0]      code_sum;

  function automatic logic [3:0] count_coarse(input logic [15:1] bits);
    count_coarse = '0;
    for (int i = 1; i <= 15; i++) count_coarse = count_coarse + {3'b000, bits[i]};
  endfunction

  function automatic logic [2:0] count_fine(input logic [7:1] bits);
    count_fine = '0;
    for (int i = 1; i <= 7; i++) count_fine = count_fine + {2'b00, bits[i]};
  endfunction

  // Assemble the trim codes by slice
  assign TRIM1 = {trim_plane[3][1], trim_plane[2][1], trim_plane[1][1], trim_plane[0][1]};
  assign TRIM2 = {trim_plane[3][2], trim_plane[2][2], trim_plane[1][2], trim_plane[0][2]};
  assign TRIM3 = {trim_plane[3][3], trim_plane[2][3], trim_plane[1][3], trim_plane[0][3]};
  assign TRIM4 = {trim_plane[3][4], trim_plane[2][4], trim_plane[1][4], trim_plane[0][4]};
  assign TRIM5 = {trim_plane[3][5], trim_plane[2][5], trim_plane[1][5], trim_plane[0][5]};
  assign TRIM6 = {trim_plane[3][6], trim_plane[2][6], trim_plane[1][6], trim_plane[0][6]};
  assign TRIM7 = {trim_plane[3][7], trim_plane[2][7], trim_plane[1][7], trim_plane[0][7]};

  // Vote on three decisions
  assign majority = (vote0 & vote1) | (vote0 & fine_q) | (vote1 & fine_q);

  // Capture the held decisions
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      coarse_q <= '0;
      fine_q   <= '0;
    end else begin
      coarse_q <= COARSE;
      fine_q   <= FINE;
    end
  end

  // Correct the redundancy
  assign coarse_ones = count_coarse(coarse_q);
  assign fine_ones   = count_fine(fine_q);
  assign code_sum    = {1'b0, coarse_ones, 2'b00} + {4'b0000, fine_ones};

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      DOUT <= '0;
    end else if (code_sum < 7'd2) begin
      DOUT <= '0;
    end else if (code_sum > 7'd65) begin
      DOUT <= 6'd63;
    end else begin
      DOUT <= 6'(code_sum - 7'd2);
    end
  end

  // Sequence start, search, sleep and wake
  //
  // A trim change made on a rising edge reaches the sample taken on the next
  // falling edge, and that decision is captured in fine_q on the rising edge
  // after it. Each bit therefore takes four clocks: phase 1 applies the trial,
  // phases 2 and 3 store the first two decisions, phase 0 votes on the third
  // and applies the next trial. The decision of the fourth sample is dropped.
  // A majority of ones clears the trial bit, so a higher trim code must move
  // its slice towards firing.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state        <= S_START;
      count        <= '0;
      bit_index    <= 2'd3;
      phase        <= 2'd0;
      vote0        <= '0;
      vote1        <= '0;
      trim_plane   <= '0;
      armed        <= 1'b0;
      refreshed    <= 1'b1;
      sample_good  <= 1'b0;
      capture_good <= 1'b0;
      CAL          <= 1'b0;
      EN           <= 1'b0;
      LADEN        <= 1'b0;
      HOLD         <= 1'b0;
      RUN          <= 1'b0;
      VALID        <= 1'b0;
    end else begin
      if (count != 8'hff) count <= count + 8'd1;
      capture_good <= sample_good;
      VALID        <= capture_good;
      if (VALID) armed <= 1'b1;

      case (state)
        S_START: begin
          EN <= 1'b1;
          if (count >= 8'd1) LADEN <= 1'b1;
          if (count >= 8'(RUN_START)) RUN <= 1'b1;
          if (count == 8'(SEARCH_START - 1)) begin
            state         <= S_SEARCH;
            CAL           <= 1'b1;
            bit_index     <= 2'd3;
            phase         <= 2'd1;
            trim_plane[3] <= '1;
          end
        end

        S_SEARCH: begin
          phase <= phase + 2'd1;
          case (phase)
            2'd2: vote0 <= fine_q;
            2'd3: vote1 <= fine_q;
            2'd0: begin
              trim_plane[bit_index] <= ~majority;
              if (bit_index == 2'd0) begin
                state       <= S_RUN;
                CAL         <= 1'b0;
                sample_good <= 1'b1;
              end else begin
                bit_index                    <= bit_index - 2'd1;
                trim_plane[bit_index - 2'd1] <= '1;
              end
            end
            default: ;
          endcase
        end

        S_RUN: begin
          if (count == 8'(CORE_CLOCKS - 1)) HOLD <= 1'b0;
          if (count == 8'(HOLDOFF_CLOCKS - 1)) refreshed <= 1'b1;

          // Open the ladder and isolate the hold node first. SLEEP fans out to
          // several flops without a synchroniser, so it must meet setup to CLK.
          if (SLEEP && armed && refreshed) begin
            state        <= S_ENTRY;
            LADEN        <= 1'b0;
            HOLD         <= 1'b1;
            sample_good  <= 1'b0;
            capture_good <= 1'b0;
            VALID        <= 1'b0;
          end
        end

        S_ENTRY: begin
          EN    <= 1'b0;
          RUN   <= 1'b0;
          state <= S_ASLEEP;
        end

        S_ASLEEP: begin
          if (!SLEEP) begin
            state     <= S_WAKE;
            EN        <= 1'b1;
            RUN       <= 1'b1;
            count     <= 8'd1;
            refreshed <= 1'b0;
          end
        end

        S_WAKE: begin
          if (count == 8'd1) LADEN <= 1'b1;
          if (count == 8'(WAKE_CLOCKS - 3)) begin
            state       <= S_RUN;
            sample_good <= 1'b1;
          end
        end

        default: state <= S_START;
      endcase
    end
  end

endmodule
