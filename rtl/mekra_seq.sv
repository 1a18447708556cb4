// Self-test sequencer of the Mekra LNA, stepped by three-bit commands on a serial test port.
`timescale 1ns / 1ps

module mekra_seq #(
    parameter int WARM_DWELL = 8,  // TCK cycles, warm-up
    parameter int STEP_DWELL = 6   // TCK cycles, baseline, input and output reads
) (
    input  logic tck,
    input  logic rst_n,
    input  logic tsel,
    input  logic tdi,
    output logic tdo,
    output logic det_en,
    output logic sel_in,
    output logic sel_out
);

  // COMMANDS (shifted MSB first while TSEL is high, taken when TSEL falls)
  localparam logic [2:0] CMD_START = 3'b101;
  localparam logic [2:0] CMD_NEXT  = 3'b110;
  localparam logic [2:0] CMD_STOP  = 3'b011;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    WARM   = 3'd1,
    BASE   = 3'd2,
    INPUT  = 3'd3,
    OUTPUT = 3'd4
  } step_t;

  localparam int COUNT_BITS = $clog2((WARM_DWELL > STEP_DWELL ? WARM_DWELL : STEP_DWELL) + 1);

  // RESET: asserted at once, released after two TCK edges
  logic [1:0] release_sync;
  logic       rst_int_n;

  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_int_n = release_sync[1];

  // SERIAL FRAME
  // bits counts the frame's bits up to 4, which marks it too long; 0 means no frame that began
  // after reset. tsel_low comes out of reset low, as if TSEL were high, so a frame already under
  // way when the reset is released is never taken.
  logic [2:0] shift;
  logic [2:0] bits;
  logic       tsel_low;
  logic       frame_end;

  assign frame_end = !tsel_low && !tsel && bits == 3'd3;

  always_ff @(posedge tck or negedge rst_int_n) begin
    if (!rst_int_n) begin
      shift    <= 3'b000;
      bits     <= 3'd0;
      tsel_low <= 1'b0;
    end else begin
      tsel_low <= !tsel;
      if (tsel) begin
        shift <= {shift[1:0], tdi};
        if (tsel_low)                           bits <= 3'd1;
        else if (bits != 3'd0 && bits != 3'd4) bits <= bits + 3'd1;
      end else begin
        bits <= 3'd0;
      end
    end
  end

  // STEP AND DWELL
  step_t                 step, step_next;
  logic [COUNT_BITS-1:0] count, dwell;

  assign dwell = COUNT_BITS'(step == WARM ? WARM_DWELL : STEP_DWELL);

  // COMMAND DECODE
  // NEXT is taken only once TDO flags the dwell; TDO is low in idle, so NEXT does nothing there.
  logic start, stop, next;

  assign start = frame_end && shift == CMD_START;
  assign stop  = frame_end && shift == CMD_STOP;
  assign next  = frame_end && shift == CMD_NEXT && tdo;

  // STEP SEQUENCE
  always_comb begin
    step_next = step;
    if (start)     step_next = WARM;
    else if (stop) step_next = IDLE;
    else if (next) begin
      case (step)
        WARM:    step_next = BASE;
        BASE:    step_next = INPUT;
        INPUT:   step_next = OUTPUT;
        default: step_next = IDLE;
      endcase
    end
  end

  // Outputs are registered from the next step, so the taps never see a decoding glitch.
  // A command taken restarts the dwell, START in warm-up too.
  always_ff @(posedge tck or negedge rst_int_n) begin
    if (!rst_int_n) begin
      step    <= IDLE;
      count   <= '0;
      tdo     <= 1'b0;
      det_en  <= 1'b0;
      sel_in  <= 1'b0;
      sel_out <= 1'b0;
    end else begin
      step    <= step_next;
      det_en  <= step_next != IDLE;
      sel_in  <= step_next == INPUT;
      sel_out <= step_next == OUTPUT;
      if (start || stop || next || step == IDLE) begin
        count <= '0;
        tdo   <= 1'b0;
      end else if (count != dwell) begin
        count <= count + 1'b1;
        tdo   <= count + 1'b1 == dwell;
      end
    end
  end

endmodule
