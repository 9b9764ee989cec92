module rail_ctrl (input logic clk
  assign ready = ;
endmodule
