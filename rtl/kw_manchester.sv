`timescale 1ns/1ns

module kw_manchester #(
  parameter int SAMPLE_DELAY = 188,
  parameter int EDGE_WINDOW = 125
) (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  output logic data,
  output logic valid
);

  localparam int COUNT_WIDTH = $clog2(SAMPLE_DELAY > EDGE_WINDOW ? SAMPLE_DELAY : EDGE_WINDOW);

  typedef enum logic [1:0] {
    IDLE,
    COUNT,
    WAIT
  } state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic wake_meta;
  logic wake_sync;
  logic wake_last;
  logic held;
  logic edge_seen;

  // synchroniser and edge detector
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
      wake_last <= 1'b0;
    end else begin
      wake_meta <= wake;
      wake_sync <= wake_meta;
      wake_last <= wake_sync;
    end
  end

  assign edge_seen = wake_sync ^ wake_last;

  // bit timing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      held <= 1'b0;
      data <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (state)
        IDLE: begin
          if (edge_seen) begin
            state <= COUNT;
            count <= '0;
          end
        end

        // the sample falls in the first chip of the next bit, so its inverse is that bit
        COUNT: begin
          if (count == COUNT_WIDTH'(SAMPLE_DELAY - 1)) begin
            state <= WAIT;
            count <= '0;
            held <= ~wake_sync;
          end else begin
            count <= count + 1'b1;
          end
        end

        // a held bit without its own mid-bit edge is the idle channel after a burst
        WAIT: begin
          if (edge_seen) begin
            state <= COUNT;
            count <= '0;
            data <= held;
            valid <= 1'b1;
          end else if (count == COUNT_WIDTH'(EDGE_WINDOW - 1)) begin
            state <= IDLE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: begin
          state <= IDLE;
          count <= '0;
        end
      endcase
    end
  end

endmodule
