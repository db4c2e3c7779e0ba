// vlnggen reorders the ports of its top module, so the wrapper has one vector each way
module ldo_ctrl_cosim (
  input  logic [6:0]  din,
  output logic [30:0] dout
);

  ldo_ctrl controller (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .below   (din[2]),
    .low     (din[3]),
    .above   (din[4]),
    .starved (din[5]),
    .over    (din[6]),
    .coarse  (dout[7:0]),
    .fine    (dout[27:8]),
    .sink_en (dout[28]),
    .park    (dout[29]),
    .run     (dout[30])
  );

endmodule
