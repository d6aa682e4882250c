// Production-test sequencer for field-doubler, commanded serially by the tester.
`timescale 1ns/1ps

module fd_test_ctrl #(
  parameter int GAP_CYCLES = 4  // all-off cycles between any two states
) (
  input  logic clk,       // 20 ns test clock from the tester
  input  logic rst_n,     // asynchronous, active low
  input  logic sen,
  input  logic sdi,
  output logic sns_lo,
  output logic sns_rf,
  output logic bias_off,
  output logic rd_if,
  output logic ready
);

  // COMMAND FRAME
  // Sixteen bits, first bit first: sync 1010, state, settle count in clock cycles.
  localparam logic [3:0] SYNC = 4'b1010;
  localparam int FRAME_BITS = 16;

  typedef enum logic [1:0] {
    IDLE     = 2'b00,
    SENSE_LO = 2'b01,
    SENSE_RF = 2'b10,
    MEASURE  = 2'b11
  } state_t;

  typedef enum logic [1:0] {
    HOLD,    // controls as the state sets them
    GAP,     // every control off
    SETTLE
  } phase_t;

  // RESET SYNCHRONISER
  // Assertion is asynchronous. Release is taken on the clock, so no flop leaves reset on a different edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // SHIFT REGISTER
  logic [FRAME_BITS-1:0] shift;
  logic [4:0]            bit_count;  // saturates above the frame length
  logic                  sen_last;
  logic                  frame_end;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      shift     <= '0;
      bit_count <= '0;
      sen_last  <= 1'b0;
    end else begin
      sen_last <= sen;
      if (sen) begin
        shift <= {shift[FRAME_BITS-2:0], sdi};
        if (!sen_last)            bit_count <= 5'd1;
        else if (bit_count != '1) bit_count <= bit_count + 5'd1;
      end
    end

  assign frame_end = sen_last && !sen;

  // COMMAND DECODE
  // A frame of the wrong length or with a bad sync returns the controller to IDLE.
  logic       frame_valid;
  state_t     frame_state;
  logic [9:0] frame_settle;

  assign frame_valid  = (bit_count == 5'(FRAME_BITS)) && (shift[15:12] == SYNC);
  assign frame_state  = state_t'(frame_valid ? shift[11:10] : IDLE);
  assign frame_settle = frame_valid ? shift[9:0] : 10'd0;

  // SEQUENCER
  // Every command, malformed ones too, opens every switch for GAP_CYCLES cycles before the new
  // state's controls close, and READY rises once the settle count has run out after that.
  state_t     state;
  phase_t     phase;
  logic [9:0] timer;
  logic [9:0] settle;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state    <= IDLE;
      phase    <= HOLD;
      timer    <= '0;
      settle   <= '0;
      ready    <= 1'b0;
      sns_lo   <= 1'b0;
      sns_rf   <= 1'b0;
      bias_off <= 1'b0;
      rd_if    <= 1'b0;
    end else if (frame_end) begin
      state    <= frame_state;
      phase    <= GAP;
      timer    <= 10'(GAP_CYCLES - 1);
      settle   <= frame_settle;
      ready    <= 1'b0;
      sns_lo   <= 1'b0;
      sns_rf   <= 1'b0;
      bias_off <= 1'b0;
      rd_if    <= 1'b0;
    end else begin
      case (phase)
        GAP:
          if (timer != 0) timer <= timer - 10'd1;
          else begin
            sns_lo   <= state == SENSE_LO;
            sns_rf   <= state == SENSE_RF;
            bias_off <= state == MEASURE;
            rd_if    <= state == MEASURE;
            if (settle == 0) begin
              phase <= HOLD;
              ready <= 1'b1;
            end else begin
              phase <= SETTLE;
              timer <= settle - 10'd1;
            end
          end
        SETTLE:
          if (timer != 0) timer <= timer - 10'd1;
          else begin
            phase <= HOLD;
            ready <= 1'b1;
          end
        default: ;
      endcase
    end

endmodule
