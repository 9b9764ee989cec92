// Enable sequencing and trim register of the begin-rail LDO.
`timescale 1ns / 1ps

module rail_ctrl #(
  parameter int unsigned START_CYCLES = 501  // 10 us from ldo_en plus one cycle, at 50 MHz
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en_req,     // asynchronous
  input  logic [4:0] trim_d,
  input  logic       trim_we,
  input  logic       trim_lock,
  output logic       ldo_en,
  output logic [4:0] trim_q,
  output logic       ready
);

  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam int unsigned COUNT_BITS = $clog2(START_CYCLES + 1);

  logic                  request_meta;
  logic                  request;
  logic [COUNT_BITS-1:0] count;
  logic                  started;
  logic                  locked;

  // REQUEST SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request_meta <= 1'b0;
      request      <= 1'b0;
    end else begin
      request_meta <= en_req;
      request      <= request_meta;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ldo_en <= 1'b0;
    else        ldo_en <= request;

  // START-UP COUNT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count   <= '0;
      started <= 1'b0;
    end else if (!request) begin
      count   <= '0;
      started <= 1'b0;
    end else if (!started) begin
      count   <= count + 1'b1;
      started <= (count == COUNT_BITS'(START_CYCLES - 1));
    end

  // ready is a gate of two flops, so that it falls with the synchronised request a cycle
  // ahead of ldo_en. Sample it with clk: it can glitch at the one edge where request falls
  // as started rises.
  assign ready = request & started;

  // TRIM REGISTER
  // A write in the cycle that trim_lock is raised is refused: the lock wins.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_q <= TRIM_RESET;
      locked <= 1'b0;
    end else begin
      if (trim_we && !trim_lock && !locked) trim_q <= trim_d;
      if (trim_lock) locked <= 1'b1;
    end

endmodule
