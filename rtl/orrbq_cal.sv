`timescale 1ns/1ps

module orrbq_cal (
  input  logic       clk,
  input  logic       rstn,
  input  logic       en,
  input  logic       osc,
  output logic [4:0] code,
  output logic       done,
  output logic       osc_en,
  output logic       kick
);

  localparam logic [4:0] IdleCode    = 5'd13;
  localparam logic [4:0] StartCode   = 5'd16;
  localparam logic [6:0] KickEnd     = 7'd7;
  localparam logic [6:0] StartEnd    = 7'd79;
  localparam logic [6:0] WindowOpen  = 7'd1;
  localparam logic [6:0] WindowClose = 7'd65;
  localparam logic [6:0] Decide      = 7'd68;
  localparam logic [7:0] CountTarget = 8'd126;

  typedef enum logic [1:0] {
    Idle,
    Start,
    Measure,
    Finished
  } state_t;

  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic       reset_n;
  logic       enabled;

  logic [1:0] window_sync;
  logic [7:0] count;

  logic [1:0] ack_sync;
  logic       ack;

  state_t     state;
  logic [6:0] timer;
  logic [4:0] trial;
  logic       window;
  logic       armed;
  logic       too_fast;
  logic [4:0] kept;

  // reset and enable synchronisers
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      reset_sync  <= '0;
      enable_sync <= '0;
    end else begin
      reset_sync  <= {reset_sync[0], 1'b1};
      enable_sync <= {enable_sync[0], en};
    end
  end

  assign reset_n = reset_sync[1];
  assign enabled = enable_sync[1];

  // period counter, oscillator domain
  // the edge that raises window_sync[1] clears the count and counting starts
  // on the next one, which counts every edge of the window exactly once
  always_ff @(posedge osc or negedge reset_n) begin
    if (!reset_n) begin
      window_sync <= '0;
      count       <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      if (window_sync[1]) begin
        if (count != 8'hff)
          count <= count + 8'd1;
      end else if (window_sync[0]) begin
        count <= '0;
      end
    end
  end

  // acknowledge synchroniser
  // clocked on the falling edge so that the acknowledge of a 65 kHz
  // oscillator arrives within the three-cycle wait. The half-cycle path into
  // the state machine still has 15 us.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      ack_sync <= '0;
    else
      ack_sync <= {ack_sync[0], window_sync[1]};
  end

  assign ack = ack_sync[1];

  // bit decision
  // the count is used only when the acknowledge rose during the window and
  // fell after it, while the oscillator domain holds the count still. Any
  // other case reads as count 0 and keeps the bit.
  assign too_fast = armed && !ack && (count > CountTarget);
  assign kept     = too_fast ? (code & ~trial) : code;

  // search sequence
  // enabled, which rstn also clears, is the only clear of the search. It
  // comes from a flop, so it cannot glitch, and the search stops one edge
  // after EN is sampled low.
  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      state  <= Idle;
      timer  <= '0;
      trial  <= '0;
      window <= 1'b0;
      armed  <= 1'b0;
      code   <= IdleCode;
      done   <= 1'b0;
      osc_en <= 1'b0;
      kick   <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          state  <= Start;
          timer  <= '0;
          code   <= StartCode;
          osc_en <= 1'b1;
          kick   <= 1'b1;
        end

        Start: begin
          timer <= timer + 7'd1;
          if (timer == KickEnd)
            kick <= 1'b0;
          if (timer == StartEnd) begin
            state <= Measure;
            timer <= '0;
            trial <= 5'b10000;
            code  <= StartCode;
          end
        end

        Measure: begin
          timer <= timer + 7'd1;
          if (timer == WindowOpen) begin
            window <= 1'b1;
            armed  <= !ack;
          end
          if (timer == WindowClose) begin
            window <= 1'b0;
            armed  <= armed && ack;
          end
          if (timer == Decide) begin
            timer <= '0;
            trial <= trial >> 1;
            code  <= kept | (trial >> 1);
            if (trial[0]) begin
              state  <= Finished;
              done   <= 1'b1;
              osc_en <= 1'b0;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
