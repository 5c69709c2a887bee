// Calibration search logic

`timescale 1ns / 1ps

module cal_logic #(
  parameter int W = 8,
  parameter int K = 5
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cal,
  input  logic       cmp,
  input  logic       en_ack,
  output logic       done,
  output logic       err,
  output logic [8:0] code,
  output logic       en_a,
  output logic       strobe
);

  localparam int TOP = 8;
  localparam int LONGEST = (W > K) ? W : K;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);
  localparam logic [COUNT_WIDTH-1:0] HOLD_LOAD = COUNT_WIDTH'(W - 1);
  localparam logic [COUNT_WIDTH-1:0] SETTLE_LOAD = COUNT_WIDTH'(K - 1);
  localparam logic [COUNT_WIDTH-1:0] CONFIRM_LOAD = COUNT_WIDTH'(1);

  typedef enum logic [2:0] {
    IDLE,
    ACK,
    HOLD,
    SETTLE,
    STROBE,
    READ,
    CONFIRM
  } state_t;

  logic gated_clk;
  logic reset_n;
  logic clock_enable;

  logic en_hold_n;
  logic en_seen;
  logic en_sync, en_busy;
  logic cal_sync;
  logic ack_sync;

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [3:0] bit_index;
  logic active;
  logic pending;
  logic cal_prev;

  logic idle;
  logic cal_rise;
  logic start;
  logic [8:0] final_code;
  logic in_range;
  logic final_in_range;

  // Gate the clock
  cal_clock_gate clock_gate (
    .clk      (clk),
    .enable   (clock_enable),
    .gated_clk(gated_clk)
  );

  // Synchronise the reset release
  cal_reset_sync reset_sync (
    .clk    (gated_clk),
    .rst_n  (rst_n),
    .reset_n(reset_n)
  );

  // Catch every drop of en, however short
  // en_seen clears at once and sets again on the first clock edge after en returns, so a drop
  // between two edges still reaches the synchroniser. The drop has already powered the analog
  // part down through en_a and cleared the comparator's result.
  assign en_hold_n = reset_n & en;

  always_ff @(posedge gated_clk or negedge en_hold_n) begin
    if (!en_hold_n) en_seen <= 1'b0;
    else en_seen <= 1'b1;
  end

  // Synchronise the inputs
  cal_sync en_sync_stage (
    .clk    (gated_clk),
    .reset_n(reset_n),
    .d      (en_seen),
    .q      (en_sync),
    .busy   (en_busy)
  );

  // verilator lint_off PINCONNECTEMPTY
  cal_sync cal_sync_stage (
    .clk    (gated_clk),
    .reset_n(reset_n),
    .d      (cal),
    .q      (cal_sync),
    .busy   ()
  );

  cal_sync ack_sync_stage (
    .clk    (gated_clk),
    .reset_n(reset_n),
    .d      (en_ack),
    .q      (ack_sync),
    .busy   ()
  );
  // verilator lint_on PINCONNECTEMPTY

  // Decide when to search
  assign idle     = (state == IDLE);
  assign cal_rise = cal_sync & ~cal_prev;
  // Restart after an abort only once en_ack has fallen, so the new search sees a fresh en_ack
  assign start    = idle & en_sync & ((pending & ~ack_sync) | cal_rise);

  // Judge the code against both ends
  assign final_code     = {code[8:1], cmp};
  assign final_in_range = (final_code != '0) && (final_code != '1);
  assign in_range       = (code != '0) && (code != '1);

  // Stop the clock only once en_sync has drained, so the first edges after a wake-up see en_sync low
  // and reload cal_prev and pending. en enters the gate unsynchronised, so a rising en needs no clock.
  assign clock_enable = ~reset_n | en | en_busy | ~idle;

  // Drive the analog enable through gates only
  assign en_a = en & active;

  // Step the search
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 4'(TOP);
      code      <= '0;
      done      <= 1'b0;
      err       <= 1'b0;
      strobe    <= 1'b0;
      active    <= 1'b0;
      pending   <= 1'b1;
      cal_prev  <= 1'b1;
    end else begin
      // Hold the edge detector at one while disabled, so an old cal level never looks like an edge
      cal_prev <= en_sync ? cal_sync : 1'b1;

      // Arm a search after reset, an abort or an err
      if (!en_sync && !done) pending <= 1'b1;

      // Abort on a drop of en, and on a fall of en_ack once the search has passed ACK
      if (!idle && !en_sync) begin
        state  <= IDLE;
        strobe <= 1'b0;
        active <= 1'b0;
      end else if (!idle && state != ACK && !ack_sync) begin
        state   <= IDLE;
        strobe  <= 1'b0;
        active  <= 1'b0;
        pending <= 1'b1;
      end else begin
        case (state)
          // Apply the first trial code together with en_a
          IDLE: begin
            if (start) begin
              code      <= 9'(1 << TOP);
              bit_index <= 4'(TOP);
              active    <= 1'b1;
              done      <= 1'b0;
              err       <= 1'b0;
              pending   <= 1'b0;
              state     <= ACK;
            end
          end

          ACK: begin
            if (ack_sync) begin
              count <= HOLD_LOAD;
              state <= HOLD;
            end
          end

          HOLD: begin
            if (count == '0) begin
              count <= SETTLE_LOAD;
              state <= SETTLE;
            end else begin
              count <= count - 1'b1;
            end
          end

          SETTLE: begin
            if (count == '0) begin
              strobe <= 1'b1;
              state  <= STROBE;
            end else begin
              count <= count - 1'b1;
            end
          end

          STROBE: begin
            strobe <= 1'b0;
            state  <= READ;
          end

          // Set the next trial bit in the same edge, so the code never passes through zero
          READ: begin
            code[bit_index] <= cmp;
            if (bit_index == '0) begin
              // Drop en_a at the last read when the code lands on an end, so it never sits on code 0
              active <= final_in_range;
              count  <= CONFIRM_LOAD;
              state  <= CONFIRM;
            end else begin
              code[bit_index - 1'b1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
              count     <= SETTLE_LOAD;
              state     <= SETTLE;
            end
          end

          // Wait two clocks, so an en drop just before the last read still aborts through en_sync
          CONFIRM: begin
            if (count == '0) begin
              done  <= in_range;
              err   <= ~in_range;
              state <= IDLE;
            end else begin
              count <= count - 1'b1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
