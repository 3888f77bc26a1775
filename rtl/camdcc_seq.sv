`timescale 1ns / 1ps

// Wake-up sequencer of camdcc. After power-down is released it enables the bias, counts out the analog start-up
// with the output clamped at mid-rail, releases the clamp and waits for the output to settle before it asserts
// ready. pd and the reset release both pass two-flop synchronisers, and pd returns the macro to OFF from any state.
module camdcc_seq #(
    parameter int N_START  = 8,
    parameter int N_SETTLE = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic en,
    output logic clamp,
    output logic ready
);

  localparam int CountWidth = $clog2((N_START > N_SETTLE ? N_START : N_SETTLE) + 1);

  typedef enum logic [1:0] {
    OFF    = 2'd0,
    START  = 2'd1,
    SETTLE = 2'd2,
    RUN    = 2'd3
  } state_t;

  state_t state, state_next;
  logic [CountWidth-1:0] count, count_next;
  logic [1:0] reset_sync;
  logic [1:0] pd_sync;
  logic reset_n;
  logic pd_s;

  // reset: asserted at once, released on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // pd synchroniser resets to power-down
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], pd};
  end
  assign pd_s = pd_sync[1];

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      OFF: begin
        count_next = '0;
        if (!pd_s) state_next = START;
      end
      START: begin
        count_next = count + 1'b1;
        if (count == CountWidth'(N_START - 1)) begin
          state_next = SETTLE;
          count_next = '0;
        end
      end
      SETTLE: begin
        count_next = count + 1'b1;
        if (count == CountWidth'(N_SETTLE - 1)) begin
          state_next = RUN;
          count_next = '0;
        end
      end
      default: count_next = '0;
    endcase
    if (pd_s) begin
      state_next = OFF;
      count_next = '0;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // registered outputs, so they never glitch
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en    <= 1'b0;
      clamp <= 1'b1;
      ready <= 1'b0;
    end else begin
      en    <= (state_next != OFF);
      clamp <= (state_next == OFF) || (state_next == START);
      ready <= (state_next == RUN);
    end
  end

endmodule
