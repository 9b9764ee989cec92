// rail_ctrl with its pins gathered into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module rail_ctrl_pins (
  input  logic [9:0] pins_in,   // clk rst_n en_req trim_d[4:0] trim_we trim_lock
  output logic [6:0] pins_out   // ldo_en trim_q[4:0] ready
);

  rail_ctrl core (
    .clk      (pins_in[9]),
    .rst_n    (pins_in[8]),
    .en_req   (pins_in[7]),
    .trim_d   (pins_in[6:2]),
    .trim_we  (pins_in[1]),
    .trim_lock(pins_in[0]),
    .ldo_en   (pins_out[6]),
    .trim_q   (pins_out[5:1]),
    .ready    (pins_out[0])
  );

endmodule
