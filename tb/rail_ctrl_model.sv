// Cycle model of rail_ctrl for its testbench.
`timescale 1ns / 1ps

module rail_ctrl_model #(
  parameter int unsigned START_CYCLES = 501
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en_req,
  input  logic [4:0] trim_d,
  input  logic       trim_we,
  input  logic       trim_lock,
  output logic       ldo_en,
  output logic [4:0] trim_q,
  output logic       ready,
  output logic       request     // the synchronised request, for the bench's timing
);

  logic [1:0]  stages;
  int unsigned since_request;    // edges since the synchronised request rose
  logic        locked;

  assign request = stages[1];
  assign ready   = stages[1] && since_request >= START_CYCLES;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stages        <= 2'b00;
      ldo_en        <= 1'b0;
      since_request <= 0;
      trim_q        <= 5'd16;
      locked        <= 1'b0;
    end else begin
      stages        <= {stages[0], en_req};
      ldo_en        <= stages[1];
      since_request <= !stages[0] ? 0 : !stages[1] ? 0 :
                       since_request >= START_CYCLES ? START_CYCLES : since_request + 1;
      if (trim_we && !trim_lock && !locked) trim_q <= trim_d;
      locked        <= locked || trim_lock;
    end
  end

endmodule
