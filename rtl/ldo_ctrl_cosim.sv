// vlnggen reorders the ports of its top module, so the wrapper has one vector each way
module ldo_ctrl_cosim (
  input  logic [23:0] din,
  output logic [30:0] dout
);

  ldo_ctrl controller (
    .clk         (din[0]),
    .rst_n       (din[1]),
    .below       (din[2]),
    .low         (din[3]),
    .above       (din[4]),
    .starved     (din[5]),
    .over        (din[6]),
    .slew        (din[14:7]),
    .resume      (din[15]),
    .resume_code (din[23:16]),
    .coarse      (dout[7:0]),
    .fine        (dout[27:8]),
    .sink_en     (dout[28]),
    .park        (dout[29]),
    .run         (dout[30])
  );

endmodule
